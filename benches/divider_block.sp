divider_block: buffer + divider from a tank-like differential sine
* Design bench for spice/buffer.spice and spice/divider.spice (not a locked
* row). The tank is stood in for by a differential sine, CM 0.6 V, through
* 200 Ohm a side (the tank's impedance); the buffer clocks the divider, whose
* four outputs each carry the specification's 50 fF. IREF currents come from
* bench sources with 1 MOhm across them. The master latch gets a defined start
* (.ic) so the run never sits in the symmetric state.
* Prints (name = number): fin_ghz, fck_ghz, fout_i_ghz, fout_q_ghz;
* ratio_i, ratio_q (input frequency over 40 periods at the tank side over
* output frequency over 20 periods); duty_i_pct, duty_q_pct (high time of
* the differential output, mean over those 20 periods); amp_i_v, amp_q_v,
* ck_amp_v (differential peaks of the outputs and the clock); i_buf_ma,
* i_div_ma (mean supply currents, IREF not included); i_tail_buf_ma,
* i_tail_master_ma, i_tail_slave_ma (mean drain currents of the three tails,
* saved as the kit's PSP instances' ids; plain ngspice or signoff sim
* --schematic, whose device names are the schematic's); meas_fail (count of
* measures that did not run, plus 1 if an output or the clock is under
* 0.2 V differential peak). Any non-zero meas_fail voids the run, and then
* ratio and duty print 0.
* Parameters: vdd, fin (Hz), vpk (single-ended peak, V; 0.45 = 0.9 V diff).
* Plain ngspice runs it at 27 C unless a .temp is added; signoff sets the
* corner's temperature itself.

* --- models and cells (a signoff run supplies its own and drops these) ---
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include spice/buffer.spice
.include spice/divider.spice
* --- end of models and cells ---

.param vdd=1.2 fin=3.2e9 vpk=0.45
* settling before any measure: 4 ns (the measures below start at 4e-9)
.param tset=4n
.param tstop={tset + 46/fin}
.option method=gear reltol=1e-4

* supplies: one per block so each block's current reads alone
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
* enable through 1 kOhm from the divider's supply
REN vddd en 1k

* bias currents (the bias block's PMOS mirror outputs), 1 MOhm across each
IBR 0 bref 50u
RBR bref 0 1Meg
IDR 0 dref 100u
RDR dref 0 1Meg

* tank stand-in: differential sine, CM 0.6 V, 200 Ohm a side
VTP tps 0 SIN(0.6 {vpk} {fin} 0 0 0)
VTN tns 0 SIN(0.6 {vpk} {fin} 0 0 180)
RTP tps tp 200
RTN tns tn 200

XBUF tp tn ckp ckn vddb 0 bref en buffer
XDIV ckp ckn dip din dqp dqn vddd 0 dref en divider

* the specification's load on each divider output
CLIP dip 0 50f
CLIN din 0 50f
CLQP dqp 0 50f
CLQN dqn 0 50f

* defined start of the master latch (design review M1)
.ic v(dqp)={vdd} v(dqn)={vdd-0.4}

.save @n.xbuf.xmt.nsg13_lv_nmos[ids] @n.xdiv.xm7.nsg13_lv_nmos[ids] @n.xdiv.xs7.nsg13_lv_nmos[ids]
+ v(tp) v(tn) v(ckp) v(ckn) v(dip) v(din) v(dqp) v(dqn) i(vddb) i(vddd)
.tran 2p {tstop} 0 4p

.control
set num_threads=1
run
let di = v(dip) - v(din)
let dq = v(dqp) - v(dqn)
let dck = v(ckp) - v(ckn)
let din_ = v(tp) - v(tn)
let fail = 0
* every measure is preset to a sentinel; one that did not run leaves it, is
* counted in meas_fail, and its interval is set to 1 s so that the figures
* made from it read near 0 instead of going undefined
let k = 1
let hi_i = 0
let hi_q = 0
* clock and input frequency over 40 clock periods
let t0 = -1
let t1 = -1
meas tran t0 when dck=0 rise=1 from=4e-9
meas tran t1 when dck=0 rise=41 from=4e-9
if t0 < 0 | t1 <= t0
  let fail = fail + 1
  let t1 = t0 + 1
end
let fck = 40/(t1 - t0)
let u0 = -1
let u1 = -1
meas tran u0 when din_=0 rise=1 from=4e-9
meas tran u1 when din_=0 rise=41 from=4e-9
if u0 < 0 | u1 <= u0
  let fail = fail + 1
  let u1 = u0 + 1
end
let fin_m = 40/(u1 - u0)
* outputs: 20 periods each, duty from every period
let r1 = -1
let r21 = -1
meas tran r1 when di=0 rise=1 from=4e-9
meas tran r21 when di=0 rise=21 from=4e-9
if r1 < 0 | r21 <= r1
  let fail = fail + 1
  let r21 = r1 + 1
end
let ti = (r21 - r1)/20
let q1 = -1
let q21 = -1
meas tran q1 when dq=0 rise=1 from=4e-9
meas tran q21 when dq=0 rise=21 from=4e-9
if q1 < 0 | q21 <= q1
  let fail = fail + 1
  let q21 = q1 + 1
end
let tq = (q21 - q1)/20
* high time of each period: first fall after each rise
while k <= 20
  let rr = -1
  let ff = -1
  meas tran rr when di=0 rise=$&k from=4e-9
  meas tran ff when di=0 fall=1 from=$&rr
  if rr < 0 | ff <= rr
    let fail = fail + 1
  end
  let hi_i = hi_i + (ff - rr)
  let rr = -1
  let ff = -1
  meas tran rr when dq=0 rise=$&k from=4e-9
  meas tran ff when dq=0 fall=1 from=$&rr
  if rr < 0 | ff <= rr
    let fail = fail + 1
  end
  let hi_q = hi_q + (ff - rr)
  let k = k + 1
end
meas tran ai max di from=4e-9
meas tran bi min di from=4e-9
meas tran aq max dq from=4e-9
meas tran bq min dq from=4e-9
meas tran ack max dck from=4e-9
meas tran bck min dck from=4e-9
meas tran ib avg i(vddb) from=4e-9
meas tran id avg i(vddd) from=4e-9
let fout_i = 1/ti
let fout_q = 1/tq
* the ratio is taken against the tank-side input: with no clock the divider
* free-runs and kicks its own second harmonic back onto the clock nets, so a
* ratio against the clock nets reads 2 there
let ratio_i = fin_m/fout_i
let ratio_q = fin_m/fout_q
let duty_i = 100*hi_i/(20*ti)
let duty_q = 100*hi_q/(20*tq)
let amp_i = (ai - bi)/2
let amp_q = (aq - bq)/2
* a dead or collapsing divider still crosses zero at f/2 with a few mV of
* clock feed-through: below 0.2 V differential peak no figure counts
if amp_i < 0.2 | amp_q < 0.2
  let fail = fail + 1
end
let ckamp = (ack - bck)/2
if ckamp < 0.2
  let fail = fail + 1
end
* a void run prints 0 for ratio and duty, so that no row on them can pass
* from a dead or free-running divider (its zero crossings still give ~2 and
* ~50 %)
if fail > 0
  let ratio_i = 0
  let ratio_q = 0
  let duty_i = 0
  let duty_q = 0
end
let ibm = -1000*ib
let idm = -1000*id
let fin_g = fin_m/1e9
let fck_g = fck/1e9
let foi_g = fout_i/1e9
let foq_g = fout_q/1e9
meas tran itb avg @n.xbuf.xmt.nsg13_lv_nmos[ids] from=4e-9
meas tran itm avg @n.xdiv.xm7.nsg13_lv_nmos[ids] from=4e-9
meas tran its avg @n.xdiv.xs7.nsg13_lv_nmos[ids] from=4e-9
let itb_ma = 1000*itb
let itm_ma = 1000*itm
let its_ma = 1000*its
echo "fin_ghz = $&fin_g"
echo "fck_ghz = $&fck_g"
echo "fout_i_ghz = $&foi_g"
echo "fout_q_ghz = $&foq_g"
echo "ratio_i = $&ratio_i"
echo "ratio_q = $&ratio_q"
echo "duty_i_pct = $&duty_i"
echo "duty_q_pct = $&duty_q"
echo "amp_i_v = $&amp_i"
echo "amp_q_v = $&amp_q"
echo "ck_amp_v = $&ckamp"
echo "i_buf_ma = $&ibm"
echo "i_div_ma = $&idm"
echo "i_tail_buf_ma = $&itb_ma"
echo "i_tail_master_ma = $&itm_ma"
echo "i_tail_slave_ma = $&its_ma"
echo "meas_fail = $&fail"
.endc
.end
