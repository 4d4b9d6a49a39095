* bias: the bench current turned round into sourcing outputs (architecture 1;
* design review R4). IBIAS (100 uA from the bench) flows into an NMOS diode; a
* half-size NMOS mirror leg pulls 50 uA from a PMOS diode, whose mirrors source
* each block's current into that block's local NMOS diode.
* Ports: IBIAS EN VDD VSS; outputs ICORE (100 uA), IBUF (50 uA), IDIV (100 uA).
* Supply current of the block itself: IBIAS 100 uA + turn-round 50 uA; the
* output legs (250 uA) are counted in the blocks they feed.
.subckt bias IBIAS EN VDD VSS ICORE IBUF IDIV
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
.ends bias
