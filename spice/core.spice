* core: complementary NP cross-coupled negative resistance with an NMOS tail
* mirror (architecture 1; design review R1).
* The NMOS pair is cross-coupled through cap_cmim, its gates biased by rppd
* from VBN = VDD - I*R: this takes V_GS,n out of the DC stack, which at
* slow_cold (1.08 V) has no room for V_SG,p + V_GS,n + V_DS,tail; the PMOS
* pair stays DC-coupled and sets the tank's common mode at VDD - V_SG,p.
* The tail mirror's gate VGT is the far end of a 330 kOhm / 8 pF filter
* (60 kHz) that keeps the bias chain's flicker off the tail (design review
* L2, P1). A filter that slow needs a start-up path: while PRE is high (from
* the bias block, 25.9 ns at tt and 32.4 ns at slow) a replica diode at the
* mirror diode's current density drives VGT through a switch, then lets go;
* VGT is then within a few mV of the diode's voltage, which it tracks
* through the filter. It is timed, not compared, so it is no feedback loop.
* EN low pulls the diode and VGT to VSS.
* Ports: TP TN tank; IREF takes the bias block's ICORE (600 uA at tt) into
* the local NMOS diode; IPRE the pre-charge current (1.2 mA while PRE is
* high), PRE the pre-charge pulse; EN high enables.
.subckt core TP TN VDD VSS IREF IPRE PRE EN
* PMOS pair 150/0.13 um in 30 fingers: V_SG near threshold at 1.75 mA a side
* keeps the tank's common mode at 0.52 V in the oscillation at slow_cold
* (headroom bench, extracted core, issue 12's landing).
XP1 TP TN VDD VDD sg13_lv_pmos w=150u l=0.13u ng=30
XP2 TN TP VDD VDD sg13_lv_pmos w=150u l=0.13u ng=30
* NMOS pair 60/0.13 um in 12 fingers. With the PMOS pair the core gives
* 13.9 mS of negative conductance at 2.3 GHz at tt, 2.0 times the tank's
* 6.8 mS loss at code 0, and 10.6 mS (1.6 times) at slow (core_gneg,
* signoff run signoff/core.toml, extracted).
XN1 TP GN1 TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=12
XN2 TN GN2 TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=12
* Coupling caps 24 x 24 um (about 0.86 pF), about 7 times what the NMOS
* gate presents with its Miller C_gd: the gates see 0.87 of the tank's
* swing at tt and 0.88 at slow_cold (headroom bench, design review D2).
XC1 TN GN1 cap_cmim w=24u l=24u
XC2 TP GN2 cap_cmim w=24u l=24u
* Gate bias resistors rppd 0.5/7.5 um, about 4.1 kOhm: with the coupling cap
* and the gate about 4 ns, so that the gates' DC level follows the swing as
* fast as it did with the first cut's smaller caps; each loads the tank by
* about 1.4 % of its loss at code 0.
XRG1 GN1 VBN VSS rppd w=0.5u l=7.5u
XRG2 GN2 VBN VSS rppd w=0.5u l=7.5u
* VBN = VDD - I*R: XMB's 83 uA (a 5 um finger at the diode's density)
* through rppd 0.5/5.4 um, about 3 kOhm: 0.25 V below VDD, so that the tail
* node sits at VBN - V_GS,n.
XRB VDD VBN VSS rppd w=0.5u l=5.4u
XMB VBN VGT VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1
* VBN decoupling: 20 x 20 um cap_cmim (600 fF) to VSS.
XCB VBN VSS cap_cmim w=20u l=20u
* Tail mirror, every finger 5/0.5 um (the mirror row, layout/core.py): diode
* 30 um at 600 uA, tail 210 um, 7:1; the tail's V_DS under the diode's takes
* its current to 3.5 mA at tt and 2.8 mA at slow_cold, in triode there
* (headroom bench). L = 0.5 um for output resistance and matching; the diode's
* 15 um^2 gives 1.0 mV of V_t spread (the kit's 3.9 mV um), which with the
* replica's is 1.2 mV (precharge_dc).
XMD IREF IREF VSS VSS sg13_lv_nmos w=30u l=0.5u ng=6
XMT TAIL VGT VSS VSS sg13_lv_nmos w=210u l=0.5u ng=42
* Filter: rhigh 0.5/112 um, about 330 kOhm, and cap_cmim 73 x 73 um, 8 pF,
* from the diode to VGT: 60 kHz, 24 dB at 1 MHz. The gate leakage of the
* devices on VGT (mostly the tail's, 2 to 4.5 nA) drops 1 to 1.5 mV across it
* (scratch DC runs at the four corners, doc/failures.md item 27). Its own
* thermal noise reaches VGT at sqrt(4kT/R)/(w C) = 4.4 nV/sqrt(Hz) at 1 MHz.
* Drawn form: 3 stripes of 36.88 um, b = 2 bends, ps = 0.18 um: the model's
* length (b+1)*l + (2/1.85*weff + ps)*b = 112.00 um.
XRF IREF VGT VSS rhigh w=0.5u l=36.88u b=2 ps=0.18u
XCF VGT VSS cap_cmim w=73u l=73u
* Pre-charge: replica diode 60/0.5 um in the mirror row's 5 um fingers,
* interleaved with XMD (design review D4), fed 1.2 mA from IPRE: twice XMD's
* width at twice its current, so at its density. |V(replica) - V(diode)| is
* at most 2.9 mV over 20 mismatch samples at tt (precharge_dc, row
* precharge_mismatch). An NMOS switch 40/0.3 um joins it to VGT while PRE is
* high: at slow_cold it passes 0.56 V with its gate at 1.08 V, where L =
* 0.3 um's lower V_t gives 7 times the current of L = 0.13 um (scratch DC
* run). Its channel charge and gate overlap, left on VGT as it opens, are
* cancelled by a half-size dummy (source and drain on VGT) driven by PRE's
* complement from a local inverter.
XMR IPRE IPRE VSS VSS sg13_lv_nmos w=60u l=0.5u ng=12
XSR IPRE PRE VGT VSS sg13_lv_nmos w=40u l=0.3u ng=8
XSD VGT PREN VGT VSS sg13_lv_nmos w=20u l=0.3u ng=4
XIPP PREN PRE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XINP PREN PRE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* Enable: local inverter, and pull-downs that hold the diode and VGT at VSS.
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPG VGT ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* Drawn (layout/core.py): the wiring's capacitance comes from extraction
* (signoff extract), so no estimated wire load stands here.
.ends core
