* headroom: the NP core's stack terms and tail current, at DC and in a steady oscillation (design review R1)
*
* The core with its real tank at code 0 (the lowest frequency, about 2.3 GHz):
* coil model, capbank with every element in, varbank with every unit tuning at
* VTUNE = 0.6 V, and the buffer with the divider behind it (the tank's next
* stages), all fed by the bias block. Every control comes from its own source
* behind 1 kOhm (xON at VDD, xOFF at VSS); VTUNE behind 1 kOhm; IBIAS = 100 uA
* from a current source with 10 MOhm across; EN high behind 1 kOhm; the
* divider's outputs carry 50 fF each. The decode is left out: its outputs
* are the sources here, so the bench sees only the core's own terms.
*
* Printed (all from the schematic): vdd_v, the supply that the corner set;
*   at the operating point (balanced tank, no oscillation), suffix _dc;
*   in the oscillation: transient from a differential kick on the tank,
*   averaged over 30 whole periods (rising zero crossings of the
*   differential tank voltage) after 42 ns of settling:
*     vsg_p_v     VDD - mean tank common mode (V_SG of the PMOS pair)
*     vgs_n_v     mean NMOS gate (GN1, GN2) - mean tail node
*     vds_tail_v  mean tail node (V_DS of the tail mirror)
*     i_tail_ma   mean tail current: the core's supply current less its VBN
*                 leg, (VDD - VBN) / R_XRB, with R_XRB read from a copy of
*                 that rppd carrying 100 uA (the core is drawn and extracted,
*                 so its devices' own currents can't be read by name)
*     vcm_tank_v  mean tank common mode
*     amp_v       differential amplitude, peak (half the peak-to-peak of
*                 v(tp) - v(tn) over the window)
*     freq_ghz    30 periods over their time
*     amp_drift_pct  change of the differential peak-to-peak from the first
*                 to the second half of the window (steady: near 0)
*     gate_ratio  peak-to-peak of the NMOS gates' difference (GN2 - GN1, each
*                 coupled from the other side's tank node) over that of the
*                 tank's (TP - TN), second half of the window: the share of
*                 the tank's swing that the coupling caps bring to the gates
*                 (design review D2; project row gate_swing_ratio, at least
*                 0.8 at slow_cold)
* A measure that fails voids the run (no stale value is printed), and so does
* an oscillation under 0.2 V peak or with over 1 % of drift in the window:
* with no oscillation the crossings of the tank's noise gave figures of a
* dead core (a patched copy with a twelfth of the core's bias: 3 uV, and a
* gate ratio of 2.3).
* The varactors' well diode gets the kit's fix before the first analysis
* (vj = 0.3357 V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub
* diode vj parameter in size to allow 125degC").
* Models, corner, temperature and the cells come from signoff; .param vdd
* is the default that the corner replaces.

.param vdd=1.2
.options method=gear reltol=1e-4

VDD VDD 0 {vdd}
* bench current: 100 uA with 10 MOhm across
IB 0 IBIAS 100u
RIB IBIAS 0 10Meg
* EN high and VTUNE 0.6 V, each behind 1 kOhm
VEN ENS 0 {vdd}
REN ENS EN 1k
VVT VTS 0 0.6
RVT VTS VTUNE 1k
* control levels for code 0: xON at VDD, xOFF at VSS, each net behind its own 1 kOhm
VSHI SHI 0 {vdd}
VSLO SLO 0 0

xbias IBIAS EN VDD 0 ICORE IBUF IDIV IPRE PRE VOB bias
xcoil TP TN coil
* the core on its own supply source, so that its current can be read
VDDC VDDC 0 {vdd}
xcore TP TN VDDC 0 ICORE IPRE PRE EN core
xcap TP TN VDD 0
+ BON1 BON2 BON3 BON4 BON5 BON6 BON7 BOFF1 BOFF2 BOFF3 BOFF4 BOFF5
+ BOFF6 BOFF7 LON0 LON1 LON2 LOFF0 LOFF1 LOFF2 SON10 SON11 SON12 SON20
+ SON21 SON22 SON30 SON31 SON32 SON40 SON41 SON42 SON50 SON51 SON52 SON60
+ SON61 SON62 SON70 SON71 SON72 SOFF10 SOFF11 SOFF12 SOFF20 SOFF21 SOFF22 SOFF30
+ SOFF31 SOFF32 SOFF40 SOFF41 SOFF42 SOFF50 SOFF51 SOFF52 SOFF60 SOFF61 SOFF62 SOFF70
+ SOFF71 SOFF72
+ capbank
xvar TP TN VTUNE VDD 0
+ VON1 VON2 VON3 VON4 VON5 VON6 VON7 VOFF1 VOFF2 VOFF3 VOFF4 VOFF5
+ VOFF6 VOFF7
+ varbank
xbuf TP TN BUFP BUFN VDD 0 IBUF EN buffer
xdiv BUFP BUFN DIP DIN DQP DQN VDD 0 IDIV EN divider
CLIP DIP 0 50f
CLIN DIN 0 50f
CLQP DQP 0 50f
CLQN DQN 0 50f
* the tank's routing to the coil and the banks (as in the top level): 40 fF a side
CWTP TP 0 40f
CWTN TN 0 40f

RBON1 SHI BON1 1k
RBON2 SHI BON2 1k
RBON3 SHI BON3 1k
RBON4 SHI BON4 1k
RBON5 SHI BON5 1k
RBON6 SHI BON6 1k
RBON7 SHI BON7 1k
RLON0 SHI LON0 1k
RLON1 SHI LON1 1k
RLON2 SHI LON2 1k
RSON10 SHI SON10 1k
RSON11 SHI SON11 1k
RSON12 SHI SON12 1k
RSON20 SHI SON20 1k
RSON21 SHI SON21 1k
RSON22 SHI SON22 1k
RSON30 SHI SON30 1k
RSON31 SHI SON31 1k
RSON32 SHI SON32 1k
RSON40 SHI SON40 1k
RSON41 SHI SON41 1k
RSON42 SHI SON42 1k
RSON50 SHI SON50 1k
RSON51 SHI SON51 1k
RSON52 SHI SON52 1k
RSON60 SHI SON60 1k
RSON61 SHI SON61 1k
RSON62 SHI SON62 1k
RSON70 SHI SON70 1k
RSON71 SHI SON71 1k
RSON72 SHI SON72 1k
RBOFF1 SLO BOFF1 1k
RBOFF2 SLO BOFF2 1k
RBOFF3 SLO BOFF3 1k
RBOFF4 SLO BOFF4 1k
RBOFF5 SLO BOFF5 1k
RBOFF6 SLO BOFF6 1k
RBOFF7 SLO BOFF7 1k
RLOFF0 SLO LOFF0 1k
RLOFF1 SLO LOFF1 1k
RLOFF2 SLO LOFF2 1k
RSOFF10 SLO SOFF10 1k
RSOFF11 SLO SOFF11 1k
RSOFF12 SLO SOFF12 1k
RSOFF20 SLO SOFF20 1k
RSOFF21 SLO SOFF21 1k
RSOFF22 SLO SOFF22 1k
RSOFF30 SLO SOFF30 1k
RSOFF31 SLO SOFF31 1k
RSOFF32 SLO SOFF32 1k
RSOFF40 SLO SOFF40 1k
RSOFF41 SLO SOFF41 1k
RSOFF42 SLO SOFF42 1k
RSOFF50 SLO SOFF50 1k
RSOFF51 SLO SOFF51 1k
RSOFF52 SLO SOFF52 1k
RSOFF60 SLO SOFF60 1k
RSOFF61 SLO SOFF61 1k
RSOFF62 SLO SOFF62 1k
RSOFF70 SLO SOFF70 1k
RSOFF71 SLO SOFF71 1k
RSOFF72 SLO SOFF72 1k
RVON1 SHI VON1 1k
RVON2 SHI VON2 1k
RVON3 SHI VON3 1k
RVON4 SHI VON4 1k
RVON5 SHI VON5 1k
RVON6 SHI VON6 1k
RVON7 SHI VON7 1k
RVOFF1 SLO VOFF1 1k
RVOFF2 SLO VOFF2 1k
RVOFF3 SLO VOFF3 1k
RVOFF4 SLO VOFF4 1k
RVOFF5 SLO VOFF5 1k
RVOFF6 SLO VOFF6 1k
RVOFF7 SLO VOFF7 1k

* a copy of the core's VBN resistor XRB (rppd 0.5/5.4 um) carrying 100 uA: its
* resistance at the corner
IRB 0 RBX 100u
XRBC RBX 0 0 rppd w=0.5u l=5.4u
* kick: the tank starts 0.6 V differential; the divider's latches get a defined start (M1)
.ic v(tp)=0.9 v(tn)=0.3 v(dqp)={vdd} v(dqn)={vdd-0.4}

.control
set wr_singlescale
save tp tn xcore.tail xcore.gn1 xcore.gn2 xcore.vbn vdd rbx vddc#branch
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xvar.$v:dsubw vj=0.3357
end
* --- operating point (balanced, before oscillation) ---
op
let vcm = (v(tp) + v(tn))/2
let vsg = v(vdd) - vcm
let vgs = (v(xcore.gn1) + v(xcore.gn2))/2 - v(xcore.tail)
let vds = v(xcore.tail)
let rxrb = v(rbx)/100u
let itl = (-i(vddc) - (v(vdd) - v(xcore.vbn))/rxrb)*1e3
let vddv = v(vdd)
echo "vdd_v = $&vddv"
echo "vsg_p_dc_v = $&vsg"
echo "vgs_n_dc_v = $&vgs"
echo "vds_tail_dc_v = $&vds"
echo "i_tail_dc_ma = $&itl"
echo "vcm_tank_dc_v = $&vcm"
destroy all
* --- steady oscillation: kick, 42 ns of settling, then 30 whole periods ---
tran 5p 60n
let vcmw = (v(tp) + v(tn))/2
let vdw = v(tp) - v(tn)
let vgw = (v(xcore.gn1) + v(xcore.gn2))/2 - v(xcore.tail)
let vgd = v(xcore.gn2) - v(xcore.gn1)
let vtw = v(xcore.tail)
let rxrb = v(rbx)/100u
let itw = (-i(vddc) - (v(vdd) - v(xcore.vbn))/rxrb)*1e3
* every measure starts from an impossible value, so one that fails is caught
let ta = -1
let tm = -1
let tb = -1
meas tran ta when vdw=0 rise=1 td=42n >> meas.log
meas tran tm when vdw=0 rise=16 td=42n >> meas.log
meas tran tb when vdw=0 rise=31 td=42n >> meas.log
let ok = (ta gt 0) and (tm gt ta) and (tb gt tm)
if ok
  let vcm = -1
  let vgs = -1
  let vds = -1
  let itl = -1
  let pp1 = -1
  let pp2 = -1
  let ppg = -1
  let vddm = -1
  meas tran vcm avg vcmw from=$&ta to=$&tb >> meas.log
  meas tran vgs avg vgw from=$&ta to=$&tb >> meas.log
  meas tran vds avg vtw from=$&ta to=$&tb >> meas.log
  meas tran itl avg itw from=$&ta to=$&tb >> meas.log
  meas tran vddm avg v(vdd) from=$&ta to=$&tb >> meas.log
  meas tran pp1 pp vdw from=$&ta to=$&tm >> meas.log
  meas tran pp2 pp vdw from=$&tm to=$&tb >> meas.log
  meas tran ppg pp vgd from=$&tm to=$&tb >> meas.log
  let ok = (vcm gt 0) and (vgs gt 0) and (vds gt 0) and (itl gt 0) and (pp1 gt 0) and (pp2 gt 0) and (ppg gt 0) and (vddm gt 0)
end
* a steady oscillation (architecture section 4): at least 0.2 V peak, the
* peak-to-peak within 1 % between the window's halves; else no figure
if ok
  let ok = (pp2 ge 0.4) and (abs(pp2 - pp1) le 0.01*pp1)
end
if ok
  let vsg = vddm - vcm
  let amp = pp2/2
  let fr = 30/(tb - ta)/1e9
  let drift = 100*(pp2 - pp1)/pp1
  let gr = ppg/pp2
  echo "vsg_p_v = $&vsg"
  echo "vgs_n_v = $&vgs"
  echo "vds_tail_v = $&vds"
  echo "i_tail_ma = $&itl"
  echo "vcm_tank_v = $&vcm"
  echo "amp_v = $&amp"
  echo "freq_ghz = $&fr"
  echo "amp_drift_pct = $&drift"
  echo "gate_ratio = $&gr"
else
  echo "headroom: no steady oscillation measured (a zero crossing or an average failed, under 0.2 V peak, or over 1 % of drift)"
  let void = measure_failed_no_figure
end
.endc
