* current: supply current of the whole IP, enabled and oscillating: the VDD
* source's current plus IBIAS, averaged over whole tank periods at the end of
* a 22 ns run, codes 0 and 63 (the worst is printed) at the row's VTUNE.
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2
.ic v(xdut.tank_p)=0.9 v(xdut.tank_n)=0.5 v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n vdd#branch
alterparam code=0
reset
tran 5p 22n
wrdata current_code0.txt v(xdut.tank_p) v(xdut.tank_n) i(vdd)
alterparam code=63
reset
tran 5p 22n
wrdata current_code63.txt v(xdut.tank_p) v(xdut.tank_n) i(vdd)
.endc
