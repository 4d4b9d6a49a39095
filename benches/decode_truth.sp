* nyatank decode truth table on transistors (design review R3): all 64 codes, both polarities
*
* Drives CODE0..5 from PWL sources through 1 kOhm with 100 ps edges, holds each
* code 5 ns, and writes all 76 outputs plus the code pins and the supply at the
* end of each hold into decode_truth.txt (in the run folder). The post script
* nyatank/post_decode.py compares them with nyatank.codemap.controls.
* Code order: 0 63 1 62 2 61 3 60 4 59 5 58 6 57 7 56 8 55 9 54 10 53 11 52 12 51 13 50 14 49 15 48 16 47 17 46 18 45 19 44 20 43 21 42 22 41 23 40 24 39 25 38 26 37 27 36 28 35 29 34 30 33 31 32
* (0, 63, 1, 62, ...: every output switches both ways, many bits at once.)
* Loads are the bank's estimated gate capacitances (the capbank and varbank are
* designed in parallel): BON 150..20 fF (unit 1..7), SON 10/20/40 fF (j = 0/1/2),
* LON 8/15/30 fF, VON/VOFF 30 fF; BOFF/LOFF/SOFF 5 fF plus a 20 kOhm bias
* resistor into a 30 fF switch node.
* The off-bias outputs (BOFF, LOFF, SOFF) swing to VOB, the others to VDD.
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
vc0 c0s 0 pwl(0 0 5.5n 0 5.6n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 
+ 45.5n 0 45.6n {vdd} 55.5n {vdd} 55.6n 0 65.5n 0 65.6n {vdd} 75.5n {vdd} 75.6n 0 
+ 85.5n 0 85.6n {vdd} 95.5n {vdd} 95.6n 0 105.5n 0 105.6n {vdd} 115.5n {vdd} 115.6n 0 
+ 125.5n 0 125.6n {vdd} 135.5n {vdd} 135.6n 0 145.5n 0 145.6n {vdd} 155.5n {vdd} 155.6n 0 
+ 165.5n 0 165.6n {vdd} 175.5n {vdd} 175.6n 0 185.5n 0 185.6n {vdd} 195.5n {vdd} 195.6n 0 
+ 205.5n 0 205.6n {vdd} 215.5n {vdd} 215.6n 0 225.5n 0 225.6n {vdd} 235.5n {vdd} 235.6n 0 
+ 245.5n 0 245.6n {vdd} 255.5n {vdd} 255.6n 0 265.5n 0 265.6n {vdd} 275.5n {vdd} 275.6n 0 
+ 285.5n 0 285.6n {vdd} 295.5n {vdd} 295.6n 0 305.5n 0 305.6n {vdd} 315.5n {vdd} 315.6n 0)
vc1 c1s 0 pwl(0 0 5.5n 0 5.6n {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n 0 
+ 30.5n 0 30.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd} 50.5n {vdd} 50.6n 0 
+ 55.5n 0 55.6n {vdd} 65.5n {vdd} 65.6n 0 70.5n 0 70.6n {vdd} 75.5n {vdd} 75.6n 0 
+ 85.5n 0 85.6n {vdd} 90.5n {vdd} 90.6n 0 95.5n 0 95.6n {vdd} 105.5n {vdd} 105.6n 0 
+ 110.5n 0 110.6n {vdd} 115.5n {vdd} 115.6n 0 125.5n 0 125.6n {vdd} 130.5n {vdd} 130.6n 0 
+ 135.5n 0 135.6n {vdd} 145.5n {vdd} 145.6n 0 150.5n 0 150.6n {vdd} 155.5n {vdd} 155.6n 0 
+ 165.5n 0 165.6n {vdd} 170.5n {vdd} 170.6n 0 175.5n 0 175.6n {vdd} 185.5n {vdd} 185.6n 0 
+ 190.5n 0 190.6n {vdd} 195.5n {vdd} 195.6n 0 205.5n 0 205.6n {vdd} 210.5n {vdd} 210.6n 0 
+ 215.5n 0 215.6n {vdd} 225.5n {vdd} 225.6n 0 230.5n 0 230.6n {vdd} 235.5n {vdd} 235.6n 0 
+ 245.5n 0 245.6n {vdd} 250.5n {vdd} 250.6n 0 255.5n 0 255.6n {vdd} 265.5n {vdd} 265.6n 0 
+ 270.5n 0 270.6n {vdd} 275.5n {vdd} 275.6n 0 285.5n 0 285.6n {vdd} 290.5n {vdd} 290.6n 0 
+ 295.5n 0 295.6n {vdd} 305.5n {vdd} 305.6n 0 310.5n 0 310.6n {vdd} 315.5n {vdd} 315.6n 0)
vc2 c2s 0 pwl(0 0 5.5n 0 5.6n {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 
+ 25.5n 0 25.6n {vdd} 30.5n {vdd} 30.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0 
+ 50.5n 0 50.6n {vdd} 55.5n {vdd} 55.6n 0 60.5n 0 60.6n {vdd} 65.5n {vdd} 65.6n 0 
+ 70.5n 0 70.6n {vdd} 75.5n {vdd} 75.6n 0 85.5n 0 85.6n {vdd} 90.5n {vdd} 90.6n 0 
+ 95.5n 0 95.6n {vdd} 100.5n {vdd} 100.6n 0 105.5n 0 105.6n {vdd} 110.5n {vdd} 110.6n 0 
+ 115.5n 0 115.6n {vdd} 125.5n {vdd} 125.6n 0 130.5n 0 130.6n {vdd} 135.5n {vdd} 135.6n 0 
+ 140.5n 0 140.6n {vdd} 145.5n {vdd} 145.6n 0 150.5n 0 150.6n {vdd} 155.5n {vdd} 155.6n 0 
+ 165.5n 0 165.6n {vdd} 170.5n {vdd} 170.6n 0 175.5n 0 175.6n {vdd} 180.5n {vdd} 180.6n 0 
+ 185.5n 0 185.6n {vdd} 190.5n {vdd} 190.6n 0 195.5n 0 195.6n {vdd} 205.5n {vdd} 205.6n 0 
+ 210.5n 0 210.6n {vdd} 215.5n {vdd} 215.6n 0 220.5n 0 220.6n {vdd} 225.5n {vdd} 225.6n 0 
+ 230.5n 0 230.6n {vdd} 235.5n {vdd} 235.6n 0 245.5n 0 245.6n {vdd} 250.5n {vdd} 250.6n 0 
+ 255.5n 0 255.6n {vdd} 260.5n {vdd} 260.6n 0 265.5n 0 265.6n {vdd} 270.5n {vdd} 270.6n 0 
+ 275.5n 0 275.6n {vdd} 285.5n {vdd} 285.6n 0 290.5n 0 290.6n {vdd} 295.5n {vdd} 295.6n 0 
+ 300.5n 0 300.6n {vdd} 305.5n {vdd} 305.6n 0 310.5n 0 310.6n {vdd} 315.5n {vdd} 315.6n 0)
vc3 c3s 0 pwl(0 0 5.5n 0 5.6n {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 
+ 25.5n 0 25.6n {vdd} 30.5n {vdd} 30.6n 0 35.5n 0 35.6n {vdd} 40.5n {vdd} 40.6n 0 
+ 45.5n 0 45.6n {vdd} 50.5n {vdd} 50.6n 0 55.5n 0 55.6n {vdd} 60.5n {vdd} 60.6n 0 
+ 65.5n 0 65.6n {vdd} 70.5n {vdd} 70.6n 0 75.5n 0 75.6n {vdd} 85.5n {vdd} 85.6n 0 
+ 90.5n 0 90.6n {vdd} 95.5n {vdd} 95.6n 0 100.5n 0 100.6n {vdd} 105.5n {vdd} 105.6n 0 
+ 110.5n 0 110.6n {vdd} 115.5n {vdd} 115.6n 0 120.5n 0 120.6n {vdd} 125.5n {vdd} 125.6n 0 
+ 130.5n 0 130.6n {vdd} 135.5n {vdd} 135.6n 0 140.5n 0 140.6n {vdd} 145.5n {vdd} 145.6n 0 
+ 150.5n 0 150.6n {vdd} 155.5n {vdd} 155.6n 0 165.5n 0 165.6n {vdd} 170.5n {vdd} 170.6n 0 
+ 175.5n 0 175.6n {vdd} 180.5n {vdd} 180.6n 0 185.5n 0 185.6n {vdd} 190.5n {vdd} 190.6n 0 
+ 195.5n 0 195.6n {vdd} 200.5n {vdd} 200.6n 0 205.5n 0 205.6n {vdd} 210.5n {vdd} 210.6n 0 
+ 215.5n 0 215.6n {vdd} 220.5n {vdd} 220.6n 0 225.5n 0 225.6n {vdd} 230.5n {vdd} 230.6n 0 
+ 235.5n 0 235.6n {vdd} 245.5n {vdd} 245.6n 0 250.5n 0 250.6n {vdd} 255.5n {vdd} 255.6n 0 
+ 260.5n 0 260.6n {vdd} 265.5n {vdd} 265.6n 0 270.5n 0 270.6n {vdd} 275.5n {vdd} 275.6n 0 
+ 280.5n 0 280.6n {vdd} 285.5n {vdd} 285.6n 0 290.5n 0 290.6n {vdd} 295.5n {vdd} 295.6n 0 
+ 300.5n 0 300.6n {vdd} 305.5n {vdd} 305.6n 0 310.5n 0 310.6n {vdd} 315.5n {vdd} 315.6n 0)
vc4 c4s 0 pwl(0 0 5.5n 0 5.6n {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 
+ 25.5n 0 25.6n {vdd} 30.5n {vdd} 30.6n 0 35.5n 0 35.6n {vdd} 40.5n {vdd} 40.6n 0 
+ 45.5n 0 45.6n {vdd} 50.5n {vdd} 50.6n 0 55.5n 0 55.6n {vdd} 60.5n {vdd} 60.6n 0 
+ 65.5n 0 65.6n {vdd} 70.5n {vdd} 70.6n 0 75.5n 0 75.6n {vdd} 80.5n {vdd} 80.6n 0 
+ 85.5n 0 85.6n {vdd} 90.5n {vdd} 90.6n 0 95.5n 0 95.6n {vdd} 100.5n {vdd} 100.6n 0 
+ 105.5n 0 105.6n {vdd} 110.5n {vdd} 110.6n 0 115.5n 0 115.6n {vdd} 120.5n {vdd} 120.6n 0 
+ 125.5n 0 125.6n {vdd} 130.5n {vdd} 130.6n 0 135.5n 0 135.6n {vdd} 140.5n {vdd} 140.6n 0 
+ 145.5n 0 145.6n {vdd} 150.5n {vdd} 150.6n 0 155.5n 0 155.6n {vdd} 165.5n {vdd} 165.6n 0 
+ 170.5n 0 170.6n {vdd} 175.5n {vdd} 175.6n 0 180.5n 0 180.6n {vdd} 185.5n {vdd} 185.6n 0 
+ 190.5n 0 190.6n {vdd} 195.5n {vdd} 195.6n 0 200.5n 0 200.6n {vdd} 205.5n {vdd} 205.6n 0 
+ 210.5n 0 210.6n {vdd} 215.5n {vdd} 215.6n 0 220.5n 0 220.6n {vdd} 225.5n {vdd} 225.6n 0 
+ 230.5n 0 230.6n {vdd} 235.5n {vdd} 235.6n 0 240.5n 0 240.6n {vdd} 245.5n {vdd} 245.6n 0 
+ 250.5n 0 250.6n {vdd} 255.5n {vdd} 255.6n 0 260.5n 0 260.6n {vdd} 265.5n {vdd} 265.6n 0 
+ 270.5n 0 270.6n {vdd} 275.5n {vdd} 275.6n 0 280.5n 0 280.6n {vdd} 285.5n {vdd} 285.6n 0 
+ 290.5n 0 290.6n {vdd} 295.5n {vdd} 295.6n 0 300.5n 0 300.6n {vdd} 305.5n {vdd} 305.6n 0 
+ 310.5n 0 310.6n {vdd} 315.5n {vdd} 315.6n 0)
vc5 c5s 0 pwl(0 0 5.5n 0 5.6n {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 
+ 25.5n 0 25.6n {vdd} 30.5n {vdd} 30.6n 0 35.5n 0 35.6n {vdd} 40.5n {vdd} 40.6n 0 
+ 45.5n 0 45.6n {vdd} 50.5n {vdd} 50.6n 0 55.5n 0 55.6n {vdd} 60.5n {vdd} 60.6n 0 
+ 65.5n 0 65.6n {vdd} 70.5n {vdd} 70.6n 0 75.5n 0 75.6n {vdd} 80.5n {vdd} 80.6n 0 
+ 85.5n 0 85.6n {vdd} 90.5n {vdd} 90.6n 0 95.5n 0 95.6n {vdd} 100.5n {vdd} 100.6n 0 
+ 105.5n 0 105.6n {vdd} 110.5n {vdd} 110.6n 0 115.5n 0 115.6n {vdd} 120.5n {vdd} 120.6n 0 
+ 125.5n 0 125.6n {vdd} 130.5n {vdd} 130.6n 0 135.5n 0 135.6n {vdd} 140.5n {vdd} 140.6n 0 
+ 145.5n 0 145.6n {vdd} 150.5n {vdd} 150.6n 0 155.5n 0 155.6n {vdd} 160.5n {vdd} 160.6n 0 
+ 165.5n 0 165.6n {vdd} 170.5n {vdd} 170.6n 0 175.5n 0 175.6n {vdd} 180.5n {vdd} 180.6n 0 
+ 185.5n 0 185.6n {vdd} 190.5n {vdd} 190.6n 0 195.5n 0 195.6n {vdd} 200.5n {vdd} 200.6n 0 
+ 205.5n 0 205.6n {vdd} 210.5n {vdd} 210.6n 0 215.5n 0 215.6n {vdd} 220.5n {vdd} 220.6n 0 
+ 225.5n 0 225.6n {vdd} 230.5n {vdd} 230.6n 0 235.5n 0 235.6n {vdd} 240.5n {vdd} 240.6n 0 
+ 245.5n 0 245.6n {vdd} 250.5n {vdd} 250.6n 0 255.5n 0 255.6n {vdd} 260.5n {vdd} 260.6n 0 
+ 265.5n 0 265.6n {vdd} 270.5n {vdd} 270.6n 0 275.5n 0 275.6n {vdd} 280.5n {vdd} 280.6n 0 
+ 285.5n 0 285.6n {vdd} 290.5n {vdd} 290.6n 0 295.5n 0 295.6n {vdd} 300.5n {vdd} 300.6n 0 
+ 305.5n 0 305.6n {vdd} 310.5n {vdd} 310.6n 0 315.5n 0 315.6n {vdd})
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
tran 5n 320n
* sample every 5 ns: t = 0 is the operating point (code 0), t = n*5 ns the end of
* the n-th hold (before the next edge); the post script drops the t = 0 row
linearize
set wr_singlescale
set wr_vecnames
wrdata decode_truth.txt v(vdd) v(vob) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(bon1) v(bon2) v(bon3) v(bon4) v(bon5) v(bon6) v(bon7) v(boff1) v(boff2) v(boff3) v(boff4) v(boff5) v(boff6) v(boff7) v(lon0) v(lon1) v(lon2) v(loff0) v(loff1) v(loff2) v(son10) v(son11) v(son12) v(son20) v(son21) v(son22) v(son30) v(son31) v(son32) v(son40) v(son41) v(son42) v(son50) v(son51) v(son52) v(son60) v(son61) v(son62) v(son70) v(son71) v(son72) v(soff10) v(soff11) v(soff12) v(soff20) v(soff21) v(soff22) v(soff30) v(soff31) v(soff32) v(soff40) v(soff41) v(soff42) v(soff50) v(soff51) v(soff52) v(soff60) v(soff61) v(soff62) v(soff70) v(soff71) v(soff72) v(von1) v(von2) v(von3) v(von4) v(von5) v(von6) v(von7) v(voff1) v(voff2) v(voff3) v(voff4) v(voff5) v(voff6) v(voff7)
.endc
.end
