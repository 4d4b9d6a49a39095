* typical: the main job (README, `make typical`): the whole circuit, with the
* transistor decode, at codes 0, 32 and 63, each from enable. One run a code:
* EN rises at 2 ns through its kit buffer with no kick; the tank starts from a
* seeded noise current (trrandom, 1 uA sigma every 94.6 ps, as in startup.sp;
* the density of the 2 uA every 23 ps it had before, with a quarter of the
* breakpoints). VTUNE (behind the 1 kOhm source, 500 ps edges) is 0.55 V until
* t_vt, 0.65 V until t_vt3, then 0.55 V again to 170 ns: three readings 35 ns
* apart, each over the 20 periods before its end, the first at t_vt = 100 ns,
* when the off-bias rail VOB is to have settled from enable (design review
* D3), the others 25 ns (5 tau of the tuning port) after their step.
* nyatank/typical.py (the post) takes Kvco as f(0.65) less the mean of the two
* readings at 0.55 V over 0.1 V, which cancels a drift that is linear in time,
* and fails if what VOB's settling leaves uncancelled (its bow between the
* readings, times the rail's pushing read in the same run) moves Kvco by over
* 1 %; it also prints the supply current (VDD plus IBIAS), the IBIAS pin's voltage
* and the divider outputs' levels over the last 20 periods.
* After writing each code's file the deck echoes a line into run.log, which
* `make typical` follows to print each code as it ends.
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC").
* Trapezoidal integration at 8 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear), as in range.sp,
* whose f it reads within 0.15 % of a gear run at 2 ps (doc/failures.md item
* 36).
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2 t_en=2n vtune=0.55 vtune2=0.65 vtune3=0.55 t_vt=100n t_vt3=135n
.ic v(divq_p)=1.2 v(divq_n)=0.8
VRN RN 0 trrandom(2 94.6p 0 1 0)
RRN RN 0 1k
BNOISE xdut.xana.tank_p xdut.xana.tank_n I={1u}*v(RN)
.control
set wr_singlescale
set wr_vecnames
save xdut.xana.tank_p xdut.xana.tank_n xdut.vob vdd#branch ibias divi_p divi_n divq_p divq_n
foreach code 0 32 63
  alterparam code=$code
  reset
  foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
    altermod xdut.xana.xvar.$v:dsubw vj=0.3357
  end
  option method=trap
  tran 8p 170n
  wrdata typical_code{$code}.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n) v(xdut.vob) i(vdd) v(ibias) v(divi_p) v(divi_n) v(divq_p) v(divq_n)
  echo typical: wrote typical_code{$code}.txt
end
.endc
