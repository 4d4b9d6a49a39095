* typical: the main job (README): the whole circuit at codes 0, 32 and 63.
* One run a code, enabled from a kick near its settled amplitude: VTUNE 0.55 V
* until 20 ns, then 0.65 V (500 ps edge behind the 1 kOhm source) to 38 ns.
* nyatank.post prints, for each code, the frequency at 0.55 and 0.65 V, Kvco
* between them, and the supply current (VDD plus IBIAS) over the last 20
* periods, each from a sustained oscillation.
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2
.ic v(xdut.tank_p)=0.9 v(xdut.tank_n)=0.5 v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n vdd#branch
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=20n
alterparam code=0
reset
tran 5p 38n
wrdata typical_code0.txt v(xdut.tank_p) v(xdut.tank_n) i(vdd)
alterparam code=32
reset
tran 5p 38n
wrdata typical_code32.txt v(xdut.tank_p) v(xdut.tank_n) i(vdd)
alterparam code=63
reset
tran 5p 38n
wrdata typical_code63.txt v(xdut.tank_p) v(xdut.tank_n) i(vdd)
.endc
