* nyatank decode: 6-bit code -> every control of the capacitor and varactor
* banks, in both polarities (design review R3). Kit standard cells at
* transistor level (sg13g2_stdcell.spice), instantiated by their subckt names;
* no ideal element. Equations (architecture section 2; nyatank/codemap.py):
*   B = CODE<5:3> = b2 b1 b0,  x = CODE<2:0>
*   T_k = (B >= k);  BON_k = NOT T_k, BOFF_k = T_k      (band unit k in when T_k = 0)
*   LON_j = NOT x_j, LOFF_j = x_j                       (base LSB unit j)
*   SON_kj = NOR(T_k, x_j), SOFF_kj = NOT SON_kj        (gain-interval slice k,j)
*   VON_k = BON_k, VOFF_k = BOFF_k                      (varactor unit k; own drivers)
* Sizing: the controls are static while the VCO runs; outputs must settle
* well under 5 ns after a code step. A cell's _2 and _4 sizes have the same
* two PSP devices a stage as its _1 (more fingers, ng=2 or 4, in the kit's
* cell netlists), so they cost no simulation time: the larger loads get them.
* Loads (estimates of the switch gates, about 1 fF per um of switch width in
* spice/sizes.spice): BON 150 fF (unit 1) to 20 fF (unit 7); SON 5 to 40 fF;
* LON 5 to 30 fF; VON/VOFF 10 to 30 fF; BOFF/LOFF/SOFF two bias resistors
* plus about 5 fF.
* Supplies: VDD for the logic and every switch gate; VOB (the off-bias rail
* from the bias block, about 0.7 VDD) for the BOFF/LOFF/SOFF drivers alone, so
* an off element's switch node is held at VOB, not at VDD (design review L3).
* Settling: the decode-truth bench holds each code 10 ns and reads all 76
* outputs at its end, within 10 % of their rail, at every corner (row
* decode_truth, 0 errors, CI run of bcd98d8); no bench times the settling
* itself (doc/failures.md item 4).
* Devices: 242 PSP transistors (thermometer 34 + band drivers 70 + LSB 12 +
* slices 126, counted from the kit's cell netlists).
.subckt decode CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD VSS VOB BON1 BON2 BON3 BON4 BON5 BON6 BON7 BOFF1 BOFF2 BOFF3 BOFF4 BOFF5 BOFF6 BOFF7 LON0 LON1 LON2 LOFF0 LOFF1 LOFF2 SON10 SON11 SON12 SON20 SON21 SON22 SON30 SON31 SON32 SON40 SON41 SON42 SON50 SON51 SON52 SON60 SON61 SON62 SON70 SON71 SON72 SOFF10 SOFF11 SOFF12 SOFF20 SOFF21 SOFF22 SOFF30 SOFF31 SOFF32 SOFF40 SOFF41 SOFF42 SOFF50 SOFF51 SOFF52 SOFF60 SOFF61 SOFF62 SOFF70 SOFF71 SOFF72 VON1 VON2 VON3 VON4 VON5 VON6 VON7 VOFF1 VOFF2 VOFF3 VOFF4 VOFF5 VOFF6 VOFF7

* --- thermometer: one _1 gate a band gives nb_k = NOT T_k on an inner node
* that carries only inverter inputs, so it switches fast (M2: o21ai and nand3
* exist only in _1); the switch gates hang on inverters sized for them
* (doc/failures.md item 4).
xt1 nb1 CODE3 CODE4 CODE5 VDD VSS sg13g2_nor3_1      $ T1 = b2|b1|b0
xt2 nb2 CODE4 CODE5 VDD VSS sg13g2_nor2_1            $ T2 = b2|b1
xt3 nb3 CODE4 CODE3 CODE5 VDD VSS sg13g2_a21oi_1     $ T3 = b2|(b1&b0)
xt4 nb4 CODE5 VDD VSS sg13g2_inv_1                   $ T4 = b2
xt5 nb5 CODE4 CODE3 CODE5 VDD VSS sg13g2_o21ai_1     $ T5 = b2&(b1|b0)
xt6 nb6 CODE4 CODE5 VDD VSS sg13g2_nand2_1           $ T6 = b2&b1
xt7 nb7 CODE3 CODE4 CODE5 VDD VSS sg13g2_nand3_1     $ T7 = b2&b1&b0

* --- T_k (logic, VDD): drives three slice NOR inputs and the BON_k and VON_k
* inverters (about 25 fF): _2
xf1 t1 nb1 VDD VSS sg13g2_inv_2
xf2 t2 nb2 VDD VSS sg13g2_inv_2
xf3 t3 nb3 VDD VSS sg13g2_inv_2
xf4 t4 nb4 VDD VSS sg13g2_inv_2
xf5 t5 nb5 VDD VSS sg13g2_inv_2
xf6 t6 nb6 VDD VSS sg13g2_inv_2
xf7 t7 nb7 VDD VSS sg13g2_inv_2

* --- BOFF_k = T_k at the off-bias level VOB (design review L3): it drives
* only band unit k's two bias resistors (capbank.spice: rhigh, w = 0.5 um,
* length ruK of spice/sizes.spice) into the switch nodes, so an off switch's
* node sits at VOB (about 0.69 VDD) and the tank's swing on it stays under
* 1.65 V against the switch's grounded gate (device_stress row: 1.34 V worst,
* fast, CI run of bcd98d8). The inverter's supply pin is VOB (its PMOS well
* too); its input swings to VDD, which turns that PMOS fully off. _4 for
* units 1 to 3, _2 for the rest: when a unit turns off, its nodes (up to
* 0.8 pF each with their MIMs) climb to VOB against the tank's swing, and its
* driver's PMOS works at V_SG = VOB (doc/failures.md item 22); the band
* walk's slowest switch node settles with tau 7.9 ns (CI run of bcd98d8).
xb1 BOFF1 nb1 VOB VSS sg13g2_inv_4
xb2 BOFF2 nb2 VOB VSS sg13g2_inv_4
xb3 BOFF3 nb3 VOB VSS sg13g2_inv_4
xb4 BOFF4 nb4 VOB VSS sg13g2_inv_2
xb5 BOFF5 nb5 VOB VSS sg13g2_inv_2
xb6 BOFF6 nb6 VOB VSS sg13g2_inv_2
xb7 BOFF7 nb7 VOB VSS sg13g2_inv_2

