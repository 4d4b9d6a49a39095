* ip_held: the analog part of the IP (nyatank_ana) with the decode's outputs
* held at the code map's levels through the decode's output resistance
* (decode_held.spice, generated from nyatank/codemap.py), and the bench-side
* sources (ip_sources.spice), for the benches whose code is held (design
* review L6: the static decode is most of such a run's CPU). held_check.sp
* shows at every corner that both give the same frequency at codes 0, 27 and
* 63. The tank is v(xdut.tank_p), v(xdut.tank_n); the controls are nets of
* the bench's top level (bon1, ...).
* The deck sets the parameters and its analysis; the divider's latches get a
* defined start (design review M1) from the deck's .ic.
.include ../spice/nyatank.spice
.include decode_held.spice
.include ip_sources.spice
XDUT VDD 0 EN IBIAS VTUNE DIVI_P DIVI_N DIVQ_P DIVQ_N VOB
+ BON1 BON2 BON3 BON4 BON5 BON6 BON7 BOFF1 BOFF2 BOFF3 BOFF4 BOFF5 BOFF6 BOFF7
+ LON0 LON1 LON2 LOFF0 LOFF1 LOFF2 SON10 SON11 SON12 SON20 SON21 SON22 SON30
+ SON31 SON32 SON40 SON41 SON42 SON50 SON51 SON52 SON60 SON61 SON62 SON70
+ SON71 SON72 SOFF10 SOFF11 SOFF12 SOFF20 SOFF21 SOFF22 SOFF30 SOFF31 SOFF32
+ SOFF40 SOFF41 SOFF42 SOFF50 SOFF51 SOFF52 SOFF60 SOFF61 SOFF62 SOFF70 SOFF71
+ SOFF72 VON1 VON2 VON3 VON4 VON5 VON6 VON7 VOFF1 VOFF2 VOFF3 VOFF4 VOFF5
+ VOFF6 VOFF7
+ nyatank_ana
XDEC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD 0 VOB
+ BON1 BON2 BON3 BON4 BON5 BON6 BON7 BOFF1 BOFF2 BOFF3 BOFF4 BOFF5 BOFF6 BOFF7
+ LON0 LON1 LON2 LOFF0 LOFF1 LOFF2 SON10 SON11 SON12 SON20 SON21 SON22 SON30
+ SON31 SON32 SON40 SON41 SON42 SON50 SON51 SON52 SON60 SON61 SON62 SON70
+ SON71 SON72 SOFF10 SOFF11 SOFF12 SOFF20 SOFF21 SOFF22 SOFF30 SOFF31 SOFF32
+ SOFF40 SOFF41 SOFF42 SOFF50 SOFF51 SOFF52 SOFF60 SOFF61 SOFF62 SOFF70 SOFF71
+ SOFF72 VON1 VON2 VON3 VON4 VON5 VON6 VON7 VOFF1 VOFF2 VOFF3 VOFF4 VOFF5
+ VOFF6 VOFF7
+ decode_held code={code}
