* divider: duty cycle of the divide-by-2 outputs into 50 fF each, at code 63
* and VTUNE = 1.0 V (the highest frequency), whole IP. The duty is printed only
* if the divider divides: f_tank / f_DIVI and f_tank / f_DIVQ over the same
* window must be 1.99 to 2.01 (second review of the plan, case 2); the same
* ratio at code 0 is divider_low.sp. Also the tank's symmetry: the two sides'
* amplitudes against each other, in percent of their mean (printed under
* mismatch too). A frequency-only run (kick, 24 ns). The code is held
* (ip_held). After the reset the varactors' well diode gets the kit's fix
* (vj = 0.3357 V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub
* diode vj parameter in size to allow 125degC").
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
save xdut.tank_p xdut.tank_n divi_p divi_n divq_p divq_n
alterparam code=63
alterparam vtune=1.0
reset
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xdut.xvar.$v:dsubw vj=0.3357
end
option method=trap
tran 8p 24n
wrdata divider_code63.txt v(xdut.tank_p) v(xdut.tank_n) v(divi_p) v(divi_n) v(divq_p) v(divq_n)
.endc
