* nyatank decode truth table on transistors (design review R3): all 64 codes, both polarities
*
* Drives CODE0..5 from PWL sources through 1 kOhm with 200 ps edges, holds each
* code 10 ns, and writes all 76 outputs plus the code pins and the supply at the
* end of each hold into decode_truth.txt (in the run folder). The post script
* nyatank/post_decode.py compares them with nyatank.codemap.controls and with
* the RTL decode view's truth table (rtl/nyatank_decode.sv in Icarus, nyatank/rtl_truth.py).
* Code order: 0 63 1 62 2 61 3 60 4 59 5 58 6 57 7 56 8 55 9 54 10 53 11 52 12 51 13 50 14 49 15 48 16 47 17 46 18 45 19 44 20 43 21 42 22 41 23 40 24 39 25 38 26 37 27 36 28 35 29 34 30 33 31 32
* (0, 63, 1, 62, ...: every output switches both ways, many bits at once.)
* Loads are the bank's estimated gate capacitances (the capbank and varbank are
* designed in parallel): BON 150..20 fF (unit 1..7), SON 10/20/40 fF (j = 0/1/2),
* LON 8/15/30 fF, VON/VOFF 30 fF; BOFF/LOFF/SOFF 5 fF plus a 20 kOhm bias
* resistor into a 30 fF switch node.
* The off-bias outputs (BOFF, LOFF, SOFF) swing to VOB, the others to VDD. VOB
* droops when many of them rise at once (their nodes' charge comes from its
* 4 pF) and recovers with about 10 ns: with 5 ns holds, at slow_cold (VOB
* drivers' PMOS at V_SG = 0.75 V), 148 outputs were still under 0.9 VOB.
* Models, corner, temperature and the cells (decode, sg13g2 stdcells) come from
* signoff; .param vdd is the default that the corner replaces.

.param vdd=1.2
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
* the off-bias rail that the bias block makes (about 0.69 VDD), from a source
* behind its Thevenin resistance (2.6 kOhm) with its 4 pF
vvob vobs 0 {0.69*vdd}
rvob vobs vob 2.6k
cvob vob 0 4p

* code pins: sources through 1 kOhm, edges 100 ps, code n from n*5 + 0.5 ns
vc0 c0s 0 pwl(0 0 11n 0 11.2n {vdd} 31n {vdd} 31.2n 0 51n 0 51.2n {vdd} 71n {vdd} 71.2n 0 
+ 91n 0 91.2n {vdd} 111n {vdd} 111.2n 0 131n 0 131.2n {vdd} 151n {vdd} 151.2n 0 
+ 171n 0 171.2n {vdd} 191n {vdd} 191.2n 0 211n 0 211.2n {vdd} 231n {vdd} 231.2n 0 
+ 251n 0 251.2n {vdd} 271n {vdd} 271.2n 0 291n 0 291.2n {vdd} 311n {vdd} 311.2n 0 
+ 331n 0 331.2n {vdd} 351n {vdd} 351.2n 0 371n 0 371.2n {vdd} 391n {vdd} 391.2n 0 
+ 411n 0 411.2n {vdd} 431n {vdd} 431.2n 0 451n 0 451.2n {vdd} 471n {vdd} 471.2n 0 
+ 491n 0 491.2n {vdd} 511n {vdd} 511.2n 0 531n 0 531.2n {vdd} 551n {vdd} 551.2n 0 
+ 571n 0 571.2n {vdd} 591n {vdd} 591.2n 0 611n 0 611.2n {vdd} 631n {vdd} 631.2n 0)
vc1 c1s 0 pwl(0 0 11n 0 11.2n {vdd} 21n {vdd} 21.2n 0 31n 0 31.2n {vdd} 51n {vdd} 51.2n 0 
+ 61n 0 61.2n {vdd} 71n {vdd} 71.2n 0 91n 0 91.2n {vdd} 101n {vdd} 101.2n 0 
+ 111n 0 111.2n {vdd} 131n {vdd} 131.2n 0 141n 0 141.2n {vdd} 151n {vdd} 151.2n 0 
+ 171n 0 171.2n {vdd} 181n {vdd} 181.2n 0 191n 0 191.2n {vdd} 211n {vdd} 211.2n 0 
+ 221n 0 221.2n {vdd} 231n {vdd} 231.2n 0 251n 0 251.2n {vdd} 261n {vdd} 261.2n 0 
+ 271n 0 271.2n {vdd} 291n {vdd} 291.2n 0 301n 0 301.2n {vdd} 311n {vdd} 311.2n 0 
+ 331n 0 331.2n {vdd} 341n {vdd} 341.2n 0 351n 0 351.2n {vdd} 371n {vdd} 371.2n 0 
+ 381n 0 381.2n {vdd} 391n {vdd} 391.2n 0 411n 0 411.2n {vdd} 421n {vdd} 421.2n 0 
+ 431n 0 431.2n {vdd} 451n {vdd} 451.2n 0 461n 0 461.2n {vdd} 471n {vdd} 471.2n 0 
+ 491n 0 491.2n {vdd} 501n {vdd} 501.2n 0 511n 0 511.2n {vdd} 531n {vdd} 531.2n 0 
+ 541n 0 541.2n {vdd} 551n {vdd} 551.2n 0 571n 0 571.2n {vdd} 581n {vdd} 581.2n 0 
+ 591n 0 591.2n {vdd} 611n {vdd} 611.2n 0 621n 0 621.2n {vdd} 631n {vdd} 631.2n 0)
vc2 c2s 0 pwl(0 0 11n 0 11.2n {vdd} 21n {vdd} 21.2n 0 31n 0 31.2n {vdd} 41n {vdd} 41.2n 0 
+ 51n 0 51.2n {vdd} 61n {vdd} 61.2n 0 71n 0 71.2n {vdd} 91n {vdd} 91.2n 0 
+ 101n 0 101.2n {vdd} 111n {vdd} 111.2n 0 121n 0 121.2n {vdd} 131n {vdd} 131.2n 0 
+ 141n 0 141.2n {vdd} 151n {vdd} 151.2n 0 171n 0 171.2n {vdd} 181n {vdd} 181.2n 0 
+ 191n 0 191.2n {vdd} 201n {vdd} 201.2n 0 211n 0 211.2n {vdd} 221n {vdd} 221.2n 0 
+ 231n 0 231.2n {vdd} 251n {vdd} 251.2n 0 261n 0 261.2n {vdd} 271n {vdd} 271.2n 0 
+ 281n 0 281.2n {vdd} 291n {vdd} 291.2n 0 301n 0 301.2n {vdd} 311n {vdd} 311.2n 0 
+ 331n 0 331.2n {vdd} 341n {vdd} 341.2n 0 351n 0 351.2n {vdd} 361n {vdd} 361.2n 0 
+ 371n 0 371.2n {vdd} 381n {vdd} 381.2n 0 391n 0 391.2n {vdd} 411n {vdd} 411.2n 0 
+ 421n 0 421.2n {vdd} 431n {vdd} 431.2n 0 441n 0 441.2n {vdd} 451n {vdd} 451.2n 0 
+ 461n 0 461.2n {vdd} 471n {vdd} 471.2n 0 491n 0 491.2n {vdd} 501n {vdd} 501.2n 0 
+ 511n 0 511.2n {vdd} 521n {vdd} 521.2n 0 531n 0 531.2n {vdd} 541n {vdd} 541.2n 0 
+ 551n 0 551.2n {vdd} 571n {vdd} 571.2n 0 581n 0 581.2n {vdd} 591n {vdd} 591.2n 0 
+ 601n 0 601.2n {vdd} 611n {vdd} 611.2n 0 621n 0 621.2n {vdd} 631n {vdd} 631.2n 0)
vc3 c3s 0 pwl(0 0 11n 0 11.2n {vdd} 21n {vdd} 21.2n 0 31n 0 31.2n {vdd} 41n {vdd} 41.2n 0 
+ 51n 0 51.2n {vdd} 61n {vdd} 61.2n 0 71n 0 71.2n {vdd} 81n {vdd} 81.2n 0 
+ 91n 0 91.2n {vdd} 101n {vdd} 101.2n 0 111n 0 111.2n {vdd} 121n {vdd} 121.2n 0 
+ 131n 0 131.2n {vdd} 141n {vdd} 141.2n 0 151n 0 151.2n {vdd} 171n {vdd} 171.2n 0 
+ 181n 0 181.2n {vdd} 191n {vdd} 191.2n 0 201n 0 201.2n {vdd} 211n {vdd} 211.2n 0 
+ 221n 0 221.2n {vdd} 231n {vdd} 231.2n 0 241n 0 241.2n {vdd} 251n {vdd} 251.2n 0 
+ 261n 0 261.2n {vdd} 271n {vdd} 271.2n 0 281n 0 281.2n {vdd} 291n {vdd} 291.2n 0 
+ 301n 0 301.2n {vdd} 311n {vdd} 311.2n 0 331n 0 331.2n {vdd} 341n {vdd} 341.2n 0 
+ 351n 0 351.2n {vdd} 361n {vdd} 361.2n 0 371n 0 371.2n {vdd} 381n {vdd} 381.2n 0 
+ 391n 0 391.2n {vdd} 401n {vdd} 401.2n 0 411n 0 411.2n {vdd} 421n {vdd} 421.2n 0 
+ 431n 0 431.2n {vdd} 441n {vdd} 441.2n 0 451n 0 451.2n {vdd} 461n {vdd} 461.2n 0 
+ 471n 0 471.2n {vdd} 491n {vdd} 491.2n 0 501n 0 501.2n {vdd} 511n {vdd} 511.2n 0 
+ 521n 0 521.2n {vdd} 531n {vdd} 531.2n 0 541n 0 541.2n {vdd} 551n {vdd} 551.2n 0 
+ 561n 0 561.2n {vdd} 571n {vdd} 571.2n 0 581n 0 581.2n {vdd} 591n {vdd} 591.2n 0 
+ 601n 0 601.2n {vdd} 611n {vdd} 611.2n 0 621n 0 621.2n {vdd} 631n {vdd} 631.2n 0)
vc4 c4s 0 pwl(0 0 11n 0 11.2n {vdd} 21n {vdd} 21.2n 0 31n 0 31.2n {vdd} 41n {vdd} 41.2n 0 
+ 51n 0 51.2n {vdd} 61n {vdd} 61.2n 0 71n 0 71.2n {vdd} 81n {vdd} 81.2n 0 
+ 91n 0 91.2n {vdd} 101n {vdd} 101.2n 0 111n 0 111.2n {vdd} 121n {vdd} 121.2n 0 
+ 131n 0 131.2n {vdd} 141n {vdd} 141.2n 0 151n 0 151.2n {vdd} 161n {vdd} 161.2n 0 
+ 171n 0 171.2n {vdd} 181n {vdd} 181.2n 0 191n 0 191.2n {vdd} 201n {vdd} 201.2n 0 
+ 211n 0 211.2n {vdd} 221n {vdd} 221.2n 0 231n 0 231.2n {vdd} 241n {vdd} 241.2n 0 
+ 251n 0 251.2n {vdd} 261n {vdd} 261.2n 0 271n 0 271.2n {vdd} 281n {vdd} 281.2n 0 
+ 291n 0 291.2n {vdd} 301n {vdd} 301.2n 0 311n 0 311.2n {vdd} 331n {vdd} 331.2n 0 
+ 341n 0 341.2n {vdd} 351n {vdd} 351.2n 0 361n 0 361.2n {vdd} 371n {vdd} 371.2n 0 
+ 381n 0 381.2n {vdd} 391n {vdd} 391.2n 0 401n 0 401.2n {vdd} 411n {vdd} 411.2n 0 
+ 421n 0 421.2n {vdd} 431n {vdd} 431.2n 0 441n 0 441.2n {vdd} 451n {vdd} 451.2n 0 
+ 461n 0 461.2n {vdd} 471n {vdd} 471.2n 0 481n 0 481.2n {vdd} 491n {vdd} 491.2n 0 
+ 501n 0 501.2n {vdd} 511n {vdd} 511.2n 0 521n 0 521.2n {vdd} 531n {vdd} 531.2n 0 
+ 541n 0 541.2n {vdd} 551n {vdd} 551.2n 0 561n 0 561.2n {vdd} 571n {vdd} 571.2n 0 
+ 581n 0 581.2n {vdd} 591n {vdd} 591.2n 0 601n 0 601.2n {vdd} 611n {vdd} 611.2n 0 
+ 621n 0 621.2n {vdd} 631n {vdd} 631.2n 0)
vc5 c5s 0 pwl(0 0 11n 0 11.2n {vdd} 21n {vdd} 21.2n 0 31n 0 31.2n {vdd} 41n {vdd} 41.2n 0 
+ 51n 0 51.2n {vdd} 61n {vdd} 61.2n 0 71n 0 71.2n {vdd} 81n {vdd} 81.2n 0 
+ 91n 0 91.2n {vdd} 101n {vdd} 101.2n 0 111n 0 111.2n {vdd} 121n {vdd} 121.2n 0 
+ 131n 0 131.2n {vdd} 141n {vdd} 141.2n 0 151n 0 151.2n {vdd} 161n {vdd} 161.2n 0 
+ 171n 0 171.2n {vdd} 181n {vdd} 181.2n 0 191n 0 191.2n {vdd} 201n {vdd} 201.2n 0 
+ 211n 0 211.2n {vdd} 221n {vdd} 221.2n 0 231n 0 231.2n {vdd} 241n {vdd} 241.2n 0 
+ 251n 0 251.2n {vdd} 261n {vdd} 261.2n 0 271n 0 271.2n {vdd} 281n {vdd} 281.2n 0 
+ 291n 0 291.2n {vdd} 301n {vdd} 301.2n 0 311n 0 311.2n {vdd} 321n {vdd} 321.2n 0 
+ 331n 0 331.2n {vdd} 341n {vdd} 341.2n 0 351n 0 351.2n {vdd} 361n {vdd} 361.2n 0 
+ 371n 0 371.2n {vdd} 381n {vdd} 381.2n 0 391n 0 391.2n {vdd} 401n {vdd} 401.2n 0 
+ 411n 0 411.2n {vdd} 421n {vdd} 421.2n 0 431n 0 431.2n {vdd} 441n {vdd} 441.2n 0 
+ 451n 0 451.2n {vdd} 461n {vdd} 461.2n 0 471n 0 471.2n {vdd} 481n {vdd} 481.2n 0 
+ 491n 0 491.2n {vdd} 501n {vdd} 501.2n 0 511n 0 511.2n {vdd} 521n {vdd} 521.2n 0 
+ 531n 0 531.2n {vdd} 541n {vdd} 541.2n 0 551n 0 551.2n {vdd} 561n {vdd} 561.2n 0 
+ 571n 0 571.2n {vdd} 581n {vdd} 581.2n 0 591n 0 591.2n {vdd} 601n {vdd} 601.2n 0 
+ 611n 0 611.2n {vdd} 621n {vdd} 621.2n 0 631n 0 631.2n {vdd})
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k

xdut c0 c1 c2 c3 c4 c5 vdd 0 vob bon1 bon2 bon3 bon4 bon5 bon6 bon7 boff1 boff2 boff3 boff4 boff5 boff6 boff7 lon0 lon1 lon2 loff0 loff1 loff2 son10 son11 son12 son20 son21 son22 son30 son31 son32 son40 son41 son42 son50 son51 son52 son60 son61 son62 son70 son71 son72 soff10 soff11 soff12 soff20 soff21 soff22 soff30 soff31 soff32 soff40 soff41 soff42 soff50 soff51 soff52 soff60 soff61 soff62 soff70 soff71 soff72 von1 von2 von3 von4 von5 von6 von7 voff1 voff2 voff3 voff4 voff5 voff6 voff7 decode

* loads
cl_bon1 bon1 0 150f   $ band switch gates, unit 1
cl_bon2 bon2 0 128f   $ band switch gates, unit 2
cl_bon3 bon3 0 107f   $ band switch gates, unit 3
cl_bon4 bon4 0 85f   $ band switch gates, unit 4
cl_bon5 bon5 0 63f   $ band switch gates, unit 5
cl_bon6 bon6 0 42f   $ band switch gates, unit 6
cl_bon7 bon7 0 20f   $ band switch gates, unit 7
cl_boff1 boff1 0 5f
rb_boff1 boff1 sw_boff1 20k
cs_boff1 sw_boff1 0 30f
cl_boff2 boff2 0 5f
rb_boff2 boff2 sw_boff2 20k
cs_boff2 sw_boff2 0 30f
cl_boff3 boff3 0 5f
rb_boff3 boff3 sw_boff3 20k
cs_boff3 sw_boff3 0 30f
cl_boff4 boff4 0 5f
rb_boff4 boff4 sw_boff4 20k
cs_boff4 sw_boff4 0 30f
cl_boff5 boff5 0 5f
rb_boff5 boff5 sw_boff5 20k
cs_boff5 sw_boff5 0 30f
cl_boff6 boff6 0 5f
rb_boff6 boff6 sw_boff6 20k
cs_boff6 sw_boff6 0 30f
cl_boff7 boff7 0 5f
rb_boff7 boff7 sw_boff7 20k
cs_boff7 sw_boff7 0 30f
cl_lon0 lon0 0 8f
cl_lon1 lon1 0 15f
cl_lon2 lon2 0 30f
cl_loff0 loff0 0 5f
rb_loff0 loff0 sw_loff0 20k
cs_loff0 sw_loff0 0 30f
cl_loff1 loff1 0 5f
rb_loff1 loff1 sw_loff1 20k
cs_loff1 sw_loff1 0 30f
cl_loff2 loff2 0 5f
rb_loff2 loff2 sw_loff2 20k
cs_loff2 sw_loff2 0 30f
cl_son10 son10 0 10f
cl_son11 son11 0 20f
cl_son12 son12 0 40f
cl_son20 son20 0 10f
cl_son21 son21 0 20f
cl_son22 son22 0 40f
cl_son30 son30 0 10f
cl_son31 son31 0 20f
cl_son32 son32 0 40f
cl_son40 son40 0 10f
cl_son41 son41 0 20f
cl_son42 son42 0 40f
cl_son50 son50 0 10f
cl_son51 son51 0 20f
cl_son52 son52 0 40f
cl_son60 son60 0 10f
cl_son61 son61 0 20f
cl_son62 son62 0 40f
cl_son70 son70 0 10f
cl_son71 son71 0 20f
cl_son72 son72 0 40f
cl_soff10 soff10 0 5f
rb_soff10 soff10 sw_soff10 20k
cs_soff10 sw_soff10 0 30f
cl_soff11 soff11 0 5f
rb_soff11 soff11 sw_soff11 20k
cs_soff11 sw_soff11 0 30f
cl_soff12 soff12 0 5f
rb_soff12 soff12 sw_soff12 20k
cs_soff12 sw_soff12 0 30f
cl_soff20 soff20 0 5f
rb_soff20 soff20 sw_soff20 20k
cs_soff20 sw_soff20 0 30f
cl_soff21 soff21 0 5f
rb_soff21 soff21 sw_soff21 20k
cs_soff21 sw_soff21 0 30f
cl_soff22 soff22 0 5f
rb_soff22 soff22 sw_soff22 20k
cs_soff22 sw_soff22 0 30f
cl_soff30 soff30 0 5f
rb_soff30 soff30 sw_soff30 20k
cs_soff30 sw_soff30 0 30f
cl_soff31 soff31 0 5f
rb_soff31 soff31 sw_soff31 20k
cs_soff31 sw_soff31 0 30f
cl_soff32 soff32 0 5f
rb_soff32 soff32 sw_soff32 20k
cs_soff32 sw_soff32 0 30f
cl_soff40 soff40 0 5f
rb_soff40 soff40 sw_soff40 20k
cs_soff40 sw_soff40 0 30f
cl_soff41 soff41 0 5f
rb_soff41 soff41 sw_soff41 20k
cs_soff41 sw_soff41 0 30f
cl_soff42 soff42 0 5f
rb_soff42 soff42 sw_soff42 20k
cs_soff42 sw_soff42 0 30f
cl_soff50 soff50 0 5f
rb_soff50 soff50 sw_soff50 20k
cs_soff50 sw_soff50 0 30f
cl_soff51 soff51 0 5f
rb_soff51 soff51 sw_soff51 20k
cs_soff51 sw_soff51 0 30f
cl_soff52 soff52 0 5f
rb_soff52 soff52 sw_soff52 20k
cs_soff52 sw_soff52 0 30f
cl_soff60 soff60 0 5f
rb_soff60 soff60 sw_soff60 20k
cs_soff60 sw_soff60 0 30f
cl_soff61 soff61 0 5f
rb_soff61 soff61 sw_soff61 20k
cs_soff61 sw_soff61 0 30f
cl_soff62 soff62 0 5f
rb_soff62 soff62 sw_soff62 20k
cs_soff62 sw_soff62 0 30f
cl_soff70 soff70 0 5f
rb_soff70 soff70 sw_soff70 20k
cs_soff70 sw_soff70 0 30f
cl_soff71 soff71 0 5f
rb_soff71 soff71 sw_soff71 20k
cs_soff71 sw_soff71 0 30f
cl_soff72 soff72 0 5f
rb_soff72 soff72 sw_soff72 20k
cs_soff72 sw_soff72 0 30f
cl_von1 von1 0 30f
cl_von2 von2 0 30f
cl_von3 von3 0 30f
cl_von4 von4 0 30f
cl_von5 von5 0 30f
cl_von6 von6 0 30f
cl_von7 von7 0 30f
cl_voff1 voff1 0 30f
cl_voff2 voff2 0 30f
cl_voff3 voff3 0 30f
cl_voff4 voff4 0 30f
cl_voff5 voff5 0 30f
cl_voff6 voff6 0 30f
cl_voff7 voff7 0 30f

.save v(vdd) v(vob) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
.save v(bon1) v(bon2) v(bon3) v(bon4) v(bon5) v(bon6) v(bon7) v(boff1) v(boff2) v(boff3) v(boff4) v(boff5) v(boff6) v(boff7) v(lon0) v(lon1) v(lon2) v(loff0) v(loff1) v(loff2) v(son10) v(son11) v(son12) v(son20) v(son21) v(son22) v(son30) v(son31) v(son32) v(son40) v(son41) v(son42) v(son50) v(son51) v(son52) v(son60) v(son61) v(son62) v(son70) v(son71) v(son72) v(soff10) v(soff11) v(soff12) v(soff20) v(soff21) v(soff22) v(soff30) v(soff31) v(soff32) v(soff40) v(soff41) v(soff42) v(soff50) v(soff51) v(soff52) v(soff60) v(soff61) v(soff62) v(soff70) v(soff71) v(soff72) v(von1) v(von2) v(von3) v(von4) v(von5) v(von6) v(von7) v(voff1) v(voff2) v(voff3) v(voff4) v(voff5) v(voff6) v(voff7)

.control
tran 10n 640n
* sample every 10 ns: t = 0 is the operating point (code 0), t = n*10 ns the end of
* the n-th hold (before the next edge); the post script drops the t = 0 row
linearize
set wr_singlescale
set wr_vecnames
wrdata decode_truth.txt v(vdd) v(vob) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(bon1) v(bon2) v(bon3) v(bon4) v(bon5) v(bon6) v(bon7) v(boff1) v(boff2) v(boff3) v(boff4) v(boff5) v(boff6) v(boff7) v(lon0) v(lon1) v(lon2) v(loff0) v(loff1) v(loff2) v(son10) v(son11) v(son12) v(son20) v(son21) v(son22) v(son30) v(son31) v(son32) v(son40) v(son41) v(son42) v(son50) v(son51) v(son52) v(son60) v(son61) v(son62) v(son70) v(son71) v(son72) v(soff10) v(soff11) v(soff12) v(soff20) v(soff21) v(soff22) v(soff30) v(soff31) v(soff32) v(soff40) v(soff41) v(soff42) v(soff50) v(soff51) v(soff52) v(soff60) v(soff61) v(soff62) v(soff70) v(soff71) v(soff72) v(von1) v(von2) v(von3) v(von4) v(von5) v(von6) v(von7) v(voff1) v(voff2) v(voff3) v(voff4) v(voff5) v(voff6) v(voff7)
.endc
.end
