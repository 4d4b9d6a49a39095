* divider: CML master-slave static divide-by-2.
* Ports: CKP CKN (from the buffer), IP IN (slave outputs), QP QN (master
* outputs), VDD VSS, IREF (100 uA sourced in by the bias block), EN (high on).
*
* Two CML latches in a loop. The master is transparent while CKP is high and
* its data input is the slave's output crossed (QP follows IN); the slave is
* transparent while CKN is high (IP follows QP). Each output changes once per
* clock period, at one clock edge only, so its duty does not follow the
* clock's. Q leads I by a quarter of the output period.
* Each latch: clock pair steering an NMOS tail between a sense pair and a
* cross-coupled hold pair; rppd loads. Tails 10:1 from one local diode fed by
* IREF, 2 x 1.0 mA when saturated against the 2.0 mA budget (architecture
* section 3). Outputs drive the specification's 50 fF load directly.
* Measured by benches/divider_block.sp (as in buffer.spice: 3.2 GHz, a scratch
* configuration, `signoff sim --schematic`, tree of 9e2d85e, 2026-12-25) at
* tt / slow / fast / slow_cold: each tail 0.884 / 0.710 / 0.962 / 0.713 mA,
* VDD current 1.768 / 1.420 / 1.925 / 1.426 mA, DIVI 0.494 / 0.430 / 0.485 /
* 0.452 V differential peak into 50 fF a side. Sizing history: doc/failures.md
* items 5 and 33.
.subckt divider CKP CKN IP IN QP QN VDD VSS IREF EN

* --- master latch (Q), transparent at CKP high ---
* sense pair 12u / 0.13u in 6 fingers, minimum L for speed: about 74 uA/um
* when it carries the whole 0.88 mA tail, so the other latch's 0.49 V swing
* steers it fully.
XM1 QN IN SM VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM2 QP IP SM VSS sg13_lv_nmos w=12u l=0.13u ng=6
* hold pair 12u / 0.13u in 6 fingers: gm/I about 10 /V at this density
* gives a loop gain gm x R of about 2.9 with the 610 Ohm loads, enough to hold
* the state at the slow corners (divider rows met at all four corners in the
* CI run of bcd98d8).
XM3 QN QP HM VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM4 QP QN HM VSS sg13_lv_nmos w=12u l=0.13u ng=6
* clock pair 12u / 0.13u in 6 fingers: a switch driven by the buffer's clock
* (0.56 V differential peak at tt); wide, so that its drop leaves the tail
* some V_DS.
XM5 SM CKP TM VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM6 HM CKN TM VSS sg13_lv_nmos w=12u l=0.13u ng=6
* tail 80u / 0.5u in 40 fingers, 10 x the diode: 1.0 mA when saturated
* (V_DS,sat about 0.15 V at 12.5 uA/um); it carries 0.88 mA at tt, 0.71 mA
* at slow (run above), its V_DS short of saturation.
XM7 TM IREF VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40
* loads rppd 2u x 4.4u, about 610 Ohm: 0.88 mA of tail gives the 0.49 V
* differential peak at tt (run above); with about 100 fF an output (50 fF
* load, two 12u gates, drains) tau is about 61 ps, 2.5 tau in the 150 ps
* half-period at 3.3 GHz.
XRM1 VDD QP VSS rppd w=2u l=4.4u
XRM2 VDD QN VSS rppd w=2u l=4.4u

* --- slave latch (I), transparent at CKN high ---
XS1 IN QP SS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XS2 IP QN SS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XS3 IN IP HS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XS4 IP IN HS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XS5 SS CKN TS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XS6 HS CKP TS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XS7 TS IREF VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40
XRS1 VDD IP VSS rppd w=2u l=4.4u
XRS2 VDD IN VSS rppd w=2u l=4.4u

* estimated wire load: each output's route to the other latch and the pin
CWQP QP VSS 3f
CWQN QN VSS 3f
CWIP IP VSS 3f
CWIN IN VSS 3f
* estimated wire load: internal steering nodes
CWSM SM VSS 1f
CWHM HM VSS 1f
CWSS SS VSS 1f
CWHS HS VSS 1f

* --- tail mirror ---
* IREF (sourced in by the bias block's PMOS mirror) is the mirror gate.
* diode 8u / 0.5u in 4 fingers at 100 uA (12.5 uA/um): low overdrive;
* L = 0.5u for output resistance and matching between the two tails.
XMD IREF IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
* cap_cmim 10u x 10u, 150 fF: decouples the mirror gate against the tails'
* C_gd kick at twice the clock rate; with 1/gm about 1 kOhm its time constant
* is about 0.15 ns.
XCVM IREF VSS cap_cmim w=10u l=10u

* --- enable ---
* inverter (PMOS 1u, NMOS 0.5u, L 0.13u), minimum size: ENB = not EN drives
* one small gate.
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* NMOS 2u / 0.13u: pulls the mirror gate down when disabled; 100 uA leaves it
* under 0.1 V.
XMPD IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends divider
