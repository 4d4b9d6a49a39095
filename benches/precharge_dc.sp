* precharge_dc: the core's pre-charge path at DC, frozen in its pre-charge
* state (design review D4): how far the replica diode that drives the slow
* node VGT while PRE is high stands from the mirror diode that VGT follows
* once PRE lets go. That difference is the slow node's error at release; it
* then decays with the mirror filter's 2.6 us.
* The bias block and the core as in the IP: IBIAS = 100 uA from a current
* source with 10 MOhm across, EN at VDD. The pre-charge pulse is held on by
* holding the pulse timer's RC node ED at VSS (as in the first nanoseconds
* after EN rises, before it charges): PRE = EN and not ED is high, so the
* bias block's 1 mA leg feeds the replica and the core's switch joins it to
* VGT; the boost timer's node ED1 is left to settle at EN, so the boost leg
* is off, as it is from 8 ns into the pulse. The tank nodes are joined by
* 1 Ohm (the coil at DC). The buffer's and divider's bias outputs each load
* a resistor that puts their drain near the voltage of a block's diode.
* Printed: v_diode_v (the mirror diode, ICORE), v_replica_v (IPRE), v_vgt_v,
* dv_mv = V(IPRE) - V(ICORE) and abs_dv_mv = |dv_mv| (project row
* precharge_mismatch: at most 5 mV over signoff's 20 mismatch samples at tt).
* A failed operating point voids the run (no figure).
* Models, corner, temperature, seed and the cells come from signoff; .param
* vdd is the default that the corner replaces.
.param vdd=1.2
VDD VDD 0 {vdd}
IB 0 IBIAS 100u
RIB IBIAS 0 10Meg
VEN EN 0 {vdd}
* the pulse timer's RC node held at VSS: PRE stays high
VED xbias.ed 0 0
xbias IBIAS EN VDD 0 ICORE IBUF IDIV IPRE PRE VOB bias
xcore TP TN VDD 0 ICORE IPRE PRE EN core
RT TP TN 1
* the buffer's (50 uA) and divider's (100 uA) legs into about 0.5 V
RBUF IBUF 0 10k
RDIV IDIV 0 5k
.control
op
let vd = v(icore)
let vr = v(ipre)
let vg = v(xcore.vgt)
let dv = (v(ipre) - v(icore))*1e3
let adv = abs(dv)
let pre = v(pre)
echo "v_pre_v = $&pre"
echo "v_diode_v = $&vd"
echo "v_replica_v = $&vr"
echo "v_vgt_v = $&vg"
echo "dv_mv = $&dv"
echo "abs_dv_mv = $&adv"
.endc
.end
