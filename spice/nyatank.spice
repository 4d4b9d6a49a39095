* nyatank: the whole IP, the level above the leaf blocks (not a listed cell;
* benches .include it). One VCO, 2.4 to 3.0 GHz over all corners from a 6-bit
* bank, with switched-varactor Kvco and gain-interval step compensation.
* Ports: VDD VSS EN IBIAS VTUNE CODE5..CODE0 DIVI_P DIVI_N DIVQ_P DIVQ_N.
* Two levels: nyatank is the decode and nyatank_ana, the analog part (bias,
* coil, core, banks, buffer, divider), joined by the 76 bank controls and the
* off-bias rail VOB. Benches whose code is held instantiate nyatank_ana with
* the decode's outputs held at the code map's levels (benches/decode_held.spice,
* generated from nyatank/codemap.py); the others instantiate nyatank.
* The tank nets are TANK_P and TANK_N (probe v(xdut.xana.tank_p) in nyatank,
* v(xdut.tank_p) where XDUT is nyatank_ana).
.subckt nyatank VDD VSS EN IBIAS VTUNE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ DIVI_P DIVI_N DIVQ_P DIVQ_N
xana VDD VSS EN IBIAS VTUNE DIVI_P DIVI_N DIVQ_P DIVQ_N VOB
+ BON1 BON2 BON3 BON4 BON5 BON6 BON7 BOFF1 BOFF2 BOFF3 BOFF4 BOFF5 BOFF6 BOFF7
+ LON0 LON1 LON2 LOFF0 LOFF1 LOFF2 SON10 SON11 SON12 SON20 SON21 SON22 SON30
+ SON31 SON32 SON40 SON41 SON42 SON50 SON51 SON52 SON60 SON61 SON62 SON70
+ SON71 SON72 SOFF10 SOFF11 SOFF12 SOFF20 SOFF21 SOFF22 SOFF30 SOFF31 SOFF32
+ SOFF40 SOFF41 SOFF42 SOFF50 SOFF51 SOFF52 SOFF60 SOFF61 SOFF62 SOFF70 SOFF71
+ SOFF72 VON1 VON2 VON3 VON4 VON5 VON6 VON7 VOFF1 VOFF2 VOFF3 VOFF4 VOFF5
+ VOFF6 VOFF7
+ nyatank_ana
* decode: CODE pins to every control in both polarities; VOB supplies the
* off-bias outputs (BOFF, LOFF, SOFF)
xdec CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD VSS VOB
+ BON1 BON2 BON3 BON4 BON5 BON6 BON7 BOFF1 BOFF2 BOFF3 BOFF4 BOFF5 BOFF6 BOFF7
+ LON0 LON1 LON2 LOFF0 LOFF1 LOFF2 SON10 SON11 SON12 SON20 SON21 SON22 SON30
+ SON31 SON32 SON40 SON41 SON42 SON50 SON51 SON52 SON60 SON61 SON62 SON70
+ SON71 SON72 SOFF10 SOFF11 SOFF12 SOFF20 SOFF21 SOFF22 SOFF30 SOFF31 SOFF32
+ SOFF40 SOFF41 SOFF42 SOFF50 SOFF51 SOFF52 SOFF60 SOFF61 SOFF62 SOFF70 SOFF71
+ SOFF72 VON1 VON2 VON3 VON4 VON5 VON6 VON7 VOFF1 VOFF2 VOFF3 VOFF4 VOFF5
+ VOFF6 VOFF7
+ decode
.ends nyatank

.subckt nyatank_ana VDD VSS EN IBIAS VTUNE DIVI_P DIVI_N DIVQ_P DIVQ_N VOB
+ BON1 BON2 BON3 BON4 BON5 BON6 BON7 BOFF1 BOFF2 BOFF3 BOFF4 BOFF5 BOFF6 BOFF7
+ LON0 LON1 LON2 LOFF0 LOFF1 LOFF2 SON10 SON11 SON12 SON20 SON21 SON22 SON30
+ SON31 SON32 SON40 SON41 SON42 SON50 SON51 SON52 SON60 SON61 SON62 SON70
+ SON71 SON72 SOFF10 SOFF11 SOFF12 SOFF20 SOFF21 SOFF22 SOFF30 SOFF31 SOFF32
+ SOFF40 SOFF41 SOFF42 SOFF50 SOFF51 SOFF52 SOFF60 SOFF61 SOFF62 SOFF70 SOFF71
+ SOFF72 VON1 VON2 VON3 VON4 VON5 VON6 VON7 VOFF1 VOFF2 VOFF3 VOFF4 VOFF5
+ VOFF6 VOFF7
* bias: IBIAS (100 uA from the bench) turned round into sourcing legs, the
* core's pre-charge pulse and current, and the off-bias rail VOB
xbias IBIAS EN VDD VSS ICORE IBUF IDIV IPRE PRE VOB bias
* tank: coil model, core, capacitor bank, varactor bank
xcoil TANK_P TANK_N coil
xcore TANK_P TANK_N VDD VSS ICORE IPRE PRE EN core
xcap TANK_P TANK_N VDD VSS
+ BON1 BON2 BON3 BON4 BON5 BON6 BON7 BOFF1 BOFF2 BOFF3 BOFF4 BOFF5 BOFF6 BOFF7
+ LON0 LON1 LON2 LOFF0 LOFF1 LOFF2 SON10 SON11 SON12 SON20 SON21 SON22 SON30
+ SON31 SON32 SON40 SON41 SON42 SON50 SON51 SON52 SON60 SON61 SON62 SON70
+ SON71 SON72 SOFF10 SOFF11 SOFF12 SOFF20 SOFF21 SOFF22 SOFF30 SOFF31 SOFF32
+ SOFF40 SOFF41 SOFF42 SOFF50 SOFF51 SOFF52 SOFF60 SOFF61 SOFF62 SOFF70 SOFF71
+ SOFF72
+ capbank
xvar TANK_P TANK_N VTUNE VDD VSS
+ VON1 VON2 VON3 VON4 VON5 VON6 VON7 VOFF1 VOFF2 VOFF3 VOFF4 VOFF5 VOFF6 VOFF7
+ varbank
* buffer and divide-by-2 (I is the slave, Q the master)
xbuf TANK_P TANK_N BUF_P BUF_N VDD VSS IBUF EN buffer
xdiv BUF_P BUF_N DIVI_P DIVI_N DIVQ_P DIVQ_N VDD VSS IDIV EN divider
* Estimated wire loads of the tank's routing to the coil and the banks
* (not drawn): 40 fF a side.
CWTP TANK_P VSS 40f $ estimated wire load
CWTN TANK_N VSS 40f $ estimated wire load
.ends nyatank_ana
