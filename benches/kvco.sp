* kvco: Kvco of the whole IP at VTUNE = 0.6 V over the eight codes
* 0 9 18 27 36 45 54 63: (f(0.65) - f(0.55)) / 0.1 V. One run a code: from a
* kick at 0.55 V, 20 periods read before 25 ns; VTUNE steps to 0.65 V at 25 ns
* (500 ps edge behind the 1 kOhm source) and 20 periods are read at the end
* (43 ns). (20 ns left 1.2% of envelope drift at slow_cold, over the 1% that
* a sustained oscillation allows.) nyatank.post prints the max/min, and for each code the tank's common
* mode, the span over 0.2 to 1.0 V estimated as 0.8 V x Kvco(0.6 V) and its
* ratio to the local step (design review R6, R9).
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2
.ic v(xdut.tank_p)=0.9 v(xdut.tank_n)=0.5 v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n
alterparam code=0
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=25n
reset
tran 5p 43n
wrdata kvco_code0.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=9
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=25n
reset
tran 5p 43n
wrdata kvco_code9.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=18
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=25n
reset
tran 5p 43n
wrdata kvco_code18.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=27
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=25n
reset
tran 5p 43n
wrdata kvco_code27.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=36
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=25n
reset
tran 5p 43n
wrdata kvco_code36.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=45
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=25n
reset
tran 5p 43n
wrdata kvco_code45.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=54
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=25n
reset
tran 5p 43n
wrdata kvco_code54.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=63
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=25n
reset
tran 5p 43n
wrdata kvco_code63.txt v(xdut.tank_p) v(xdut.tank_n)
.endc
