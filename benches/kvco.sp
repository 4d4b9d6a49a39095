* kvco: Kvco of the whole IP at VTUNE = 0.6 V over the eight codes
* 0 9 18 27 36 45 54 63: (f(0.65) - f(0.55)) / 0.1 V, from two runs of each
* code, one at each VTUNE, each from a kick at its own operating point (VTUNE
* constant, so no tuning-port settle), read over the 20 periods before 25 ns.
* Both runs of a code sit on the same grid (trapezoidal, 12 ps largest step,
* taken at nearly every point) and drift together while the bank's switch
* nodes settle (5 tau of the slowest, 7.9 ns, band_walk): in 60 ns runs at
* 8 ps (extracted core and bank, other blocks schematic), every corner, codes 0, 27 and 63, Kvco read before 25 ns was within 0.4 % of
* Kvco read before 50 ns, where before 15 ns it was up to 1.1 % high
* (doc/failures.md item 44). The code is held (ip_held).
* At codes 0 and 63 both runs go on to 35 ns and Kvco is read again before
* 35 ns: the post script prints the difference from the first reading,
* which shows that the reading was settled (project row kvco_settled: within
* 0.5 %).
* nyatank.post also prints, for each code, the tank's common mode, the span
* over 0.2 to 1.0 V estimated as 0.8 V x Kvco(0.6 V) (design review R6, R9).
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC").
* Trapezoidal integration at 12 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear): the figures are
* differences of frequencies read on one grid. Against 8 ps (the timing
* benches of item 44 at tt and fast, extracted core and bank) f
* reads about 0.2 % lower, steps and Kvco 0.4 to 0.8 % lower, their max/min
* within 0.3 %, for two thirds of the time points (doc/failures.md item 44).
.include ip_held.spice
.include ip_codes.spice
.param vdd=1.2
.ic v(xdut.tank_p)={vdd-0.3} v(xdut.tank_n)={vdd-0.8} v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n
foreach code 0 9 18 27 36 45 54 63
  foreach vt 0.55 0.65
    alterparam code=$code
    alterparam vtune=$vt
    reset
    foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
      altermod xdut.xvar.$v:dsubw vj=0.3357
    end
    option method=trap
    if ($code = 0) or ($code = 63)
      tran 12p 35n
    else
      tran 12p 25n
    end
    wrdata kvco_code{$code}_v{$vt}.txt v(xdut.tank_p) v(xdut.tank_n)
  end
end
.endc
