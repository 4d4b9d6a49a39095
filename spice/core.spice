* core: complementary NP cross-coupled negative resistance with an NMOS tail
* mirror (architecture 1; design review R1).
* Headroom (R1): a DC-coupled NP stack needs V_SG,p + V_GS,n + V_DS,tail; at
* slow_cold with 1.75 mA a side that is over 1.3 V against 1.08 V, even with
* the widest pair that fits the capacitance budget (headroom bench). So the
* PMOS pair stays DC cross-coupled (it sets the tank's common mode at
* VDD - V_SG,p) and the NMOS pair is cross-coupled through cap_cmim with its
* gates biased by rppd from VBN = VDD - I*R, which takes V_GS,n out of the
* stack: the tail keeps about 0.1 V at slow_cold and 0.25 V at tt.
* Bias-chain noise (design review L2, P1): the reference chain's flicker,
* multiplied by the 35:1 tail mirror, set the phase noise at the top code. The
* mirror's gate is therefore taken through an RC filter (330 kOhm rhigh, 8 pF
* cap_cmim: 60 kHz, 24 dB at 1 MHz) to VGT, the slow node that drives the
* tail's gate and the VBN leg's. A filter that slow needs a start-up path: for
* PRE (about 17 ns after EN rises, from the bias block) a replica diode ten
* times the mirror diode, fed 1 mA (IPRE, ten times its current, so at its
* current density), drives VGT through a switch, then lets go; VGT is then
* within a few mV of the diode's voltage, which it tracks through the filter.
* It is timed, not compared, so it is no feedback loop. EN low pulls the
* diode, VGT and the replica to VSS.
* Ports: TP TN tank; IREF takes the bias block's current (100 uA at tt) into
* the local NMOS diode; IPRE the pre-charge current, PRE the pre-charge pulse;
* EN high enables, EN low pulls the mirror's nodes to VSS.
.subckt core TP TN VDD VSS IREF IPRE PRE EN
* PMOS pair: 150/0.13 um in 30 fingers: V_SG near threshold at 1.75 mA keeps
* the common mode >= 0.5 V at slow_cold; gm about 20 mS.
XP1 TP TN VDD VDD sg13_lv_pmos w=150u l=0.13u ng=30
XP2 TN TP VDD VDD sg13_lv_pmos w=150u l=0.13u ng=30
* NMOS pair: 60/0.13 um in 12 fingers, gm about 25 mS at 1.75 mA; with the
* PMOS pair (gm_n + gm_p)/2 is over 2.5x the tank's loss at code 0.
XN1 TP GN1 TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=12
XN2 TN GN2 TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=12
* Coupling caps 14x14 um (about 300 fF), 5x the NMOS gate: 85% of the swing
* reaches the gates.
XC1 TN GN1 cap_cmim w=14u l=14u
XC2 TP GN2 cap_cmim w=14u l=14u
* Gate bias resistors: rppd 0.5/20 um, about 10 kOhm; with the coupling cap a
* 3 ns time constant; 10 kOhm per side loads the tank by under 1% of its loss.
XRG1 GN1 VBN VSS rppd w=0.5u l=20u
XRG2 GN2 VBN VSS rppd w=0.5u l=20u
* VBN = VDD - I*R: a mirror leg of IREF (100 uA) through rppd 0.5/4.5 um
* (about 2.5 kOhm): 0.25 V below VDD, so the tail node sits at VBN - V_GS,n.
* (6 um, 0.33 V, left the tail 0.09 V of V_DS and 61% of its current at
* slow_cold at DC: headroom bench.)
XRB VDD VBN VSS rppd w=0.5u l=4.5u
* Drawn form: 2 fingers of 3 um (was 3 of 2 um), so that its halves sit
* symmetric in the interdigitated mirror row (T D T B T D T B T D T).
XMB VBN VGT VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2
* VBN decoupling: 20x20 um cap_cmim (600 fF) to VSS.
XCB VBN VSS cap_cmim w=20u l=20u
* Tail mirror: diode 6/0.5 um at 100 uA, tail 210/0.5 um (ratio 35, 3.5 mA).
* L = 0.5 um for output resistance and matching; wide for a V_DS,sat near
* 0.1 V (140 um left the tail in triode at slow_cold).
XMD IREF IREF VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3
XMT TAIL VGT VSS VSS sg13_lv_nmos w=210u l=0.5u ng=42
* Filter: rhigh 0.5/112 um, about 330 kOhm, and cap_cmim 73 x 73 um, 8 pF, from
* the diode to VGT: 60 kHz, 24 dB at 1 MHz. 1 MOhm (34 dB) left VGT's DC
* 3 to 4.5 mV under the diode through the gate leakage of the devices on VGT
* (mostly the tail's, 2 to 4.5 nA), a drop the pre-charge can't see; 330
* kOhm leaves 1 to 1.5 mV (scratch DC runs at the four corners). At 1 MHz its
* own thermal noise reaches VGT at sqrt(4kT/R)/(w C) = 4.4 nV/sqrt(Hz).
* Drawn form (layout/core.py): 3 stripes of 36.88 um, b = 2 bends, ps = 0.18
* um: the model's length (b+1)*l + (2/1.85*weff + ps)*b = 112.00 um, the same
* resistance as 112 um straight.
XRF IREF VGT VSS rhigh w=0.5u l=36.88u b=2 ps=0.18u
XCF VGT VSS cap_cmim w=73u l=73u
* Pre-charge: replica diode 60/0.5 um in 2 um fingers (10 x XMD) at 1 mA from
* IPRE, and an NMOS switch 40/0.3 um to VGT, closed while PRE is high:
* 1 mA charges VGT's 9.4 pF (filter, tail and VBN-leg gates) to 0.5 V in
* about 5 ns. At slow_cold (1.08 V, -40 C) the switch passes 0.56 V with its
* gate at 1.08 V, barely above threshold, where this kit's lower Vt at
* L = 0.3 um gives 7 times the current of L = 0.13 um (scratch DC run):
* 20/0.13 um left VGT 26 mV behind the replica 25 ns into the pulse, and
* 100/0.13 um 5 mV when the pulse ended (scratch start-up runs).
* Its channel charge and gate overlap, left on VGT as it opens (about 4 mV at
* fast), are cancelled by a half-size dummy (source and drain on VGT) driven
* by PRE's complement from a local inverter.
XMR IPRE IPRE VSS VSS sg13_lv_nmos w=60u l=0.5u ng=30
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
