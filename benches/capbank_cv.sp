* capbank_cv: the whole bank's differential capacitance with every element in and every element out
*
* Why this bench (signoff/capbank.toml, row bank_off_on): the bank is one
* block whose layout adds wiring to every switch node, and that wiring stays
* in an element when it is switched out, so it raises the bank's residual
* capacitance at code 63 (architecture section 3: bank residual <= 0.40 pF,
* from design review R7's off/on <= 0.20 for each switched element). The row
* holds the whole drawn bank, as extracted, to R7's bound: the switched
* elements' capacitance out over their capacitance in.
*
* Two copies of capbank: Xon with every element in (xON at VDD, xOFF at 0)
* and Xoff with every element out (xON at 0, xOFF at the decode's off-bias
* level VOB, about 0.69 VDD). Every control comes from its source behind its
* own 1 kOhm. The tank nodes sit at the common mode 0.6 V, driven
* differentially (AC +-0.5 V) through 10 Ohm each; the current into TP is
* read by a 0 V source. A reference pair of the fixed MIMs alone (two
* cap_cmim of side cfix, anti-parallel, as in the bank) is driven the same
* way, so that the fixed part can be taken out of the ratio.
*
* Printed (.ac at 2.28 GHz, code 0's frequency; C = Im(Y)/w, Y = i(TP)/v(TP,TN)):
*   c_on_pf    differential C of the bank, every element in (with the fixed MIMs)
*   c_off_pf   the same, every element out
*   c_fix_pf   the reference pair of fixed MIMs
*   c_sw_pf    switched capacitance, c_on - c_off (nyatank/sizing.py plans
*              1.78 pF: sum of U_k, 7 s_k and 7 w_7, spice/sizes.spice)
*   residual_pf  c_off - c_fix: what the switched elements leave when out
*   off_on     residual over (c_on - c_fix): the switched elements' off/on
*   off_on_bank  c_off / c_on, the whole bank with its fixed MIMs
* Models, corner and temperature come from signoff; .param vdd is the default
* that the corner replaces; the sizes are spice/sizes.spice's global params.

.param vdd=1.2
.param vob={0.69*vdd}

VDDL VDDL 0 {vdd}

* --- every element in
VONX on_XON 0 {vdd}
VONF on_XOFF 0 0
VONP on_SP 0 DC 0.6 AC 0.5
VONN on_SN 0 DC 0.6 AC -0.5
RONP on_SP on_TPS 10
RONN on_SN on_TN 10
VONI on_TPS on_TP 0
Xon on_TP on_TN VDDL 0 on_BON1 on_BON2 on_BON3 on_BON4 on_BON5 on_BON6 on_BON7
+ on_BOFF1 on_BOFF2 on_BOFF3 on_BOFF4 on_BOFF5 on_BOFF6 on_BOFF7 on_LON0
+ on_LON1 on_LON2 on_LOFF0 on_LOFF1 on_LOFF2 on_SON10 on_SON11 on_SON12
+ on_SON20 on_SON21 on_SON22 on_SON30 on_SON31 on_SON32 on_SON40 on_SON41
+ on_SON42 on_SON50 on_SON51 on_SON52 on_SON60 on_SON61 on_SON62 on_SON70
+ on_SON71 on_SON72 on_SOFF10 on_SOFF11 on_SOFF12 on_SOFF20 on_SOFF21
+ on_SOFF22 on_SOFF30 on_SOFF31 on_SOFF32 on_SOFF40 on_SOFF41 on_SOFF42
+ on_SOFF50 on_SOFF51 on_SOFF52 on_SOFF60 on_SOFF61 on_SOFF62 on_SOFF70
+ on_SOFF71 on_SOFF72 capbank
Ron_BON1 on_BON1 on_XON 1k
Ron_BON2 on_BON2 on_XON 1k
Ron_BON3 on_BON3 on_XON 1k
Ron_BON4 on_BON4 on_XON 1k
Ron_BON5 on_BON5 on_XON 1k
Ron_BON6 on_BON6 on_XON 1k
Ron_BON7 on_BON7 on_XON 1k
Ron_BOFF1 on_BOFF1 on_XOFF 1k
Ron_BOFF2 on_BOFF2 on_XOFF 1k
Ron_BOFF3 on_BOFF3 on_XOFF 1k
Ron_BOFF4 on_BOFF4 on_XOFF 1k
Ron_BOFF5 on_BOFF5 on_XOFF 1k
Ron_BOFF6 on_BOFF6 on_XOFF 1k
Ron_BOFF7 on_BOFF7 on_XOFF 1k
Ron_LON0 on_LON0 on_XON 1k
Ron_LON1 on_LON1 on_XON 1k
Ron_LON2 on_LON2 on_XON 1k
Ron_LOFF0 on_LOFF0 on_XOFF 1k
Ron_LOFF1 on_LOFF1 on_XOFF 1k
Ron_LOFF2 on_LOFF2 on_XOFF 1k
Ron_SON10 on_SON10 on_XON 1k
Ron_SON11 on_SON11 on_XON 1k
Ron_SON12 on_SON12 on_XON 1k
Ron_SON20 on_SON20 on_XON 1k
Ron_SON21 on_SON21 on_XON 1k
Ron_SON22 on_SON22 on_XON 1k
Ron_SON30 on_SON30 on_XON 1k
Ron_SON31 on_SON31 on_XON 1k
Ron_SON32 on_SON32 on_XON 1k
Ron_SON40 on_SON40 on_XON 1k
Ron_SON41 on_SON41 on_XON 1k
Ron_SON42 on_SON42 on_XON 1k
Ron_SON50 on_SON50 on_XON 1k
Ron_SON51 on_SON51 on_XON 1k
Ron_SON52 on_SON52 on_XON 1k
Ron_SON60 on_SON60 on_XON 1k
Ron_SON61 on_SON61 on_XON 1k
Ron_SON62 on_SON62 on_XON 1k
Ron_SON70 on_SON70 on_XON 1k
Ron_SON71 on_SON71 on_XON 1k
Ron_SON72 on_SON72 on_XON 1k
Ron_SOFF10 on_SOFF10 on_XOFF 1k
Ron_SOFF11 on_SOFF11 on_XOFF 1k
Ron_SOFF12 on_SOFF12 on_XOFF 1k
Ron_SOFF20 on_SOFF20 on_XOFF 1k
Ron_SOFF21 on_SOFF21 on_XOFF 1k
Ron_SOFF22 on_SOFF22 on_XOFF 1k
Ron_SOFF30 on_SOFF30 on_XOFF 1k
Ron_SOFF31 on_SOFF31 on_XOFF 1k
Ron_SOFF32 on_SOFF32 on_XOFF 1k
Ron_SOFF40 on_SOFF40 on_XOFF 1k
Ron_SOFF41 on_SOFF41 on_XOFF 1k
Ron_SOFF42 on_SOFF42 on_XOFF 1k
Ron_SOFF50 on_SOFF50 on_XOFF 1k
Ron_SOFF51 on_SOFF51 on_XOFF 1k
Ron_SOFF52 on_SOFF52 on_XOFF 1k
Ron_SOFF60 on_SOFF60 on_XOFF 1k
Ron_SOFF61 on_SOFF61 on_XOFF 1k
Ron_SOFF62 on_SOFF62 on_XOFF 1k
Ron_SOFF70 on_SOFF70 on_XOFF 1k
Ron_SOFF71 on_SOFF71 on_XOFF 1k
Ron_SOFF72 on_SOFF72 on_XOFF 1k

* --- every element out
VOFX off_XON 0 0
VOFF off_XOFF 0 {vob}
VOFP off_SP 0 DC 0.6 AC 0.5
VOFN off_SN 0 DC 0.6 AC -0.5
ROFP off_SP off_TPS 10
ROFN off_SN off_TN 10
VOFI off_TPS off_TP 0
Xoff off_TP off_TN VDDL 0 off_BON1 off_BON2 off_BON3 off_BON4 off_BON5
+ off_BON6 off_BON7 off_BOFF1 off_BOFF2 off_BOFF3 off_BOFF4 off_BOFF5
+ off_BOFF6 off_BOFF7 off_LON0 off_LON1 off_LON2 off_LOFF0 off_LOFF1 off_LOFF2
+ off_SON10 off_SON11 off_SON12 off_SON20 off_SON21 off_SON22 off_SON30
+ off_SON31 off_SON32 off_SON40 off_SON41 off_SON42 off_SON50 off_SON51
+ off_SON52 off_SON60 off_SON61 off_SON62 off_SON70 off_SON71 off_SON72
+ off_SOFF10 off_SOFF11 off_SOFF12 off_SOFF20 off_SOFF21 off_SOFF22 off_SOFF30
+ off_SOFF31 off_SOFF32 off_SOFF40 off_SOFF41 off_SOFF42 off_SOFF50 off_SOFF51
+ off_SOFF52 off_SOFF60 off_SOFF61 off_SOFF62 off_SOFF70 off_SOFF71 off_SOFF72
+ capbank
Roff_BON1 off_BON1 off_XON 1k
Roff_BON2 off_BON2 off_XON 1k
Roff_BON3 off_BON3 off_XON 1k
Roff_BON4 off_BON4 off_XON 1k
Roff_BON5 off_BON5 off_XON 1k
Roff_BON6 off_BON6 off_XON 1k
Roff_BON7 off_BON7 off_XON 1k
Roff_BOFF1 off_BOFF1 off_XOFF 1k
Roff_BOFF2 off_BOFF2 off_XOFF 1k
Roff_BOFF3 off_BOFF3 off_XOFF 1k
Roff_BOFF4 off_BOFF4 off_XOFF 1k
Roff_BOFF5 off_BOFF5 off_XOFF 1k
Roff_BOFF6 off_BOFF6 off_XOFF 1k
Roff_BOFF7 off_BOFF7 off_XOFF 1k
Roff_LON0 off_LON0 off_XON 1k
Roff_LON1 off_LON1 off_XON 1k
Roff_LON2 off_LON2 off_XON 1k
Roff_LOFF0 off_LOFF0 off_XOFF 1k
Roff_LOFF1 off_LOFF1 off_XOFF 1k
Roff_LOFF2 off_LOFF2 off_XOFF 1k
Roff_SON10 off_SON10 off_XON 1k
Roff_SON11 off_SON11 off_XON 1k
Roff_SON12 off_SON12 off_XON 1k
Roff_SON20 off_SON20 off_XON 1k
Roff_SON21 off_SON21 off_XON 1k
Roff_SON22 off_SON22 off_XON 1k
Roff_SON30 off_SON30 off_XON 1k
Roff_SON31 off_SON31 off_XON 1k
Roff_SON32 off_SON32 off_XON 1k
Roff_SON40 off_SON40 off_XON 1k
Roff_SON41 off_SON41 off_XON 1k
Roff_SON42 off_SON42 off_XON 1k
Roff_SON50 off_SON50 off_XON 1k
Roff_SON51 off_SON51 off_XON 1k
Roff_SON52 off_SON52 off_XON 1k
Roff_SON60 off_SON60 off_XON 1k
Roff_SON61 off_SON61 off_XON 1k
Roff_SON62 off_SON62 off_XON 1k
Roff_SON70 off_SON70 off_XON 1k
Roff_SON71 off_SON71 off_XON 1k
Roff_SON72 off_SON72 off_XON 1k
Roff_SOFF10 off_SOFF10 off_XOFF 1k
Roff_SOFF11 off_SOFF11 off_XOFF 1k
Roff_SOFF12 off_SOFF12 off_XOFF 1k
Roff_SOFF20 off_SOFF20 off_XOFF 1k
Roff_SOFF21 off_SOFF21 off_XOFF 1k
Roff_SOFF22 off_SOFF22 off_XOFF 1k
Roff_SOFF30 off_SOFF30 off_XOFF 1k
Roff_SOFF31 off_SOFF31 off_XOFF 1k
Roff_SOFF32 off_SOFF32 off_XOFF 1k
Roff_SOFF40 off_SOFF40 off_XOFF 1k
Roff_SOFF41 off_SOFF41 off_XOFF 1k
Roff_SOFF42 off_SOFF42 off_XOFF 1k
Roff_SOFF50 off_SOFF50 off_XOFF 1k
Roff_SOFF51 off_SOFF51 off_XOFF 1k
Roff_SOFF52 off_SOFF52 off_XOFF 1k
Roff_SOFF60 off_SOFF60 off_XOFF 1k
Roff_SOFF61 off_SOFF61 off_XOFF 1k
Roff_SOFF62 off_SOFF62 off_XOFF 1k
Roff_SOFF70 off_SOFF70 off_XOFF 1k
Roff_SOFF71 off_SOFF71 off_XOFF 1k
Roff_SOFF72 off_SOFF72 off_XOFF 1k

* --- the fixed MIMs alone (as XCF1, XCF2 in spice/capbank.spice)
VFXP fx_SP 0 DC 0.6 AC 0.5
VFXN fx_SN 0 DC 0.6 AC -0.5
RFXP fx_SP fx_TPS 10
RFXN fx_SN fx_TN 10
VFXI fx_TPS fx_TP 0
XCR1 fx_TP fx_TN cap_cmim w={cfix*1u} l={cfix*1u}
XCR2 fx_TN fx_TP cap_cmim w={cfix*1u} l={cfix*1u}

.control
ac lin 1 2.28G 2.28G
let w = 2*3.14159265358979*2.28e9
let con = real(imag(i(voni)/(v(on_tp) - v(on_tn)))/w*1e12)
let cof = real(imag(i(vofi)/(v(off_tp) - v(off_tn)))/w*1e12)
let cfx = real(imag(i(vfxi)/(v(fx_tp) - v(fx_tn)))/w*1e12)
let csw = con - cof
let res = cof - cfx
let rat = res/(con - cfx)
let ratb = cof/con
echo "c_on_pf = $&con"
echo "c_off_pf = $&cof"
echo "c_fix_pf = $&cfx"
echo "c_sw_pf = $&csw"
echo "residual_pf = $&res"
echo "off_on = $&rat"
echo "off_on_bank = $&ratb"
.endc
.end
