* typical: the main job (README, `make typical`): the whole circuit at codes 0,
* 32 and 63, each from enable. One run a code: EN rises at 2 ns through its kit
* buffer with no kick; the tank starts from a seeded noise current (trrandom,
* 23 ps steps, a fixed 2 uA sigma, as in chain.sp); VTUNE is 0.55 V until
* 40 ns, then 0.65 V (500 ps edge behind the 1 kOhm source) to 58 ns.
* nyatank.post prints, for each code, the frequency at 0.55 and 0.65 V (each
* over 20 periods of a sustained oscillation), Kvco between them, and the
* supply current (VDD plus IBIAS) over the last 20 periods.
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2 t_en=2n
.ic v(divq_p)=1.2 v(divq_n)=0.8
VRN RN 0 trrandom(2 23p 0 1 0)
RRN RN 0 1k
BNOISE xdut.tank_p xdut.tank_n I={2u}*v(RN)
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n vdd#branch
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=40n
alterparam code=0
reset
tran 5p 58n
wrdata typical_code0.txt v(xdut.tank_p) v(xdut.tank_n) i(vdd)
alterparam code=32
reset
tran 5p 58n
wrdata typical_code32.txt v(xdut.tank_p) v(xdut.tank_n) i(vdd)
alterparam code=63
reset
tran 5p 58n
wrdata typical_code63.txt v(xdut.tank_p) v(xdut.tank_n) i(vdd)
.endc
