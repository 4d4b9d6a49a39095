* step: frequency steps of the whole IP at VTUNE = 0.6 V, each f(high) - f(low)
* of two held-code runs (nyatank.post step):
*   at the eight codes: f(n+1) - f(n) for n = 0 9 18 27 36 45 54, and
*   f(63) - f(62) for code 63 (row step_ratio);
*   across the seven band boundaries: f(8k) - f(8k-1), k = 1..7;
*   all fifteen together (row boundary_step_ratio, design review D1).
* 29 codes, one frequency-only run each: kick, 18 ns, read over the last 20
* periods (a sustained oscillation; 15 ns drifted 1.12 % at slow_cold, doc/failures.md
* item 44). The code is held (ip_held). After every reset the varactors' well
* diode gets the kit's fix (vj = 0.3357 V on dsubw; IHP Open PDK change "Bring
* svaricap nwell-psub diode vj parameter in size to allow 125degC").
* Trapezoidal integration at 12 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear): the figures are
* differences of frequencies read on one grid; against 8 ps, steps read 0.4 to
* 0.8 % lower and their max/min within 0.3 % (doc/failures.md item 44).
.include ip_held.spice
.include ip_codes.spice
.param vdd=1.2 vtune=0.6
.ic v(xdut.tank_p)={vdd-0.3} v(xdut.tank_n)={vdd-0.8} v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n
foreach code 0 1 7 8 9 10 15 16 18 19 23 24 27 28 31 32 36 37 39 40 45 46 47 48 54 55 56 62 63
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
