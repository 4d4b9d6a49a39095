* typical: the main job (README, `make typical`): the whole circuit at codes 0,
* 32 and 63, each from enable. One run a code: EN rises at 2 ns through its kit
* buffer with no kick; the tank starts from a seeded noise current (trrandom,
* 23 ps steps, a fixed 2 uA sigma, as in chain.sp); VTUNE is 0.55 V until
* 40 ns, then 0.65 V (500 ps edge behind the 1 kOhm source) to 75 ns, read
* from 65 ns (5 tau of the tuning port after the step).
* nyatank.post prints, for each code, the frequency at 0.55 and 0.65 V (each
* over 20 periods of a sustained oscillation), Kvco between them, and the
* supply current (VDD plus IBIAS) over the last 20 periods.
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC").
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2 t_en=2n
.ic v(divq_p)=1.2 v(divq_n)=0.8
VRN RN 0 trrandom(2 23p 0 1 0)
RRN RN 0 1k
BNOISE xdut.xana.tank_p xdut.xana.tank_n I={2u}*v(RN)
.control
set wr_singlescale
set wr_vecnames
save xdut.xana.tank_p xdut.xana.tank_n vdd#branch
alterparam vtune=0.55
alterparam vtune2=0.65
alterparam t_vt=40n
alterparam code=0
reset
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xdut.xana.xvar.$v:dsubw vj=0.3357
end
tran 5p 75n
wrdata typical_code0.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n) i(vdd)
alterparam code=32
reset
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xdut.xana.xvar.$v:dsubw vj=0.3357
end
tran 5p 75n
wrdata typical_code32.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n) i(vdd)
alterparam code=63
reset
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xdut.xana.xvar.$v:dsubw vj=0.3357
end
tran 5p 75n
wrdata typical_code63.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n) i(vdd)
.endc
