* startup: time from enable to 90% of the settled tank amplitude, whole IP,
* codes 0 and 63 at the row's VTUNE ({vtune}, from signoff's at = ...), the
* slow node's error after the core's pre-charge (design review L2, P1), and
* at VTUNE = 1.0 V the frequency's error 60 and 100 ns after EN rises
* against the settled frequency (design review D3). The code is held
* (ip_held).
* Per code, two runs:
* - the settled enabled state: EN high from the operating point (every rail,
*   the off-bias rail VOB and the mirror's filter VGT among them, at its DC
*   value), a differential kick of charge {qkick} on the tank; after 25 ns
*   (50 ns at VTUNE = 1.0 V) the last 20 periods give the final amplitude,
*   VGT's settled value and the settled frequency (startup_settled_codeN.txt):
*   the bank's off switch nodes move with the oscillation's rectification
*   with about 10 ns, so that code 63 read 0.9 MHz low before 25 ns and 0.02
*   to 0.05 MHz low before 50 ns against its reading before 60 ns (scratch
*   runs at tt and slow, extracted core and bank). At 1.0 V it carries the
*   same seeded noise source as the run from enable, so that both runs
*   integrate on the same grid of noise samples: without it the settled run
*   read codes 0 and 63 at tt 0.97 and 2.40 MHz under the same run with it
*   (trapezoidal integration's phase error follows the step pattern;
*   doc/failures.md, "Core and bias", 3). At 0.2 V it has no noise (no
*   frequency is read there) and sets tsn to 1 us (no sample inside it);
* - from enable: no kick; EN rises at 2 ns through its kit buffer, and the
*   tank starts from a seeded noise current (trrandom, repeatable with
*   signoff's seed) sized from .noise: with the IP disabled, .noise gives the
*   tank's rms noise voltage over 0.5 to 20 GHz; a short disabled run with a
*   1 uA-sigma source gives the rms it makes; the source is scaled so that the
*   two agree. The run goes to 60 ns, past the end of the pre-charge pulse
*   (26.5 ns after EN's edge at tt, 33.3 ns at slow), so the slow node has
*   been let go before the 20 periods before 60 ns, which give its value
*   (startup_codeN.txt); at VTUNE = 1.0 V it goes on to 102 ns, 100 ns after
*   EN's edge, and the frequency over the 20 periods before 62 and before
*   102 ns is read against the settled run's (the row settled_from_enable is
*   set at 1.0 V alone: 42 ns a code at one VTUNE; the top code's frequency
*   moves most with VOB there, 19 MHz/V; design review D3).
* t90 counts only after >= 40 dB of growth from that seed (design review R8),
* against the settled run's amplitude; the post script prints VGT over the 20
* periods before 60 ns in the second run less its settled value (project
* row: at most 5 mV), and at 1.0 V the frequency errors (project row
* settled_from_enable: at most 0.5 MHz 100 ns after EN).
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
save xdut.tank_p xdut.tank_n xdut.xcore.vgt vts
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
* the settled run: 25 ns with no noise, or at VTUNE = 1.0 V (VTUNE's source at
* t = 0 tells) 50 ns with the noise source; the run from enable: 60 ns, or
* 102 ns at 1.0 V
let vt0 = v(vts)[0]
set t_settled = 25n
set sig_settled = 0
set tsn_settled = 1u
set t_stop = 60n
if (vt0 gt 0.99) and (vt0 lt 1.01)
  set t_settled = 50n
  set sig_settled = $sig_a
  set tsn_settled = 94.6p
  set t_stop = 102n
end
foreach code 0 63
  alterparam code=$code
  * the settled enabled state: EN high from the start, kicked
  alterparam t_en=0
  alterparam sig=$sig_settled
  alterparam qkick=1.6p
  alterparam tsn=$tsn_settled
  reset
  foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
    altermod xdut.xvar.$v:dsubw vj=0.3357
  end
  option method=trap
  tran 12p $t_settled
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
  tran 12p $t_stop
  wrdata startup_code{$code}.txt v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.vgt)
end
.endc
