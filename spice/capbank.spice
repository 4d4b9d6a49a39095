* capbank: the band-select bank with its gain-interval slices (architecture 1, 2).
* Each element is differential: TP - MIM - sg13_lv NMOS switch - MIM - TN, the
* MIM's top plate (PLUS, first) on the tank, its bottom plate on the switch
* node. The switch conducts (element in) when xON is high. Each switch node is
* held by an rhigh to the element's xOFF control: VSS when the element is in
* (V_GS = VDD), the off-bias rail VOB (about 0.69 VDD, from the decode) when it
* is out, so that the off junctions stay reverse-biased over the swing and the
* off switch stays within 1.65 V (design reviews R3, L3).
* Sizes are spice/sizes.spice's (nyatank/sizing.py): MIM side c; switch width w
* in an odd number of fingers n of at most 5 um (each switch node gets one outer
* S/D stripe); rhigh length r for R = 3 ns / node C, at most 60 kOhm.
* Off/on of the whole drawn bank (capbank_cv, extracted, tree of 2d0ce4b): 0.194,
* 0.182, 0.209, 0.181 at tt, slow, fast, slow_cold. The smallest slice (7,0) alone:
* 0.431 at tt, schematic (unit_cv, CI run of bcd98d8), over R7's 0.20 (pending).
* Band unit k is in at bands below k; slice (k,j), weight 2^j s_k, is in when
* unit k is in and CODE<j> = 0 (the reuse); base LSB unit j (weight 2^j w_7) is
* in when CODE<j> = 0. The wiring is the extraction's (layout/capbank.py): this
* schematic carries no wire load.
.subckt capbank TP TN VDD VSS BON1 BON2 BON3 BON4 BON5 BON6
+ BON7 BOFF1 BOFF2 BOFF3 BOFF4 BOFF5 BOFF6 BOFF7 LON0 LON1
+ LON2 LOFF0 LOFF1 LOFF2 SON10 SON11 SON12 SON20 SON21 SON22
+ SON30 SON31 SON32 SON40 SON41 SON42 SON50 SON51 SON52 SON60
+ SON61 SON62 SON70 SON71 SON72 SOFF10 SOFF11 SOFF12 SOFF20 SOFF21
+ SOFF22 SOFF30 SOFF31 SOFF32 SOFF40 SOFF41 SOFF42 SOFF50 SOFF51 SOFF52
+ SOFF60 SOFF61 SOFF62 SOFF70 SOFF71 SOFF72

* fixed capacitance: two anti-parallel MIMs (top plates on opposite sides, for symmetry)
XCF1 TP TN cap_cmim w={cfix*1u} l={cfix*1u}
XCF2 TN TP cap_cmim w={cfix*1u} l={cfix*1u}

* band unit 1: in at bands below 1
XCu1p TP u1_a cap_cmim w={cu1*1u} l={cu1*1u}
XCu1n TN u1_b cap_cmim w={cu1*1u} l={cu1*1u}
XMu1 u1_a BON1 u1_b VSS sg13_lv_nmos w={wu1*1u} l=0.13u ng={nu1}
XRu1a u1_a BOFF1 VSS rhigh w=0.5u l={ru1*1u}
XRu1b u1_b BOFF1 VSS rhigh w=0.5u l={ru1*1u}

* slice (1,0) of band unit 1, weight 1 s_1
XCs10p TP s10_a cap_cmim w={cs10*1u} l={cs10*1u}
XCs10n TN s10_b cap_cmim w={cs10*1u} l={cs10*1u}
XMs10 s10_a SON10 s10_b VSS sg13_lv_nmos w={ws10*1u} l=0.13u ng={ns10}
XRs10a s10_a SOFF10 VSS rhigh w=0.5u l={rs10*1u}
XRs10b s10_b SOFF10 VSS rhigh w=0.5u l={rs10*1u}