* --- BON_k = NOT T_k: the band switch gates (estimated loads beside each).
xn1 BON1 t1 VDD VSS sg13g2_inv_4                  $ 150 fF
xn2 BON2 t2 VDD VSS sg13g2_inv_4                  $ about 130 fF
xn3 BON3 t3 VDD VSS sg13g2_inv_4                  $ about 110 fF
xn4 BON4 t4 VDD VSS sg13g2_inv_2                  $ about 85 fF
xn5 BON5 t5 VDD VSS sg13g2_inv_2                  $ about 65 fF
xn6 BON6 t6 VDD VSS sg13g2_inv_2                  $ about 45 fF
xn7 BON7 t7 VDD VSS sg13g2_inv_1                  $ 20 fF

* --- varactor controls: separate outputs for the transmission gates
* (10..30 fF each). VOFF_k = NOT nb_k and VON_k = NOT T_k.
xvf1 VOFF1 nb1 VDD VSS sg13g2_inv_1
xvf2 VOFF2 nb2 VDD VSS sg13g2_inv_1
xvf3 VOFF3 nb3 VDD VSS sg13g2_inv_1
xvf4 VOFF4 nb4 VDD VSS sg13g2_inv_1
xvf5 VOFF5 nb5 VDD VSS sg13g2_inv_1
xvf6 VOFF6 nb6 VDD VSS sg13g2_inv_1
xvf7 VOFF7 nb7 VDD VSS sg13g2_inv_1
xvn1 VON1 t1 VDD VSS sg13g2_inv_1
xvn2 VON2 t2 VDD VSS sg13g2_inv_1
xvn3 VON3 t3 VDD VSS sg13g2_inv_1
xvn4 VON4 t4 VDD VSS sg13g2_inv_1
xvn5 VON5 t5 VDD VSS sg13g2_inv_1
xvn6 VON6 t6 VDD VSS sg13g2_inv_1
xvn7 VON7 t7 VDD VSS sg13g2_inv_1

* --- base LSB units: LON_j drives up to 30 fF plus LOFF_j's inverter
xl0 LON0 CODE0 VDD VSS sg13g2_inv_1
xl1 LON1 CODE1 VDD VSS sg13g2_inv_1
xl2 LON2 CODE2 VDD VSS sg13g2_inv_1
xlf0 LOFF0 LON0 VOB VSS sg13g2_inv_1
xlf1 LOFF1 LON1 VOB VSS sg13g2_inv_1
xlf2 LOFF2 LON2 VOB VSS sg13g2_inv_1

