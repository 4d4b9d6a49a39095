* bias: the bench current turned round into sourcing outputs (architecture 1;
* design review R4), the core's pre-charge pulse and current (review L2, P1),
* and the banks' off-bias rail VOB (review L3).
* IBIAS (100 uA from the bench) flows into an NMOS diode; a half-size NMOS
* mirror leg pulls 50 uA from a PMOS diode, whose mirrors source each block's
* current into that block's local NMOS diode.
* Ports: IBIAS EN VDD VSS; outputs ICORE (100 uA), IBUF (50 uA), IDIV
* (100 uA), IPRE (1 mA while PRE is high, and a 10 uA trickle), PRE (logic, high for
* about 24 ns after EN rises), VOB (off-bias rail, about 0.69 VDD while EN is
* high, VDD when low).
* Supply current of the block itself: IBIAS 100 uA + turn-round 50 uA + VOB
* divider 200 uA; the output legs (250 uA) are counted in the blocks they feed.
.subckt bias IBIAS EN VDD VSS ICORE IBUF IDIV IPRE PRE VOB
* NMOS diode and turn-round leg, L = 0.5 um for matching and output resistance.
XN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XN1 PG IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
* PMOS diode at 50 uA and its mirrors: 4/0.5 um per 50 uA.
XP0 PG PG VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XPC ICORE PG VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XPB IBUF PG VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XPD IDIV PG VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
* Enable: local inverter; EN low pulls the NMOS diode's gate to VSS (and
* sinks the bench current) and the PMOS gates to VDD, so every output is off.
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XKN IBIAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XKP PG EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* --- Pre-charge pulse PRE = EN and not ED: ED follows EN through an RC of
* about 34 ns (rppd 0.5/110 um, about 57 kOhm, into a 20 x 20 um cap_cmim,
* 600 fF; rhigh's temperature coefficient stretched the pulse to 70 ns at
* -40 C), so PRE is high from EN's rise until ED passes the inverter's
* threshold: about 0.7 tau, 24 ns at tt. With the boost below, the core's slow
* node is at its value 10 to 20 ns after EN (scratch start-up runs at the four
* corners); without it a 35 ns pulse was needed at the slow corner. EN low
* resets ED at once (XDR), so every EN edge gives a whole pulse. At DC with EN
* high PRE is low.
XRD EN ED VSS rppd w=0.5u l=110u
XDC ED VSS cap_cmim w=20u l=20u
XDR ED ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpi1 EDB ED VDD VSS sg13g2_inv_1
xpa PRE EN EDB VDD VSS sg13g2_and2_1
* PRE1: the pulse's first 8 ns (an RC of about 12 ns: rppd 0.5/40 um, 21 kOhm,
* into 600 fF), while the PMOS gate PG is still settling and the 1 mA leg has
* not come up: a boost leg (XPK, about 3 mA from VDD) charges the slow node
* through the replica at once. The replica diode takes VGT somewhat above its
* target while it runs, then pulls it back through the switch when the boost
* stops, long before PRE ends. (Without it VGT reached its value 20 ns after EN
* at the slow corner, and t90 at code 0 was 43 ns: scratch start-up run.)
XRD1 EN ED1 VSS rppd w=0.5u l=25u
XDC1 ED1 VSS cap_cmim w=20u l=20u
XDR1 ED1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpi3 ED1B ED1 VDD VSS sg13g2_inv_1
xpn1 PRE1B EN ED1B VDD VSS sg13g2_nand2_1
XPK IPRE PRE1B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
* PREB gates the 1 mA leg. It follows PRE one inverter later and with 37 fF
* more, so the leg stops after the core's pre-charge switch has opened (the
* replica would otherwise start to pull the slow node down).
xpi2 PREB PRE VDD VSS sg13g2_inv_1
XPBC PREB VSS cap_cmim w=5u l=5u
* --- IPRE: 1 mA, 20 x the PMOS diode (80/0.5 um, the same L and 4 um
* fingers as the mirror), so that the core's replica diode sits at the
* density of its 100 uA diode. The leg is switched at its gate, not in series:
* its drain then sits where the core leg XPC's does (the replica's V_GS), and
* the two legs see the same V_SD. (A 60 um series switch, whose source is at
* the leg's drain, dropped 0.22 V: the leg gave 9.4 to 9.8 times XPC's
* current, and the replica sat 3 to 8 mV under the diode; scratch DC runs.)
* While PRE is high a transmission gate joins the leg's gate PGR to PG; while
* it is low a PMOS holds PGR at VDD.
XTN PGR PRE PG VSS sg13_lv_nmos w=4u l=0.13u ng=1
XTP PGR PREB PG VDD sg13_lv_pmos w=8u l=0.13u ng=2
XPU PGR PRE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XPR IPRE PGR VDD VDD sg13_lv_pmos w=80u l=0.5u ng=20
* A 10 uA trickle into the replica, always on while EN is high: it holds the
* replica node near 0.35 V between pulses, so the core's open pre-charge
* switch sees V_GS = -0.35 V instead of about 0 and does not leak VGT away
* through the filter resistor (26 nA at 105 C, 26 mV on 1 MOhm: scratch DC
* run). During the pulse it adds 1 % to the replica's current (about 0.3 mV).
XPT IPRE PG VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1

* --- VOB: rppd divider VDD - 1.85 kOhm - VOB - 4.2 kOhm - VSS, switched at both
* ends by EN: about 0.69 VDD and 200 uA while EN is high. While EN is low the
* divider is open (no current) and a PMOS holds VOB at VDD, so the off
* elements' switch nodes wait at VDD, as the decode's VOB-supplied drivers do:
* at enable they only come down to VOB. (A rail that fell to VSS when
* disabled left the drivers' PMOS with V_SG = VOB at enable, too weak to
* charge the band units' nodes: VOB reached 0.6 V 77 ns after EN, the off
* switches' nodes swung below VSS and the oscillation at code 63 took 60 ns
* to settle; scratch start-up run with the transistor decode.)
* When a band unit turns off, its two switch nodes (about 0.8 pF each with
* their MIMs) take their charge from VOB: 16 pF (a 4 pF MIM and a 12 pF MOS
* capacitor, an NMOS in inversion at VOB, 1200 um^2 of gate) hold VOB within
* about 80 mV, and 1.3 kOhm of Thevenin resistance brings it back with about
* 20 ns. (With 4 pF and 2.6 kOhm it dropped 0.3 V and band unit 1's node
* settled with 24 ns in the band walk, against the 7.8 ns of its own RC.)
* Its thermal noise (1.3 kOhm, about 4.6 nV/sqrt(Hz)) is far under the
* 88 nV/sqrt(Hz) that the off switches' 8 to 10 MHz/V of pushing at code 63
* would turn into -125 dBc/Hz (review P2).
XPV VT ENB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XRV1 VT VOB VSS rppd w=2u l=14.2u
XRV2 VOB VB VSS rppd w=2u l=32.3u
XNV VB EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XPVU VOB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XCV VOB VSS cap_cmim w=52u l=52u
XCVM VSS VOB VSS VSS sg13_lv_nmos w=120u l=10u ng=12
.ends bias