* slice (1,1) of band unit 1, weight 2 s_1
XCs11p TP s11_a cap_cmim w={cs11*1u} l={cs11*1u}
XCs11n TN s11_b cap_cmim w={cs11*1u} l={cs11*1u}
XMs11 s11_a SON11 s11_b VSS sg13_lv_nmos w={ws11*1u} l=0.13u ng={ns11}
XRs11a s11_a SOFF11 VSS rhigh w=0.5u l={rs11*1u}
XRs11b s11_b SOFF11 VSS rhigh w=0.5u l={rs11*1u}

* slice (1,2) of band unit 1, weight 4 s_1
XCs12p TP s12_a cap_cmim w={cs12*1u} l={cs12*1u}
XCs12n TN s12_b cap_cmim w={cs12*1u} l={cs12*1u}
XMs12 s12_a SON12 s12_b VSS sg13_lv_nmos w={ws12*1u} l=0.13u ng={ns12}
XRs12a s12_a SOFF12 VSS rhigh w=0.5u l={rs12*1u}
XRs12b s12_b SOFF12 VSS rhigh w=0.5u l={rs12*1u}

* band unit 2: in at bands below 2
XCu2p TP u2_a cap_cmim w={cu2*1u} l={cu2*1u}
XCu2n TN u2_b cap_cmim w={cu2*1u} l={cu2*1u}
XMu2 u2_a BON2 u2_b VSS sg13_lv_nmos w={wu2*1u} l=0.13u ng={nu2}
XRu2a u2_a BOFF2 VSS rhigh w=0.5u l={ru2*1u}
XRu2b u2_b BOFF2 VSS rhigh w=0.5u l={ru2*1u}

* slice (2,0) of band unit 2, weight 1 s_2
XCs20p TP s20_a cap_cmim w={cs20*1u} l={cs20*1u}
XCs20n TN s20_b cap_cmim w={cs20*1u} l={cs20*1u}
XMs20 s20_a SON20 s20_b VSS sg13_lv_nmos w={ws20*1u} l=0.13u ng={ns20}
XRs20a s20_a SOFF20 VSS rhigh w=0.5u l={rs20*1u}
XRs20b s20_b SOFF20 VSS rhigh w=0.5u l={rs20*1u}

* slice (2,1) of band unit 2, weight 2 s_2
XCs21p TP s21_a cap_cmim w={cs21*1u} l={cs21*1u}
XCs21n TN s21_b cap_cmim w={cs21*1u} l={cs21*1u}
XMs21 s21_a SON21 s21_b VSS sg13_lv_nmos w={ws21*1u} l=0.13u ng={ns21}
XRs21a s21_a SOFF21 VSS rhigh w=0.5u l={rs21*1u}
XRs21b s21_b SOFF21 VSS rhigh w=0.5u l={rs21*1u}

* slice (2,2) of band unit 2, weight 4 s_2
XCs22p TP s22_a cap_cmim w={cs22*1u} l={cs22*1u}
XCs22n TN s22_b cap_cmim w={cs22*1u} l={cs22*1u}
XMs22 s22_a SON22 s22_b VSS sg13_lv_nmos w={ws22*1u} l=0.13u ng={ns22}
XRs22a s22_a SOFF22 VSS rhigh w=0.5u l={rs22*1u}
XRs22b s22_b SOFF22 VSS rhigh w=0.5u l={rs22*1u}

* band unit 3: in at bands below 3
XCu3p TP u3_a cap_cmim w={cu3*1u} l={cu3*1u}
XCu3n TN u3_b cap_cmim w={cu3*1u} l={cu3*1u}
XMu3 u3_a BON3 u3_b VSS sg13_lv_nmos w={wu3*1u} l=0.13u ng={nu3}
XRu3a u3_a BOFF3 VSS rhigh w=0.5u l={ru3*1u}
XRu3b u3_b BOFF3 VSS rhigh w=0.5u l={ru3*1u}

* slice (3,0) of band unit 3, weight 1 s_3
XCs30p TP s30_a cap_cmim w={cs30*1u} l={cs30*1u}
XCs30n TN s30_b cap_cmim w={cs30*1u} l={cs30*1u}
XMs30 s30_a SON30 s30_b VSS sg13_lv_nmos w={ws30*1u} l=0.13u ng={ns30}
XRs30a s30_a SOFF30 VSS rhigh w=0.5u l={rs30*1u}
XRs30b s30_b SOFF30 VSS rhigh w=0.5u l={rs30*1u}

