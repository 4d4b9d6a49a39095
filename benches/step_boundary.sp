* step_boundary: the seven band-boundary steps of the whole IP at VTUNE = 0.6 V,
* f(8k) - f(8k-1) for k = 1..7, where a step is a small difference of large
* capacitances (second review of the plan, case 3). One frequency-only run a
* code (kick, 22 ns, last 20 periods, sustained). nyatank.post prints the
* max/min over these steps and the step bench's eight in-band steps together
* only through the figures each bench prints; a step of zero or less fails.
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2
.ic v(xdut.tank_p)=0.9 v(xdut.tank_n)=0.5 v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n
alterparam code=7
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code7.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=8
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code8.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=15
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code15.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=16
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code16.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=23
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code23.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=24
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code24.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=31
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code31.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=32
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code32.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=39
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code39.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=40
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code40.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=47
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code47.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=48
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code48.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=55
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code55.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=56
alterparam vtune=0.6
reset
tran 5p 22n
wrdata bstep_code56.txt v(xdut.tank_p) v(xdut.tank_n)
.endc
