* held_dc: the held decode's levels against the transistor decode's outputs,
* DC, at every one of the 64 codes (design review L6, P4): the held levels
* come from nyatank/codemap.py alone (decode_held.spice is generated from it),
* and this deck ties them to spice/decode.spice on transistors. Both decodes
* sit on the same code pins (static, from ip_codes.spice) and the same
* off-bias rail VOB (a source at 0.69 VDD, the bias block's level); each
* output carries 1 MOhm to VSS (a DC load like a bias resistor's). At each
* code: reset, operating point, and the largest |transistor - held| over the
* 76 outputs. Printed: held_dc_max_diff_v, the largest over all codes and
* outputs, and held_dc_codes, the codes compared (64 when whole). A failed
* operating point voids the run.
.include decode_held.spice
.include ip_codes.spice
.param vdd=1.2
VDD VDD 0 {vdd}
VOB VOB 0 {0.69*vdd}
XDT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD 0 VOB
+ a_BON1 a_BON2 a_BON3 a_BON4 a_BON5 a_BON6 a_BON7 a_BOFF1 a_BOFF2 a_BOFF3
+ a_BOFF4 a_BOFF5 a_BOFF6 a_BOFF7 a_LON0 a_LON1 a_LON2 a_LOFF0 a_LOFF1 a_LOFF2
+ a_SON10 a_SON11 a_SON12 a_SON20 a_SON21 a_SON22 a_SON30 a_SON31 a_SON32
+ a_SON40 a_SON41 a_SON42 a_SON50 a_SON51 a_SON52 a_SON60 a_SON61 a_SON62
+ a_SON70 a_SON71 a_SON72 a_SOFF10 a_SOFF11 a_SOFF12 a_SOFF20 a_SOFF21
+ a_SOFF22 a_SOFF30 a_SOFF31 a_SOFF32 a_SOFF40 a_SOFF41 a_SOFF42 a_SOFF50
+ a_SOFF51 a_SOFF52 a_SOFF60 a_SOFF61 a_SOFF62 a_SOFF70 a_SOFF71 a_SOFF72
+ a_VON1 a_VON2 a_VON3 a_VON4 a_VON5 a_VON6 a_VON7 a_VOFF1 a_VOFF2 a_VOFF3
+ a_VOFF4 a_VOFF5 a_VOFF6 a_VOFF7
+ decode
XDH CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD 0 VOB
+ b_BON1 b_BON2 b_BON3 b_BON4 b_BON5 b_BON6 b_BON7 b_BOFF1 b_BOFF2 b_BOFF3
+ b_BOFF4 b_BOFF5 b_BOFF6 b_BOFF7 b_LON0 b_LON1 b_LON2 b_LOFF0 b_LOFF1 b_LOFF2
+ b_SON10 b_SON11 b_SON12 b_SON20 b_SON21 b_SON22 b_SON30 b_SON31 b_SON32
+ b_SON40 b_SON41 b_SON42 b_SON50 b_SON51 b_SON52 b_SON60 b_SON61 b_SON62
+ b_SON70 b_SON71 b_SON72 b_SOFF10 b_SOFF11 b_SOFF12 b_SOFF20 b_SOFF21
+ b_SOFF22 b_SOFF30 b_SOFF31 b_SOFF32 b_SOFF40 b_SOFF41 b_SOFF42 b_SOFF50
+ b_SOFF51 b_SOFF52 b_SOFF60 b_SOFF61 b_SOFF62 b_SOFF70 b_SOFF71 b_SOFF72
+ b_VON1 b_VON2 b_VON3 b_VON4 b_VON5 b_VON6 b_VON7 b_VOFF1 b_VOFF2 b_VOFF3
+ b_VOFF4 b_VOFF5 b_VOFF6 b_VOFF7
+ decode_held code={code}
RLABON1 a_BON1 0 1Meg
RLBBON1 b_BON1 0 1Meg
RLABON2 a_BON2 0 1Meg
RLBBON2 b_BON2 0 1Meg
RLABON3 a_BON3 0 1Meg
RLBBON3 b_BON3 0 1Meg
RLABON4 a_BON4 0 1Meg
RLBBON4 b_BON4 0 1Meg
RLABON5 a_BON5 0 1Meg
RLBBON5 b_BON5 0 1Meg
RLABON6 a_BON6 0 1Meg
RLBBON6 b_BON6 0 1Meg
RLABON7 a_BON7 0 1Meg
RLBBON7 b_BON7 0 1Meg
RLABOFF1 a_BOFF1 0 1Meg
RLBBOFF1 b_BOFF1 0 1Meg
RLABOFF2 a_BOFF2 0 1Meg
RLBBOFF2 b_BOFF2 0 1Meg
RLABOFF3 a_BOFF3 0 1Meg
RLBBOFF3 b_BOFF3 0 1Meg
RLABOFF4 a_BOFF4 0 1Meg
RLBBOFF4 b_BOFF4 0 1Meg
RLABOFF5 a_BOFF5 0 1Meg
RLBBOFF5 b_BOFF5 0 1Meg
RLABOFF6 a_BOFF6 0 1Meg
RLBBOFF6 b_BOFF6 0 1Meg
RLABOFF7 a_BOFF7 0 1Meg
RLBBOFF7 b_BOFF7 0 1Meg
RLALON0 a_LON0 0 1Meg
RLBLON0 b_LON0 0 1Meg
RLALON1 a_LON1 0 1Meg
RLBLON1 b_LON1 0 1Meg
RLALON2 a_LON2 0 1Meg
RLBLON2 b_LON2 0 1Meg
RLALOFF0 a_LOFF0 0 1Meg
RLBLOFF0 b_LOFF0 0 1Meg
RLALOFF1 a_LOFF1 0 1Meg
RLBLOFF1 b_LOFF1 0 1Meg
RLALOFF2 a_LOFF2 0 1Meg
RLBLOFF2 b_LOFF2 0 1Meg
RLASON10 a_SON10 0 1Meg
RLBSON10 b_SON10 0 1Meg
RLASON11 a_SON11 0 1Meg
RLBSON11 b_SON11 0 1Meg
RLASON12 a_SON12 0 1Meg
RLBSON12 b_SON12 0 1Meg
RLASON20 a_SON20 0 1Meg
RLBSON20 b_SON20 0 1Meg
RLASON21 a_SON21 0 1Meg
RLBSON21 b_SON21 0 1Meg
RLASON22 a_SON22 0 1Meg
RLBSON22 b_SON22 0 1Meg
RLASON30 a_SON30 0 1Meg
RLBSON30 b_SON30 0 1Meg
RLASON31 a_SON31 0 1Meg
RLBSON31 b_SON31 0 1Meg
RLASON32 a_SON32 0 1Meg
RLBSON32 b_SON32 0 1Meg
RLASON40 a_SON40 0 1Meg
RLBSON40 b_SON40 0 1Meg
RLASON41 a_SON41 0 1Meg
RLBSON41 b_SON41 0 1Meg
RLASON42 a_SON42 0 1Meg
RLBSON42 b_SON42 0 1Meg
RLASON50 a_SON50 0 1Meg
RLBSON50 b_SON50 0 1Meg
RLASON51 a_SON51 0 1Meg
RLBSON51 b_SON51 0 1Meg
RLASON52 a_SON52 0 1Meg
RLBSON52 b_SON52 0 1Meg
RLASON60 a_SON60 0 1Meg
RLBSON60 b_SON60 0 1Meg
RLASON61 a_SON61 0 1Meg
RLBSON61 b_SON61 0 1Meg
RLASON62 a_SON62 0 1Meg
RLBSON62 b_SON62 0 1Meg
RLASON70 a_SON70 0 1Meg
RLBSON70 b_SON70 0 1Meg
RLASON71 a_SON71 0 1Meg
RLBSON71 b_SON71 0 1Meg
RLASON72 a_SON72 0 1Meg
RLBSON72 b_SON72 0 1Meg
RLASOFF10 a_SOFF10 0 1Meg
RLBSOFF10 b_SOFF10 0 1Meg
RLASOFF11 a_SOFF11 0 1Meg
RLBSOFF11 b_SOFF11 0 1Meg
RLASOFF12 a_SOFF12 0 1Meg
RLBSOFF12 b_SOFF12 0 1Meg
RLASOFF20 a_SOFF20 0 1Meg
RLBSOFF20 b_SOFF20 0 1Meg
RLASOFF21 a_SOFF21 0 1Meg
RLBSOFF21 b_SOFF21 0 1Meg
RLASOFF22 a_SOFF22 0 1Meg
RLBSOFF22 b_SOFF22 0 1Meg
RLASOFF30 a_SOFF30 0 1Meg
RLBSOFF30 b_SOFF30 0 1Meg
RLASOFF31 a_SOFF31 0 1Meg
RLBSOFF31 b_SOFF31 0 1Meg
RLASOFF32 a_SOFF32 0 1Meg
RLBSOFF32 b_SOFF32 0 1Meg
RLASOFF40 a_SOFF40 0 1Meg
RLBSOFF40 b_SOFF40 0 1Meg
RLASOFF41 a_SOFF41 0 1Meg
RLBSOFF41 b_SOFF41 0 1Meg
RLASOFF42 a_SOFF42 0 1Meg
RLBSOFF42 b_SOFF42 0 1Meg
RLASOFF50 a_SOFF50 0 1Meg
RLBSOFF50 b_SOFF50 0 1Meg
RLASOFF51 a_SOFF51 0 1Meg
RLBSOFF51 b_SOFF51 0 1Meg
RLASOFF52 a_SOFF52 0 1Meg
RLBSOFF52 b_SOFF52 0 1Meg
RLASOFF60 a_SOFF60 0 1Meg
RLBSOFF60 b_SOFF60 0 1Meg
RLASOFF61 a_SOFF61 0 1Meg
RLBSOFF61 b_SOFF61 0 1Meg
RLASOFF62 a_SOFF62 0 1Meg
RLBSOFF62 b_SOFF62 0 1Meg
RLASOFF70 a_SOFF70 0 1Meg
RLBSOFF70 b_SOFF70 0 1Meg
RLASOFF71 a_SOFF71 0 1Meg
RLBSOFF71 b_SOFF71 0 1Meg
RLASOFF72 a_SOFF72 0 1Meg
RLBSOFF72 b_SOFF72 0 1Meg
RLAVON1 a_VON1 0 1Meg
RLBVON1 b_VON1 0 1Meg
RLAVON2 a_VON2 0 1Meg
RLBVON2 b_VON2 0 1Meg
RLAVON3 a_VON3 0 1Meg
RLBVON3 b_VON3 0 1Meg
RLAVON4 a_VON4 0 1Meg
RLBVON4 b_VON4 0 1Meg
RLAVON5 a_VON5 0 1Meg
RLBVON5 b_VON5 0 1Meg
RLAVON6 a_VON6 0 1Meg
RLBVON6 b_VON6 0 1Meg
RLAVON7 a_VON7 0 1Meg
RLBVON7 b_VON7 0 1Meg
RLAVOFF1 a_VOFF1 0 1Meg
RLBVOFF1 b_VOFF1 0 1Meg
RLAVOFF2 a_VOFF2 0 1Meg
RLBVOFF2 b_VOFF2 0 1Meg
RLAVOFF3 a_VOFF3 0 1Meg
RLBVOFF3 b_VOFF3 0 1Meg
RLAVOFF4 a_VOFF4 0 1Meg
RLBVOFF4 b_VOFF4 0 1Meg
RLAVOFF5 a_VOFF5 0 1Meg
RLBVOFF5 b_VOFF5 0 1Meg
RLAVOFF6 a_VOFF6 0 1Meg
RLBVOFF6 b_VOFF6 0 1Meg
RLAVOFF7 a_VOFF7 0 1Meg
RLBVOFF7 b_VOFF7 0 1Meg
.control
let worst = -1
let ncodes = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code=$code
  reset
  op
  let dmax = -1
  foreach o bon1 bon2 bon3 bon4 bon5 bon6 bon7 boff1 boff2 boff3 boff4 boff5 boff6 boff7 lon0 lon1 lon2 loff0 loff1 loff2 son10 son11 son12 son20 son21 son22 son30 son31 son32 son40 son41 son42 son50 son51 son52 son60 son61 son62 son70 son71 son72 soff10 soff11 soff12 soff20 soff21 soff22 soff30 soff31 soff32 soff40 soff41 soff42 soff50 soff51 soff52 soff60 soff61 soff62 soff70 soff71 soff72 von1 von2 von3 von4 von5 von6 von7 voff1 voff2 voff3 voff4 voff5 voff6 voff7
    let d = abs(v(a_{$o}) - v(b_{$o}))
    if d gt dmax
      let dmax = d
    end
  end
  if dmax lt 0
    echo "held_dc: code $code compared nothing"
    let void = measure_failed_no_figure
  end
  if dmax gt worst
    let worst = dmax
  end
  let ncodes = ncodes + 1
end
echo "held_dc_max_diff_v = $&worst"
echo "held_dc_codes = $&ncodes"
.endc
