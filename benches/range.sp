* range: tuning range of the whole IP (transistors): code 0 at VTUNE = 0.2 V
* and code 63 at VTUNE = 1.0 V. Frequency-only runs: each starts enabled from a
* differential kick near its settled amplitude (.ic on the tank; it settles
* within 1% in about 10 ns), runs 22 ns, and nyatank.post reads the last 20
* periods, which must be a sustained oscillation (design review R8), else no
* figure is printed.
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2
.ic v(xdut.tank_p)=0.9 v(xdut.tank_n)=0.5 v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n
alterparam code=0
alterparam vtune=0.2
reset
tran 5p 22n
wrdata range_code0.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=63
alterparam vtune=1.0
reset
tran 5p 22n
wrdata range_code63.txt v(xdut.tank_p) v(xdut.tank_n)
.endc
