* tuning_port: the tuning path through the varbank's transmission gates: pole, gate resistance and parked-to-tuning settling (design review R10)
*
* The varbank as in the tank: VTUNE from a source behind 1 kOhm (the loop
* filter's resistor); every unit's VON/VOFF from its own source behind 1 kOhm
* (VON at VDD and VOFF at VSS: tuning); the tank nodes TP/TN held at the tank's
* common mode VCM = VDD - 0.5 V (near VDD - V_SG,p: the headroom bench gives
* 0.71 V at tt and 0.51 V at slow_cold in oscillation) by a source behind
* 10 Ohm on each node (the core's low common-mode impedance). Substrate at VSS.
* One copy of this cell (subckt tpcell) for each case, so one .op, one .ac
* and one .tran serve all.
*
* Printed (from the schematic):
* (a) pole: the transfer from the VTUNE source to each unit's well W1..W7 (and
*     to the VTUNE pin), every unit tuning, at VTUNE = 0.2, 0.6 and 1.0 V:
*     f3db_mhz_wK_vtX, its -3 dB frequency against its value at 10 kHz;
*     f3db_mhz_min, the lowest of them (plan: >= 10 MHz at every corner);
*     f3db_mhz_vtune_vt0p6 for the pin itself.
* (b) the transmission gate's resistance (unit 1; every unit has the same
*     gate) at its operating point, tuning, at VTUNE = 0.2, 0.6 and 1.0 V:
*     tg_r_kohm_vtX = 1/(gds of the NMOS + gds of the PMOS) at V_DS = 0
*     (the well node is inside the varbank, so no test current can reach it
*     from the deck; the PSP devices' own gds is read instead).
*     tg_r_kohm_max: the worst.
* (c) settling: unit 1 is parked (VON1 at VSS, VOFF1 at VDD: its well at VDD)
*     and at 2 ns both controls swap with 100 ps edges (behind 1 kOhm) so it
*     tunes at VTUNE = 0.6 V; t_settle_ns is from the middle of the edge to
*     the last time the well is more than 1% of VTUNE (6 mV) from 0.6 V
*     (checked to stay inside to the end of the 100 ns run, over 10 times the
*     7.7 ns seen at tt; 20 ps steps, 2 % of that), and
*     w1_final_err_mv its error at the end.
* The varactors' well diode gets the kit's fix before the first analysis
* (vj = 0.3357 V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub
* diode vj parameter in size to allow 125degC"), on every copy.
* A measure that fails voids the run (no stale value is printed).
* Models, corner and temperature come from signoff; .param vdd is the
* default that the corner replaces.

.param vdd=1.2
* rshunt: 1 GOhm from every node to ground. Without it the transient's
* operating point of these four copies fails ('timestep too small', a singular
* matrix at the varactor model's inner gate node) although any three of them
* run; 1 GOhm moves no figure here (the well nodes sit behind < 10 kOhm).
.options method=gear reltol=1e-4 rshunt=1e9

* vt: VTUNE source; acm: its AC magnitude;
* s0, s1: unit 1's state before and after the edge at 2 ns (1 = tuning)
.subckt tpcell vt=0.6 acm=0 s0=1 s1=1
VDDL VDD 0 {vdd}
VSHI SHI 0 {vdd}
VSLO SLO 0 0
VVT VTS 0 DC {vt} AC {acm}
RVT VTS VTUNE 1k
VCM CMS 0 {vdd-0.5}
RTP CMS TP 10
RTN CMS TN 10
VON1S ON1S 0 PWL(0 {vdd*s0} 1.95n {vdd*s0} 2.05n {vdd*s1})
VOF1S OF1S 0 PWL(0 {vdd*(1-s0)} 1.95n {vdd*(1-s0)} 2.05n {vdd*(1-s1)})
RON1 ON1S VON1 1k
ROF1 OF1S VOFF1 1k
RON2 SHI VON2 1k
ROF2 SLO VOFF2 1k
RON3 SHI VON3 1k
ROF3 SLO VOFF3 1k
RON4 SHI VON4 1k
ROF4 SLO VOFF4 1k
RON5 SHI VON5 1k
ROF5 SLO VOFF5 1k
RON6 SHI VON6 1k
ROF6 SLO VOFF6 1k
RON7 SHI VON7 1k
ROF7 SLO VOFF7 1k
xvar TP TN VTUNE VDD 0 VON1 VON2 VON3 VON4 VON5 VON6 VON7
+ VOFF1 VOFF2 VOFF3 VOFF4 VOFF5 VOFF6 VOFF7 varbank
.ends tpcell

* (a) pole
XP_vt0p2 tpcell vt=0.2 acm=1
XP_vt0p6 tpcell vt=0.6 acm=1
XP_vt1p0 tpcell vt=1.0 acm=1
* (b) gate resistance: the pole's copies, at their operating points
* (c) parked to tuning
XS tpcell vt=0.6 s0=0 s1=1

.control
set wr_singlescale
foreach c xp_vt0p2 xp_vt0p6 xp_vt1p0 xs
  foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
    altermod {$c}.xvar.$v:dsubw vj=0.3357
  end
end
* ---------- (b) gate resistance, operating point ----------
op
let rmax = -1
foreach vt vt0p2 vt0p6 vt1p0
  let r = 1/(@n.xp_{$vt}.xvar.xn1.nsg13_lv_nmos[gds] + @n.xp_{$vt}.xvar.xp1.nsg13_lv_pmos[gds])/1e3
  echo "tg_r_kohm_{$vt} = $&r"
  if r gt rmax
    let rmax = r
  end
end
echo "tg_r_kohm_max = $&rmax"
* the parked well before the edge
let wpark = v(xs.xvar.w1)
echo "w1_parked_v = $&wpark"
* ---------- (a) pole ----------
ac dec 20 10k 10G
let fmin = 1e12
let ok = 1
foreach vt vt0p2 vt0p6 vt1p0
  foreach w w1 w2 w3 w4 w5 w6 w7
    let h = vdb(xp_{$vt}.xvar.{$w})
    let h0 = h[0]
    let h3 = h0 - 3
    let f3 = -1
    meas ac f3 when h=h3 fall=1 >> meas.log
    if f3 gt 0
      let f3m = f3/1e6
      echo "f3db_mhz_{$w}_{$vt} = $&f3m"
      if f3m lt fmin
        let fmin = f3m
      end
    else
      let ok = 0
    end
  end
end
let h = vdb(xp_vt0p6.vtune)
let h0 = h[0]
let h3 = h0 - 3
let f3 = -1
meas ac f3 when h=h3 fall=1 >> meas.log
if f3 gt 0
  let f3m = f3/1e6
  echo "f3db_mhz_vtune_vt0p6 = $&f3m"
else
  let ok = 0
end
if ok
  echo "f3db_mhz_min = $&fmin"
else
  echo "tuning_port: a -3 dB point was not found below 10 GHz; no pole figure"
  let void = measure_failed_no_figure
end
* ---------- (c) parked to tuning ----------
tran 20p 100n
let err = abs(v(xs.xvar.w1) - 0.6)
let tl = -1
let emax = -1
let efin = -1
meas tran tl when err=6m cross=last >> meas.log
meas tran efin find err at=100n >> meas.log
if (tl gt 2n) and (efin ge 0)
  meas tran emax max err from=$&tl to=100n >> meas.log
  let ts = (tl - 2n)*1e9
  let ef = efin*1e3
  if emax le 6.01m
    echo "t_settle_ns = $&ts"
    echo "w1_final_err_mv = $&ef"
  else
    echo "tuning_port: the well left the 1% band after settling"
    let void = measure_failed_no_figure
  end
else
  echo "tuning_port: the well did not come within 1% of VTUNE in 100 ns"
  let void = measure_failed_no_figure
end
.endc