* slice (3,1) of band unit 3, weight 2 s_3
XCs31p TP s31_a cap_cmim w={cs31*1u} l={cs31*1u}
XCs31n TN s31_b cap_cmim w={cs31*1u} l={cs31*1u}
XMs31 s31_a SON31 s31_b VSS sg13_lv_nmos w={ws31*1u} l=0.13u ng={ns31}
XRs31a s31_a SOFF31 VSS rhigh w=0.5u l={rs31*1u}
XRs31b s31_b SOFF31 VSS rhigh w=0.5u l={rs31*1u}

* slice (3,2) of band unit 3, weight 4 s_3
XCs32p TP s32_a cap_cmim w={cs32*1u} l={cs32*1u}
XCs32n TN s32_b cap_cmim w={cs32*1u} l={cs32*1u}
XMs32 s32_a SON32 s32_b VSS sg13_lv_nmos w={ws32*1u} l=0.13u ng={ns32}
XRs32a s32_a SOFF32 VSS rhigh w=0.5u l={rs32*1u}
XRs32b s32_b SOFF32 VSS rhigh w=0.5u l={rs32*1u}

* band unit 4: in at bands below 4
XCu4p TP u4_a cap_cmim w={cu4*1u} l={cu4*1u}
XCu4n TN u4_b cap_cmim w={cu4*1u} l={cu4*1u}
XMu4 u4_a BON4 u4_b VSS sg13_lv_nmos w={wu4*1u} l=0.13u ng={nu4}
XRu4a u4_a BOFF4 VSS rhigh w=0.5u l={ru4*1u}
XRu4b u4_b BOFF4 VSS rhigh w=0.5u l={ru4*1u}

* slice (4,0) of band unit 4, weight 1 s_4
XCs40p TP s40_a cap_cmim w={cs40*1u} l={cs40*1u}
XCs40n TN s40_b cap_cmim w={cs40*1u} l={cs40*1u}
XMs40 s40_a SON40 s40_b VSS sg13_lv_nmos w={ws40*1u} l=0.13u ng={ns40}
XRs40a s40_a SOFF40 VSS rhigh w=0.5u l={rs40*1u}
XRs40b s40_b SOFF40 VSS rhigh w=0.5u l={rs40*1u}

* slice (4,1) of band unit 4, weight 2 s_4
XCs41p TP s41_a cap_cmim w={cs41*1u} l={cs41*1u}
XCs41n TN s41_b cap_cmim w={cs41*1u} l={cs41*1u}
XMs41 s41_a SON41 s41_b VSS sg13_lv_nmos w={ws41*1u} l=0.13u ng={ns41}
XRs41a s41_a SOFF41 VSS rhigh w=0.5u l={rs41*1u}
XRs41b s41_b SOFF41 VSS rhigh w=0.5u l={rs41*1u}

* slice (4,2) of band unit 4, weight 4 s_4
XCs42p TP s42_a cap_cmim w={cs42*1u} l={cs42*1u}
XCs42n TN s42_b cap_cmim w={cs42*1u} l={cs42*1u}
XMs42 s42_a SON42 s42_b VSS sg13_lv_nmos w={ws42*1u} l=0.13u ng={ns42}
XRs42a s42_a SOFF42 VSS rhigh w=0.5u l={rs42*1u}
XRs42b s42_b SOFF42 VSS rhigh w=0.5u l={rs42*1u}

* band unit 5: in at bands below 5
XCu5p TP u5_a cap_cmim w={cu5*1u} l={cu5*1u}
XCu5n TN u5_b cap_cmim w={cu5*1u} l={cu5*1u}
XMu5 u5_a BON5 u5_b VSS sg13_lv_nmos w={wu5*1u} l=0.13u ng={nu5}
XRu5a u5_a BOFF5 VSS rhigh w=0.5u l={ru5*1u}
XRu5b u5_b BOFF5 VSS rhigh w=0.5u l={ru5*1u}

