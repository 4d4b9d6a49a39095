* step: frequency step of the whole IP at VTUNE = 0.6 V over the eight codes:
* f(n+1) - f(n) for n = 0 9 18 27 36 45 54, and f(63) - f(62) for code 63.
* The code is held (ip_held). One frequency-only run a code (kick, 18 ns,
* last 20 periods, sustained: envelope drift 0.36 to 0.69 % at the slow
* corners, where 15 ns reached 1.12 %; doc/failures.md item 44). After every reset the varactors' well diode
* gets the kit's fix (vj = 0.3357 V on dsubw; IHP Open PDK change "Bring
* svaricap nwell-psub diode vj parameter in size to allow 125degC").
* Trapezoidal integration at 12 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear): the figures are
* differences of frequencies read on one grid. Against 8 ps (kvco, step,
* step_boundary and held_check at tt and fast, extracted core and bank) f
* reads about 0.2 % lower, steps and Kvco 0.4 to 0.8 % lower, their max/min
* within 0.3 %, for two thirds of the time points (doc/failures.md item 44).
.include ip_held.spice
.include ip_codes.spice
.param vdd=1.2 vtune=0.6
.ic v(xdut.tank_p)={vdd-0.3} v(xdut.tank_n)={vdd-0.8} v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n
foreach code 0 1 9 10 18 19 27 28 36 37 45 46 54 55 62 63
  alterparam code=$code
  reset
  foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
    altermod xdut.xvar.$v:dsubw vj=0.3357
  end
  option method=trap
  tran 12p 18n
  wrdata step_code{$code}.txt v(xdut.tank_p) v(xdut.tank_n)
end
.endc
