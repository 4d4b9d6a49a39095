* core: complementary NP cross-coupled negative resistance with an NMOS tail
* mirror (architecture 1; design review R1).
* Headroom (R1): a DC-coupled NP stack needs V_SG,p + V_GS,n + V_DS,tail; at
* slow_cold with 1.75 mA a side that is over 1.3 V against 1.08 V, even with
* the widest pair that fits the capacitance budget (headroom bench). So the
* PMOS pair stays DC cross-coupled (it sets the tank's common mode at
* VDD - V_SG,p) and the NMOS pair is cross-coupled through cap_cmim with its
* gates biased by rppd from VBN = VDD - I*R, which takes V_GS,n out of the
* stack: the tail keeps about 0.1 V at slow_cold and 0.25 V at tt.
* Ports: TP TN tank; IREF takes the bias block's current (100 uA at tt) into
* the local NMOS diode; EN high enables, EN low pulls the mirror gate to VSS.
.subckt core TP TN VDD VSS IREF EN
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
XMB VBN IREF VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3
* VBN decoupling: 20x20 um cap_cmim (600 fF) to VSS.
XCB VBN VSS cap_cmim w=20u l=20u
* Tail mirror: diode 6/0.5 um at 100 uA, tail 210/0.5 um (ratio 35, 3.5 mA).
* L = 0.5 um for output resistance and matching; wide for a V_DS,sat near
* 0.1 V (140 um left the tail in triode at slow_cold). The gate node's time
* constant is about 0.6 ns (< 2 ns).
XMD IREF IREF VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3
XMT TAIL IREF VSS VSS sg13_lv_nmos w=210u l=0.5u ng=42
* Enable: local inverter, and a pull-down that holds the mirror gate at VSS.
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPD IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* Estimated wire loads (until extraction).
CWP TP VSS 15f $ estimated wire load
CWN TN VSS 15f $ estimated wire load
CWT TAIL VSS 10f $ estimated wire load
.ends core
