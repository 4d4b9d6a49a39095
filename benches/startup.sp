* startup: time from enable to 90% of the settled tank amplitude, whole IP,
* codes 0 and 63 at the row's VTUNE ({vtune}, from signoff's at = ...).
* No kick: EN rises at 2 ns through its kit buffer, and the tank starts from a
* seeded noise current (trrandom, repeatable with signoff's seed) sized from
* .noise: with the IP disabled, .noise gives the tank's rms noise voltage over
* 0.5 to 20 GHz; a short disabled run with a 1 uA-sigma source gives the rms
* it makes; the source is scaled so that the two agree. t90 counts only after
* >= 40 dB of growth from that seed (design review R8), and the final value is
* a sustained oscillation over the run's last 20 periods.
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2 t_en=2n sig=1u
.ic v(divq_p)=1.2 v(divq_n)=0.8
* seeded noise: unit-sigma Gaussian samples every 23 ps (bandwidth 22 GHz; a step that no breakpoint of the deck falls on: a noise step on the EN edge stopped ngspice with "timestep too small"), scaled to a current
VRN RN 0 trrandom(2 23p 0 1 0)
RRN RN 0 1k
BNOISE xdut.tank_p xdut.tank_n I={sig}*v(RN)
* the input source that .noise asks for (it drives nothing of the IP)
VNZ NZ 0 dc 0 ac 1
RNZ NZ 0 1k
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n
* the tank's own noise, disabled (EN low at the operating point)
alterparam t_en=1
reset
noise v(xdut.tank_p,xdut.tank_n) VNZ dec 20 0.5g 20g
let vn = onoise_total
set vn_tank = "$&vn"
echo "vn_tank = $vn_tank"
* the rms that a 1 uA-sigma source makes in the disabled tank
reset
tran 10p 12n
let vd = v(xdut.tank_p) - v(xdut.tank_n)
meas tran vsrc_rms rms vd from=2n to=12n
let sigma = 1e-6 * $vn_tank / vsrc_rms
print sigma
alterparam sig = $&sigma
alterparam t_en=2n
alterparam code=0
reset
tran 5p 75n
wrdata startup_code0.txt v(xdut.tank_p) v(xdut.tank_n)
alterparam code=63
reset
tran 5p 75n
wrdata startup_code63.txt v(xdut.tank_p) v(xdut.tank_n)
.endc