* slice (5,0) of band unit 5, weight 1 s_5
XCs50p TP s50_a cap_cmim w={cs50*1u} l={cs50*1u}
XCs50n TN s50_b cap_cmim w={cs50*1u} l={cs50*1u}
XMs50 s50_a SON50 s50_b VSS sg13_lv_nmos w={ws50*1u} l=0.13u ng={ns50}
XRs50a s50_a SOFF50 VSS rhigh w=0.5u l={rs50*1u}
XRs50b s50_b SOFF50 VSS rhigh w=0.5u l={rs50*1u}

* slice (5,1) of band unit 5, weight 2 s_5
XCs51p TP s51_a cap_cmim w={cs51*1u} l={cs51*1u}
XCs51n TN s51_b cap_cmim w={cs51*1u} l={cs51*1u}
XMs51 s51_a SON51 s51_b VSS sg13_lv_nmos w={ws51*1u} l=0.13u ng={ns51}
XRs51a s51_a SOFF51 VSS rhigh w=0.5u l={rs51*1u}
XRs51b s51_b SOFF51 VSS rhigh w=0.5u l={rs51*1u}

* slice (5,2) of band unit 5, weight 4 s_5
XCs52p TP s52_a cap_cmim w={cs52*1u} l={cs52*1u}
XCs52n TN s52_b cap_cmim w={cs52*1u} l={cs52*1u}
XMs52 s52_a SON52 s52_b VSS sg13_lv_nmos w={ws52*1u} l=0.13u ng={ns52}
XRs52a s52_a SOFF52 VSS rhigh w=0.5u l={rs52*1u}
XRs52b s52_b SOFF52 VSS rhigh w=0.5u l={rs52*1u}

* band unit 6: in at bands below 6
XCu6p TP u6_a cap_cmim w={cu6*1u} l={cu6*1u}
XCu6n TN u6_b cap_cmim w={cu6*1u} l={cu6*1u}
XMu6 u6_a BON6 u6_b VSS sg13_lv_nmos w={wu6*1u} l=0.13u ng={nu6}
XRu6a u6_a BOFF6 VSS rhigh w=0.5u l={ru6*1u}
XRu6b u6_b BOFF6 VSS rhigh w=0.5u l={ru6*1u}

* slice (6,0) of band unit 6, weight 1 s_6
XCs60p TP s60_a cap_cmim w={cs60*1u} l={cs60*1u}
XCs60n TN s60_b cap_cmim w={cs60*1u} l={cs60*1u}
XMs60 s60_a SON60 s60_b VSS sg13_lv_nmos w={ws60*1u} l=0.13u ng={ns60}
XRs60a s60_a SOFF60 VSS rhigh w=0.5u l={rs60*1u}
XRs60b s60_b SOFF60 VSS rhigh w=0.5u l={rs60*1u}

* slice (6,1) of band unit 6, weight 2 s_6
XCs61p TP s61_a cap_cmim w={cs61*1u} l={cs61*1u}
XCs61n TN s61_b cap_cmim w={cs61*1u} l={cs61*1u}
XMs61 s61_a SON61 s61_b VSS sg13_lv_nmos w={ws61*1u} l=0.13u ng={ns61}
XRs61a s61_a SOFF61 VSS rhigh w=0.5u l={rs61*1u}
XRs61b s61_b SOFF61 VSS rhigh w=0.5u l={rs61*1u}

* slice (6,2) of band unit 6, weight 4 s_6
XCs62p TP s62_a cap_cmim w={cs62*1u} l={cs62*1u}
XCs62n TN s62_b cap_cmim w={cs62*1u} l={cs62*1u}
XMs62 s62_a SON62 s62_b VSS sg13_lv_nmos w={ws62*1u} l=0.13u ng={ns62}
XRs62a s62_a SOFF62 VSS rhigh w=0.5u l={rs62*1u}
XRs62b s62_b SOFF62 VSS rhigh w=0.5u l={rs62*1u}

