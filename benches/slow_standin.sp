* slow_standin: the smallest own check that stands in for the rows the kit's
* varactor model cannot simulate at the slow corner (ss, 1.08 V, 105 C).
* sg13_hv_svaricap's well-substrate diode (dsubw, vj = 0.1 V) gets a negative
* junction potential above about 52 C under ngspice's default diode
* temperature scaling, and every deck with the varactor stops at 105 C
* ("timestep too small" at dsubw; NaN capacitance in AC). Here, and only
* here, each varactor instance's dsubw is mended with tlevc = 1 (its cj then
* scales by the model's own cta; vj stays 0.1 V): at 27 C the mended and the
* kit's model give the same figures, and the tank's differential capacitance
* does not see the diode (scratch runs, docs/failures.md). The locked rows at
* the slow corner stay pending in signoff/pending.
* Runs: code 0 at VTUNE = 0.2 V and code 63 at 1.0 V, as range.sp and
* divider.sp (kick, 30 ns); nyatank.post prints the range figures and the
* divider's ratio and duty.
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.08
.ic v(xdut.tank_p)=0.9 v(xdut.tank_n)=0.5 v(divq_p)=1.08 v(divq_n)=0.7
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n divi_p divi_n divq_p divq_n
alterparam code=0
alterparam vtune=0.2
reset
altermod xdut.xvar.xvm:dsubw tlevc=1
altermod xdut.xvar.xv1:dsubw tlevc=1
altermod xdut.xvar.xv2:dsubw tlevc=1
altermod xdut.xvar.xv3:dsubw tlevc=1
altermod xdut.xvar.xv4:dsubw tlevc=1
altermod xdut.xvar.xv5:dsubw tlevc=1
altermod xdut.xvar.xv6:dsubw tlevc=1
altermod xdut.xvar.xv7:dsubw tlevc=1
tran 5p 30n
wrdata range_code0.txt v(xdut.tank_p) v(xdut.tank_n)
wrdata divider_code0.txt v(xdut.tank_p) v(xdut.tank_n) v(divi_p) v(divi_n) v(divq_p) v(divq_n)
alterparam code=63
alterparam vtune=1.0
reset
altermod xdut.xvar.xvm:dsubw tlevc=1
altermod xdut.xvar.xv1:dsubw tlevc=1
altermod xdut.xvar.xv2:dsubw tlevc=1
altermod xdut.xvar.xv3:dsubw tlevc=1
altermod xdut.xvar.xv4:dsubw tlevc=1
altermod xdut.xvar.xv5:dsubw tlevc=1
altermod xdut.xvar.xv6:dsubw tlevc=1
altermod xdut.xvar.xv7:dsubw tlevc=1
tran 5p 30n
wrdata range_code63.txt v(xdut.tank_p) v(xdut.tank_n)
wrdata divider_code63.txt v(xdut.tank_p) v(xdut.tank_n) v(divi_p) v(divi_n) v(divq_p) v(divq_n)
.endc
