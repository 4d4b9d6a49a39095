* step: frequency step of the whole IP at VTUNE = 0.6 V over the eight codes:
* f(n+1) - f(n) for n = 0 9 18 27 36 45 54, and f(63) - f(62) for code 63.
* One frequency-only run a code (kick, 22 ns, last 20 periods, sustained).
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2
.ic v(xdut.tank_p)=0.9 v(xdut.tank_n)=0.5 v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n
alterparam code=0
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code0.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=1
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code1.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=9
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code9.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=10
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code10.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=18
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code18.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=19
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code19.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=27
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code27.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=28
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code28.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=36
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code36.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=37
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code37.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=45
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code45.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=46
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code46.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=54
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code54.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=55
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code55.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=62
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code62.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=63
alterparam vtune=0.6
reset
tran 5p 22n
wrdata step_code63.txt v(xdut.tank_p) v(xdut.tank_n)
.endc
