* bias: the bench current turned round into sourcing outputs (architecture 1;
* design review R4), the core's pre-charge pulse and current (review L2, P1),
* and the banks' off-bias rail VOB (review L3), itself pre-charged at enable
* (review D3).
* Ports: IBIAS EN VDD VSS; outputs ICORE (600 uA), IBUF (50 uA), IDIV
* (100 uA), IPRE (1.2 mA while PRE is high, 10 uA while it is low), PRE (high
* for 25.9 ns at tt and 32.4 ns at slow from EN's rise), VOB (off-bias rail,
* 0.69 VDD while EN is high, VDD while it is low).
* Supply current of the block itself: IBIAS 100 uA + turn-round 150 uA + VOB
* divider 200 uA; the output legs are counted in the blocks they feed.
.subckt bias IBIAS EN VDD VSS ICORE IBUF IDIV IPRE PRE VOB
* NMOS diode and turn-round leg, L = 0.5 um for matching and output
* resistance. The leg's 150 uA slews the PMOS gate PG from VDD to its level
* at enable: PG carries the gates of every mirror below (about 1 pF), and
* VGT reaches its value 9 ns after EN at slow (scratch run from enable).
XN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XN1 PG IBIAS VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3
* PMOS diode at 150 uA and its mirrors: 4/0.5 um per 50 uA.
XP0 PG PG VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3
XPC ICORE PG VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12
XPB IBUF PG VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XPD IDIV PG VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
* Enable: local inverter; EN low pulls the NMOS diode's gate to VSS (and
* sinks the bench current) and the PMOS gates to VDD, so every output is off.
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XKN IBIAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XKP PG EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* --- Pre-charge pulse PRE = EN and not ED: ED follows EN through rppd
* 0.5/110 um (about 57 kOhm) into a 20 x 20 um cap_cmim (600 fF), an RC of
* 34 ns; PRE is high from EN's rise until ED passes the inverter's threshold:
* 25.9 ns at tt and 32.4 ns at slow (scratch runs from enable, code 0, 0.2 V,
* extracted core). EN low resets ED at once (XDR), so every EN edge gives a
* whole pulse. At DC with EN high PRE is low.
XRD EN ED VSS rppd w=0.5u l=110u
XDC ED VSS cap_cmim w=20u l=20u
XDR ED ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpi1 EDB ED VDD VSS sg13g2_inv_1
xpa PRE EN EDB VDD VSS sg13g2_and2_1
* PRE1B, low for the pulse's first 8 ns (rppd 0.5/25 um, about 13 kOhm, into
* 600 fF: an RC of 7.8 ns): a boost leg (XPK, about 3 mA from VDD) charges
* the slow node through the replica while PG and the 1.2 mA leg come up. The
* replica takes VGT a few mV above its target meanwhile, and pulls it back
* through the switch once the boost stops, long before PRE ends.
XRD1 EN ED1 VSS rppd w=0.5u l=25u
XDC1 ED1 VSS cap_cmim w=20u l=20u
XDR1 ED1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpi3 ED1B ED1 VDD VSS sg13g2_inv_1
xpn1 PRE1B EN ED1B VDD VSS sg13g2_nand2_1
XPK IPRE PRE1B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
* PREB gates the 1.2 mA leg. It follows PRE one inverter later and with 37 fF
* more, so the leg stops after the core's pre-charge switch has opened (the
* replica would otherwise start to pull the slow node down).
xpi2 PREB PRE VDD VSS sg13g2_inv_1
XPBC PREB VSS cap_cmim w=5u l=5u
* --- IPRE: 1.2 mA, twice the core leg XPC (96/0.5 um, the same L and 4 um
* fingers), into a replica of twice the core diode's width, so that the two
* sit at one current density. The leg is switched at its gate, not in
* series: its drain then sits where XPC's does (the replica's V_GS), and the
* two legs see the same V_SD. While PRE is high a transmission gate joins the
* leg's gate PGR to PG; while it is low a PMOS holds PGR at VDD.
XTN PGR PRE PG VSS sg13_lv_nmos w=4u l=0.13u ng=1
XTP PGR PREB PG VDD sg13_lv_pmos w=8u l=0.13u ng=2
XPU PGR PRE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XPR IPRE PGR VDD VDD sg13_lv_pmos w=96u l=0.5u ng=24
* A 10 uA trickle into the replica while EN is high and PRE is low: it holds
* the replica node near 0.35 V between pulses, so that the core's open
* pre-charge switch sees V_GS = -0.35 V and does not leak VGT away through
* the filter resistor. XPTS opens it while PRE is high, where it would add
* 1 % to the replica's current (1.3 mV: precharge_dc at tt, schematic core).
XPT IPRT PG VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1
XPTS IPRE PRE IPRT VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- VOB: rppd divider VDD - 1.85 kOhm - VOB - 4.2 kOhm - VSS, switched at
* both ends by EN: 0.69 VDD and 200 uA while EN is high. While EN is low the
* divider is open (no current) and a PMOS holds VOB at VDD, so that the off
* elements' switch nodes wait at VDD, as the decode's VOB-supplied drivers
* do: at enable they only come down to VOB.
* When a band unit turns off, its two switch nodes (about 0.8 pF each with
* their MIMs) take their charge from VOB: 16 pF (a 4 pF MIM and a 12 pF MOS
* capacitor, an NMOS in inversion at VOB, 1200 um^2 of gate) hold VOB within
* about 80 mV, and the 1.3 kOhm Thevenin resistance brings it back with about
* 20 ns. Its thermal noise (about 4.6 nV/sqrt(Hz)) is far under the 88
* nV/sqrt(Hz) that would give -125 dBc/Hz at code 63 (review P2).
XPV VT ENB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XRV1 VT VOB VSS rppd w=2u l=14.2u
XRV2 VOB VB VSS rppd w=2u l=32.3u
XNV VB EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XPVU VOB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XCV VOB VSS cap_cmim w=52u l=52u
XCVM VSS VOB VSS VSS sg13_lv_nmos w=120u l=10u ng=12
* VOB's pre-charge (design review D3): while PRE is high a second divider of
* the same ratio, five times stiffer (each rppd five times as wide at the
* same length, each switch five times as wide), joins VOB: 0.26 kOhm on its
* 16 pF, 4 ns, so that VOB is at its level well before PRE ends; 1 mA flows
* for the pulse alone. The top switch opens first (PREX, one inverter after
* PRE), the bottom one an inverter later (PREY): VOB then steps 13 mV under
* its level at tt and 16 mV at slow, which the main divider takes back with
* 20 ns; codes 0 and 63 are within 0.31 MHz of their settled frequency 60
* ns after EN and within 0.23 MHz after 100 ns at the four corners (start-up
* bench at VTUNE = 1.0 V, extracted core and bank).
xpi4 PREX PRE VDD VSS sg13g2_inv_2
xpi5 PREY PREX VDD VSS sg13g2_inv_1
XPVF VTF PREX VDD VDD sg13_lv_pmos w=80u l=0.13u ng=20
XRVF1 VTF VOB VSS rppd w=10u l=14.2u
XRVF2 VOB VBF VSS rppd w=10u l=32.3u
XNVF VBF PREY VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10
.ends bias
