* held_check: the held decode against the transistor decode (design review L6,
* P4). At codes 0, 27 and 63 (27 is a mixed code: a slice-index error in the
* held table moves it by about a step) the whole IP runs twice in the same
* transient, side by side: once as nyatank (the transistor decode) and once
* as nyatank_ana with the decode's outputs held at the code map's levels
* (decode_held.spice, as in ip_held.spice). The two copies share only the
* ideal supply and ground; each has its own bias current, VTUNE source,
* enable driver, code pins and loads (a shared VTUNE or EN node would couple
* two oscillators 0.05 % apart enough to pull them together). Both share the
* solver's time steps, so the comparison does not see the step scatter of
* two separate runs (design review P5). Each starts from a kick at 0.6 V and
* runs 18 ns (envelope drift 0.36 to 0.69 % at the slow corners, where 15
* ns reached 0.93 %; doc/failures.md item 44); nyatank.post prints both frequencies at each code and the
* largest difference, in percent (project row: at most 0.05 %).
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC"), in both copies.
* Trapezoidal integration at 12 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear): the figures are
* differences of frequencies read on one grid. Against 8 ps (the timing
* benches of item 44 at tt and fast, extracted core and bank) f
* reads about 0.2 % lower, steps and Kvco 0.4 to 0.8 % lower, their max/min
* within 0.3 %, for two thirds of the time points (doc/failures.md item 44).
.include ../spice/nyatank.spice
.include decode_held.spice
.include ip_codes.spice
.param vdd=1.2 vtune=0.6
VDD VDD 0 {vdd}
* the IP with its transistor decode (code pins from ip_codes.spice)
XDUT VDD 0 EN IBIAS VTUNE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DIVI_P DIVI_N DIVQ_P DIVQ_N nyatank
IB 0 IBIAS 100u
RIB IBIAS 0 10Meg
VVT VTS 0 {vtune}
RVT VTS VTUNE 1k
VEN ENS 0 {vdd}
XEND EN ENS VDD 0 sg13g2_buf_2
CP0 CODE0 0 20f
CP1 CODE1 0 20f
CP2 CODE2 0 20f
CP3 CODE3 0 20f
CP4 CODE4 0 20f
CP5 CODE5 0 20f
CLIP DIVI_P 0 50f
CLIN DIVI_N 0 50f
CLQP DIVQ_P 0 50f
CLQN DIVQ_N 0 50f
* the IP with the held decode, its own sources
XHLD VDD 0 H_EN H_IBIAS H_VTUNE H_DIVI_P H_DIVI_N H_DIVQ_P H_DIVQ_N H_VOB
+ h_BON1 h_BON2 h_BON3 h_BON4 h_BON5 h_BON6 h_BON7 h_BOFF1 h_BOFF2 h_BOFF3
+ h_BOFF4 h_BOFF5 h_BOFF6 h_BOFF7 h_LON0 h_LON1 h_LON2 h_LOFF0 h_LOFF1 h_LOFF2
+ h_SON10 h_SON11 h_SON12 h_SON20 h_SON21 h_SON22 h_SON30 h_SON31 h_SON32
+ h_SON40 h_SON41 h_SON42 h_SON50 h_SON51 h_SON52 h_SON60 h_SON61 h_SON62
+ h_SON70 h_SON71 h_SON72 h_SOFF10 h_SOFF11 h_SOFF12 h_SOFF20 h_SOFF21
+ h_SOFF22 h_SOFF30 h_SOFF31 h_SOFF32 h_SOFF40 h_SOFF41 h_SOFF42 h_SOFF50
+ h_SOFF51 h_SOFF52 h_SOFF60 h_SOFF61 h_SOFF62 h_SOFF70 h_SOFF71 h_SOFF72
+ h_VON1 h_VON2 h_VON3 h_VON4 h_VON5 h_VON6 h_VON7 h_VOFF1 h_VOFF2 h_VOFF3
+ h_VOFF4 h_VOFF5 h_VOFF6 h_VOFF7
+ nyatank_ana
XDEH H_CODE0 H_CODE1 H_CODE2 H_CODE3 H_CODE4 H_CODE5 VDD 0 H_VOB
+ h_BON1 h_BON2 h_BON3 h_BON4 h_BON5 h_BON6 h_BON7 h_BOFF1 h_BOFF2 h_BOFF3
+ h_BOFF4 h_BOFF5 h_BOFF6 h_BOFF7 h_LON0 h_LON1 h_LON2 h_LOFF0 h_LOFF1 h_LOFF2
+ h_SON10 h_SON11 h_SON12 h_SON20 h_SON21 h_SON22 h_SON30 h_SON31 h_SON32
+ h_SON40 h_SON41 h_SON42 h_SON50 h_SON51 h_SON52 h_SON60 h_SON61 h_SON62
+ h_SON70 h_SON71 h_SON72 h_SOFF10 h_SOFF11 h_SOFF12 h_SOFF20 h_SOFF21
+ h_SOFF22 h_SOFF30 h_SOFF31 h_SOFF32 h_SOFF40 h_SOFF41 h_SOFF42 h_SOFF50
+ h_SOFF51 h_SOFF52 h_SOFF60 h_SOFF61 h_SOFF62 h_SOFF70 h_SOFF71 h_SOFF72
+ h_VON1 h_VON2 h_VON3 h_VON4 h_VON5 h_VON6 h_VON7 h_VOFF1 h_VOFF2 h_VOFF3
+ h_VOFF4 h_VOFF5 h_VOFF6 h_VOFF7
+ decode_held code={code}
IBH 0 H_IBIAS 100u
RIBH H_IBIAS 0 10Meg
VVTH H_VTS 0 {vtune}
RVTH H_VTS H_VTUNE 1k
VENH H_ENS 0 {vdd}
XHEND H_EN H_ENS VDD 0 sg13g2_buf_2
VCH H_CS 0 0
RC0H H_CS H_CODE0 1k
RC1H H_CS H_CODE1 1k
RC2H H_CS H_CODE2 1k
RC3H H_CS H_CODE3 1k
RC4H H_CS H_CODE4 1k
RC5H H_CS H_CODE5 1k
CLIPH H_DIVI_P 0 50f
CLINH H_DIVI_N 0 50f
CLQPH H_DIVQ_P 0 50f
CLQNH H_DIVQ_N 0 50f
.ic v(xdut.xana.tank_p)={vdd-0.3} v(xdut.xana.tank_n)={vdd-0.8} v(divq_p)=1.2 v(divq_n)=0.8
.ic v(xhld.tank_p)={vdd-0.3} v(xhld.tank_n)={vdd-0.8} v(h_divq_p)=1.2 v(h_divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.xana.tank_p xdut.xana.tank_n xhld.tank_p xhld.tank_n
foreach code 0 27 63
  alterparam code=$code
  reset
  foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
    altermod xdut.xana.xvar.$v:dsubw vj=0.3357
    altermod xhld.xvar.$v:dsubw vj=0.3357
  end
  option method=trap
  tran 12p 18n
  wrdata held_code{$code}.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n) v(xhld.tank_p) v(xhld.tank_n)
end
.endc
