* startup: time from enable to 90% of the settled tank amplitude, whole IP,
* codes 0 and 63 at the row's VTUNE ({vtune}, from signoff's at = ...), and
* the slow node's error after the core's pre-charge (design review L2, P1).
* The code is held (ip_held).
* Per code, two runs:
* - the settled enabled state: EN high from the operating point (the mirror's
*   filter, VGT, at its DC value), a differential kick of charge {qkick} on the
*   tank; after 25 ns the last 20 periods give the final amplitude and VGT's
*   settled value (startup_settled_codeN.txt);
* - from enable: no kick; EN rises at 2 ns through its kit buffer, and the
*   tank starts from a seeded noise current (trrandom, repeatable with
*   signoff's seed) sized from .noise: with the IP disabled, .noise gives the
*   tank's rms noise voltage over 0.5 to 20 GHz; a short disabled run with a
*   1 uA-sigma source gives the rms it makes; the source is scaled so that the
*   two agree. The run goes to 60 ns, past the end of the pre-charge pulse
*   (24 to 35 ns after EN over the corners), so the slow node has been let go
*   before the last 20 periods, which give its value (startup_codeN.txt).
* t90 counts only after >= 40 dB of growth from that seed (design review R8),
* against the settled run's amplitude; the post script prints VGT at the end
* of the second run less its settled value (project row: at most 5 mV).
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC"). The operating point with EN low
* converges at slow_cold with a guess at the tank's nodes (.nodeset).
* The settled and from-enable runs use trapezoidal integration at 12 ps
* largest steps (`option method=trap` after their reset, which brings back
* the configuration's gear; the noise calibration keeps gear): against the CI
* run of 4a8dadd (8 ps, reltol 1e-4; extracted core and bank, other blocks
* schematic), every corner, each t90 within 0.3 ns and the slow node's error
* within 0.05 mV, for two thirds of the time points (doc/failures.md item 44).
.include ip_held.spice
.include ip_codes.spice
.param vdd=1.2 t_en=2n sig=1u qkick=0 tsn=94.6p
.ic v(divq_p)=1.2 v(divq_n)=0.8
.nodeset v(xdut.tank_p)=0.5 v(xdut.tank_n)=0.5
* The configuration selects KLU (a third less CPU in the transients); KLU
* breaks .noise, so the control block selects Sparse 1.3 for the .noise alone
* ('option sparse' there; the next reset brings the configuration's KLU back).
* seeded noise: unit-sigma Gaussian samples every {tsn} (94.6 ps: 10.6 GHz
* samples, over 3 f0 at the fastest corner; the calibration run draws with the
* same step, so the source is scaled to the tank's noise from .noise whatever
* the samples' spectrum near f0; a step that no breakpoint of the deck falls
* on: a noise step on the EN edge stopped ngspice with "timestep too small"),
* scaled to a current. Every sample is a breakpoint that restarts the
* integration with a small step: at 23 ps the runs averaged 2.9 ps steps
* against the 5 ps largest; 94.6 ps took about 9 % less CPU than 47.3 ps, t90
* within 0.6 ns at tt (doc/failures.md item 38).
* The settled run has no noise and sets tsn to 1 us (no sample inside it).
VRN RN 0 trrandom(2 {tsn} 0 1 0)
RRN RN 0 1k
BNOISE xdut.tank_p xdut.tank_n I={sig}*v(RN)
* the kick of the settled run: a 40 ps pulse of charge qkick into TANK_P
IKICK xdut.tank_n xdut.tank_p PULSE(0 {qkick/50p} 20p 10p 10p 40p 1)
* the input source that .noise asks for (it drives nothing of the IP)
VNZ NZ 0 dc 0 ac 1
RNZ NZ 0 1k
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n xdut.xcore.vgt
* the tank's own noise, disabled (EN low at the operating point)
alterparam t_en=1
reset
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xdut.xvar.$v:dsubw vj=0.3357
end
option sparse
noise v(xdut.tank_p,xdut.tank_n) VNZ dec 20 0.5g 20g
let vn = onoise_total
set vn_tank = "$&vn"
echo "vn_tank = $vn_tank"
* the rms that a 1 uA-sigma source makes in the disabled tank
reset
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xdut.xvar.$v:dsubw vj=0.3357
end
tran 10p 12n
let vd = v(xdut.tank_p) - v(xdut.tank_n)
meas tran vsrc_rms rms vd from=2n to=12n
let sigma = 1e-6 * $vn_tank / vsrc_rms
print sigma
set sig_a = "$&sigma"
foreach code 0 63
  alterparam code=$code
  * the settled enabled state: EN high from the start, kicked, no noise
  alterparam t_en=0
  alterparam sig=0
  alterparam qkick=1.6p
  alterparam tsn=1u
  reset
  foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
    altermod xdut.xvar.$v:dsubw vj=0.3357
  end
  option method=trap
  tran 12p 25n
  wrdata startup_settled_code{$code}.txt v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.vgt)
  * from enable
  alterparam t_en=2n
  alterparam sig=$sig_a
  alterparam qkick=0
  alterparam tsn=94.6p
  reset
  foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
    altermod xdut.xvar.$v:dsubw vj=0.3357
  end
  option method=trap
  tran 12p 60n
  wrdata startup_code{$code}.txt v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.vgt)
end
.endc
