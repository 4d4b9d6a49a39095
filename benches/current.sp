* current: supply current of the whole IP, enabled and oscillating: the VDD
* source's current plus IBIAS, averaged over whole tank periods at the end of
* a 22 ns run, codes 0 and 63 (the worst is printed) at the row's VTUNE.
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC").
* Trapezoidal integration at 8 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear): f within 0.15 % of
* a gear run at 2 ps, where gear at 5 ps reads 0.26 % low, for about 25 % less
* CPU (step deck at tt, codes 0 1 62 63; doc/failures.md item 36).
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2
.ic v(xdut.xana.tank_p)={vdd-0.3} v(xdut.xana.tank_n)={vdd-0.8} v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.xana.tank_p xdut.xana.tank_n vdd#branch
alterparam code=0
reset
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xdut.xana.xvar.$v:dsubw vj=0.3357
end
option method=trap
tran 8p 22n
wrdata current_code0.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n) i(vdd)
alterparam code=63
reset
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xdut.xana.xvar.$v:dsubw vj=0.3357
end
option method=trap
tran 8p 22n
wrdata current_code63.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n) i(vdd)
.endc