* band unit 7: in at bands below 7
XCu7p TP u7_a cap_cmim w={cu7*1u} l={cu7*1u}
XCu7n TN u7_b cap_cmim w={cu7*1u} l={cu7*1u}
XMu7 u7_a BON7 u7_b VSS sg13_lv_nmos w={wu7*1u} l=0.13u ng={nu7}
XRu7a u7_a BOFF7 VSS rhigh w=0.5u l={ru7*1u}
XRu7b u7_b BOFF7 VSS rhigh w=0.5u l={ru7*1u}

* slice (7,0) of band unit 7, weight 1 s_7
XCs70p TP s70_a cap_cmim w={cs70*1u} l={cs70*1u}
XCs70n TN s70_b cap_cmim w={cs70*1u} l={cs70*1u}
XMs70 s70_a SON70 s70_b VSS sg13_lv_nmos w={ws70*1u} l=0.13u ng={ns70}
XRs70a s70_a SOFF70 VSS rhigh w=0.5u l={rs70*1u}
XRs70b s70_b SOFF70 VSS rhigh w=0.5u l={rs70*1u}

* slice (7,1) of band unit 7, weight 2 s_7
XCs71p TP s71_a cap_cmim w={cs71*1u} l={cs71*1u}
XCs71n TN s71_b cap_cmim w={cs71*1u} l={cs71*1u}
XMs71 s71_a SON71 s71_b VSS sg13_lv_nmos w={ws71*1u} l=0.13u ng={ns71}
XRs71a s71_a SOFF71 VSS rhigh w=0.5u l={rs71*1u}
XRs71b s71_b SOFF71 VSS rhigh w=0.5u l={rs71*1u}

* slice (7,2) of band unit 7, weight 4 s_7
XCs72p TP s72_a cap_cmim w={cs72*1u} l={cs72*1u}
XCs72n TN s72_b cap_cmim w={cs72*1u} l={cs72*1u}
XMs72 s72_a SON72 s72_b VSS sg13_lv_nmos w={ws72*1u} l=0.13u ng={ns72}
XRs72a s72_a SOFF72 VSS rhigh w=0.5u l={rs72*1u}
XRs72b s72_b SOFF72 VSS rhigh w=0.5u l={rs72*1u}

* base LSB unit 0, weight 1 w_7
XCl0p TP l0_a cap_cmim w={cl0*1u} l={cl0*1u}
XCl0n TN l0_b cap_cmim w={cl0*1u} l={cl0*1u}
XMl0 l0_a LON0 l0_b VSS sg13_lv_nmos w={wl0*1u} l=0.13u ng={nl0}
XRl0a l0_a LOFF0 VSS rhigh w=0.5u l={rl0*1u}
XRl0b l0_b LOFF0 VSS rhigh w=0.5u l={rl0*1u}

* base LSB unit 1, weight 2 w_7
XCl1p TP l1_a cap_cmim w={cl1*1u} l={cl1*1u}
XCl1n TN l1_b cap_cmim w={cl1*1u} l={cl1*1u}
XMl1 l1_a LON1 l1_b VSS sg13_lv_nmos w={wl1*1u} l=0.13u ng={nl1}
XRl1a l1_a LOFF1 VSS rhigh w=0.5u l={rl1*1u}
XRl1b l1_b LOFF1 VSS rhigh w=0.5u l={rl1*1u}

* base LSB unit 2, weight 4 w_7
XCl2p TP l2_a cap_cmim w={cl2*1u} l={cl2*1u}
XCl2n TN l2_b cap_cmim w={cl2*1u} l={cl2*1u}
XMl2 l2_a LON2 l2_b VSS sg13_lv_nmos w={wl2*1u} l=0.13u ng={nl2}
XRl2a l2_a LOFF2 VSS rhigh w=0.5u l={rl2*1u}
XRl2b l2_b LOFF2 VSS rhigh w=0.5u l={rl2*1u}

.ends capbank