* --- gain-interval slices: SON_kj = NOR(x_j, T_k) with T_k (node t_k) on input
* B (the PMOS next to the output: T_k arrives one stage after the code pins);
* SOFF_kj = NOT SON_kj. SON loads 5..40 fF: nor2_1, nor2_2 for j = 2.
* band unit 1: slices SON10..SON12 gated by t1 (= T1)
xs10  SON10  CODE0 t1 VDD VSS sg13g2_nor2_1
xs11  SON11  CODE1 t1 VDD VSS sg13g2_nor2_1
xs12  SON12  CODE2 t1 VDD VSS sg13g2_nor2_2  $ j = 2 is the largest slice switch (about 40 fF)
xso10 SOFF10 SON10 VOB VSS sg13g2_inv_1
xso11 SOFF11 SON11 VOB VSS sg13g2_inv_1
xso12 SOFF12 SON12 VOB VSS sg13g2_inv_1
* band unit 2: slices SON20..SON22 gated by t2 (= T2)
xs20  SON20  CODE0 t2 VDD VSS sg13g2_nor2_1
xs21  SON21  CODE1 t2 VDD VSS sg13g2_nor2_1
xs22  SON22  CODE2 t2 VDD VSS sg13g2_nor2_2  $ j = 2 is the largest slice switch (about 40 fF)
xso20 SOFF20 SON20 VOB VSS sg13g2_inv_1
xso21 SOFF21 SON21 VOB VSS sg13g2_inv_1
xso22 SOFF22 SON22 VOB VSS sg13g2_inv_1
* band unit 3: slices SON30..SON32 gated by t3 (= T3)
xs30  SON30  CODE0 t3 VDD VSS sg13g2_nor2_1
xs31  SON31  CODE1 t3 VDD VSS sg13g2_nor2_1
xs32  SON32  CODE2 t3 VDD VSS sg13g2_nor2_2  $ j = 2 is the largest slice switch (about 40 fF)
xso30 SOFF30 SON30 VOB VSS sg13g2_inv_1
xso31 SOFF31 SON31 VOB VSS sg13g2_inv_1
xso32 SOFF32 SON32 VOB VSS sg13g2_inv_1
* band unit 4: slices SON40..SON42 gated by t4 (= T4)
xs40  SON40  CODE0 t4 VDD VSS sg13g2_nor2_1
xs41  SON41  CODE1 t4 VDD VSS sg13g2_nor2_1
xs42  SON42  CODE2 t4 VDD VSS sg13g2_nor2_2  $ j = 2 is the largest slice switch (about 40 fF)
xso40 SOFF40 SON40 VOB VSS sg13g2_inv_1
xso41 SOFF41 SON41 VOB VSS sg13g2_inv_1
xso42 SOFF42 SON42 VOB VSS sg13g2_inv_1
* band unit 5: slices SON50..SON52 gated by t5 (= T5)
xs50  SON50  CODE0 t5 VDD VSS sg13g2_nor2_1
xs51  SON51  CODE1 t5 VDD VSS sg13g2_nor2_1
xs52  SON52  CODE2 t5 VDD VSS sg13g2_nor2_2  $ j = 2 is the largest slice switch (about 40 fF)
xso50 SOFF50 SON50 VOB VSS sg13g2_inv_1
xso51 SOFF51 SON51 VOB VSS sg13g2_inv_1
xso52 SOFF52 SON52 VOB VSS sg13g2_inv_1
* band unit 6: slices SON60..SON62 gated by t6 (= T6)
xs60  SON60  CODE0 t6 VDD VSS sg13g2_nor2_1
xs61  SON61  CODE1 t6 VDD VSS sg13g2_nor2_1
xs62  SON62  CODE2 t6 VDD VSS sg13g2_nor2_2  $ j = 2 is the largest slice switch (about 40 fF)
xso60 SOFF60 SON60 VOB VSS sg13g2_inv_1
xso61 SOFF61 SON61 VOB VSS sg13g2_inv_1
xso62 SOFF62 SON62 VOB VSS sg13g2_inv_1
* band unit 7: slices SON70..SON72 gated by t7 (= T7)
xs70  SON70  CODE0 t7 VDD VSS sg13g2_nor2_1
xs71  SON71  CODE1 t7 VDD VSS sg13g2_nor2_1
xs72  SON72  CODE2 t7 VDD VSS sg13g2_nor2_2  $ j = 2 is the largest slice switch (about 40 fF)
xso70 SOFF70 SON70 VOB VSS sg13g2_inv_1
xso71 SOFF71 SON71 VOB VSS sg13g2_inv_1
xso72 SOFF72 SON72 VOB VSS sg13g2_inv_1
.ends decode
