* core_gneg: the core's small-signal differential conductance across TP-TN at
* 2.3 GHz (code 0, the lowest frequency and the largest tank loss), on the core
* alone, as drawn once it is extracted.
* Bias as in the IP: IREF 600 uA (the bias block's ICORE) from a current
* source with 10 MOhm across;
* EN at VDD; PRE at 0 (pre-charge over, the switch open); IPRE to VSS through
* 1 MOhm (the bias block's IPRE source is off). The tank nodes are joined
* through 1 H, as the coil joins them at DC, so the core sets its own common
* mode; an AC current of 1 A is driven into TP and out of TN, and the
* differential admittance is I/(v(tp) - v(tn)).
* Printed: gneg_ms = -Re(Y) in mS (positive when the core gives energy),
* cdiff_ff = Im(Y)/(2 pi f) in fF (the core's differential capacitance, with
* its wiring once drawn), vcm_v (tank common mode), vtail_v (tail node),
* gate_ratio_ac = |v(GN2) - v(GN1)| / |v(TP) - v(TN)| at 2.3 GHz (the share of
* the tank's swing that the coupling caps bring to the NMOS gates, small
* signal; the headroom bench reads it in the oscillation, design review D2).
* Models, corner, temperature and the cell come from signoff; .param vdd is
* the default that the corner replaces.
.param vdd=1.2
VDD VDD 0 {vdd}
IREF VDD IREF 600u
RREF VDD IREF 10Meg
VEN EN 0 {vdd}
VPRE PRE 0 0
RPRE IPRE 0 1Meg
LDC TP TN 1
IAC TN TP dc 0 ac 1
xcore TP TN VDD 0 IREF IPRE PRE EN core
.control
op
let vcm = (v(tp) + v(tn))/2
let vt = v(xcore.tail)
echo "vcm_v = $&vcm"
echo "vtail_v = $&vt"
ac lin 1 2.3g 2.3g
let y = 1/(v(tp) - v(tn))
let gneg_ms = -real(y)*1e3
let cdiff_ff = imag(y)/(2*pi*2.3e9)*1e15
let gr = abs(v(xcore.gn2) - v(xcore.gn1))/abs(v(tp) - v(tn))
echo "gneg_ms = $&gneg_ms"
echo "cdiff_ff = $&cdiff_ff"
echo "gate_ratio_ac = $&gr"
.endc
.end
