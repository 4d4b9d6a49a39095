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
* IREF: 2 x 1.0 mA nominal against the 2.0 mA budget; the tails sit at
* V_DS ~0.1 to 0.3 V, so the schematic draws 1.77 mA at tt, 1.45 mA at slow
* and 1.93 mA at fast (benches/divider_block.sp, transient, 3.2 to 3.4 GHz).
* Outputs drive the 50 fF load of the specification directly.
* This kit's sg13_lv NMOS is weak (~50 uA/um at V_GS 0.6 V, tt): a first cut
* with 8u pairs, 450 Ohm loads and a 0.42 V differential clock (420 Ohm
* buffer loads) had too little loop gain and its outputs decayed to zero at
* tt, 3.2 GHz. Pairs went to 12u, loads to 526 Ohm and the buffer's loads to
* 604 Ohm together (not one at a time). At the crossing of ss devices with
* bcs passives (1.08 V, 105 C; make crossings) 526 Ohm loads left too little
* loop gain: at code 0, 0.2 V, the divider sat in its symmetric state with
* both outputs at 0.915 V. The loads went to about 610 Ohm (16 % more).
.subckt divider CKP CKN IP IN QP QN VDD VSS IREF EN

* --- master latch (Q), transparent at CKP high ---
* sense pair 12u / 0.13u (6 fingers): ~75 uA/um when it carries the whole
* tail, so the other latch's ~0.45 V swing steers it fully; min L for speed.
XM1 QN IN SM VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM2 QP IP SM VSS sg13_lv_nmos w=12u l=0.13u ng=6
* hold pair 12u / 0.13u: gm/I ~10 /V at this density gives gm*R ~ 2.9 with
* the 610 Ohm loads, enough to hold the state at the slow corners.
XM3 QN QP HM VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM4 QP QN HM VSS sg13_lv_nmos w=12u l=0.13u ng=6
* clock pair 12u / 0.13u (6 fingers): a switch driven by the buffer's
* ~0.55 V single-ended swing; wide so its drop leaves the tail some V_DS.
XM5 SM CKP TM VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM6 HM CKN TM VSS sg13_lv_nmos w=12u l=0.13u ng=6
* tail 80u / 0.5u in 40 fingers = 10 x the diode: 1.0 mA when saturated
* (V_DS,sat ~0.15 V at 12.5 uA/um).
XM7 TM IREF VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40
* loads rppd 2u x 4.4u = about 610 Ohm (typ; 2u x 3.8u gave 526): ~0.5 V
* single-ended swing at ~0.9 mA; with ~100 fF per output (50 fF load, two
* 12u gates, drains) tau ~ 61 ps, 2.5 tau in the 150 ps half-period at
* 3.3 GHz (divider rows met at all four corners, code 63 at 1.0 V).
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
* diode 8u / 0.5u at 100 uA (12.5 uA/um): low overdrive, L = 0.5u for output
* resistance and matching between the two tails.
XMD IREF IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
* mirror-gate decoupling: 10u x 10u = 150 fF against the tails' C_gd kick at
* twice the clock rate; with 1/gm ~ 1 kOhm it settles in < 1 ns.
XCVM IREF VSS cap_cmim w=10u l=10u

* --- enable ---
* inverter: ENB = not EN (min-size, drives one small gate)
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* pull-down of the mirror gate when disabled: 2u pulls 100 uA to < 0.1 V.
XMPD IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends divider
