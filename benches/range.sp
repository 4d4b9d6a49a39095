* range: tuning range of the whole IP (transistors): code 0 at VTUNE = 0.2 V
* and code 63 at VTUNE = 1.0 V. The code is held, so the decode's outputs are
* held at the code map's levels (ip_held.spice). Frequency-only runs: each
* starts enabled from a differential kick near its settled amplitude (.ic on
* the tank; it settles within 1% in about 10 ns), runs 20 ns, and nyatank.post
* reads the last 20 periods, which must be a sustained oscillation (design
* review R8), else no figure is printed.
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC"), without which ngspice stops at 105 C.
* Trapezoidal integration at 8 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear): f within 0.15 % of
* a gear run at 2 ps, where gear at 5 ps reads 0.26 % low, for about 25 % less
* CPU (step deck at tt, codes 0 1 62 63; doc/failures.md item 36).
.include ip_held.spice
.include ip_codes.spice
.param vdd=1.2
.ic v(xdut.tank_p)={vdd-0.3} v(xdut.tank_n)={vdd-0.8} v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n
foreach run 0 63
  if $run = 0
    alterparam code=0
    alterparam vtune=0.2
  else
    alterparam code=63
    alterparam vtune=1.0
  end
  reset
  foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
    altermod xdut.xvar.$v:dsubw vj=0.3357
  end
  option method=trap
  tran 8p 20n
  wrdata range_code{$run}.txt v(xdut.tank_p) v(xdut.tank_n)
end
.endc
