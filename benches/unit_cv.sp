* unit_cv: on and off capacitance, on-Q and switch-node DC of the capbank's element sizes (design review R7, R3)
*
* Each element is built here exactly as in spice/capbank.spice (TP - MIM -
* NMOS switch - MIM - TN, switch nodes held by rhigh to the element's xOFF
* control, 3 fF of estimated wiring on each switch node), from the same
* sizes (spice/sizes.spice, global params): band units 1 and 7, the largest
* and the smallest gain-interval slice (1,2) and (7,0), and the three base
* LSB units. One copy of each element is on (xON at VDD, xOFF at VSS) and one
* is off (xON at VSS, xOFF at the off-bias level VOB, 0.69 VDD: design review L3); each control comes from its own source
* behind 1 kOhm. The tank nodes sit at the common mode 0.6 V, driven from two
* sources behind 10 Ohm each (AC +-0.5); the current into TP is read by a 0 V
* source, the voltage across the element at the element.
*
* Printed for each element E (from the schematic), .ac at 2.28 GHz:
*   c_on_ff_E, c_off_ff_E  differential C = Im(Y)/w, Y = i(TP)/v(TP,TN), in fF
*   q_on_E                 Im(Y)/Re(Y) when on (plan: >= 40)
*   off_on_E               c_off/c_on (plan: <= 0.20)
*   vsw_on_v_E, vsw_off_v_E  DC of the switch node (side a; the element is
*                          symmetric) when on and off (R3: VSS on, VDD off)
* and the worst of each: off_on_max, q_on_min.
* Models, corner and temperature come from signoff; .param vdd is the
* default that the corner replaces.

.param vdd=1.2
.options method=gear reltol=1e-4

* one element with its drive; pc: MIM side (um), pw: switch width (um),
* pn: fingers, pr: rhigh length (um); on = 1 puts it in
.subckt ucell pc=10 pw=10 pn=1 pr=10 on=1
VDDL VDDL 0 {vdd}
VCON SON 0 {vdd*on}
VCOF SOF 0 {0.69*vdd*(1-on)}
RCON SON XON 1k
RCOF SOF XOFF 1k
VP SP 0 DC 0.6 AC 0.5
VN SN 0 DC 0.6 AC -0.5
RSP SP TPS 10
RSN SN TN 10
VIP TPS TP 0
XCP TP A cap_cmim w={pc*1u} l={pc*1u}
XCN TN B cap_cmim w={pc*1u} l={pc*1u}
XM A XON B 0 sg13_lv_nmos w={pw*1u} l=0.13u ng={pn}
XRA A XOFF 0 rhigh w=0.5u l={pr*1u}
XRB B XOFF 0 rhigh w=0.5u l={pr*1u}
CA A 0 3f $ estimated wiring (nyatank/sizing.py SWITCH_WIRE; the drawn bank is extracted)
CB B 0 3f $ estimated wiring (nyatank/sizing.py SWITCH_WIRE; the drawn bank is extracted)
.ends ucell

* band unit 1 (largest)
Xu1_on ucell pc={cu1} pw={wu1} pn={nu1} pr={ru1} on=1
Xu1_off ucell pc={cu1} pw={wu1} pn={nu1} pr={ru1} on=0
* band unit 7 (smallest band unit)
Xu7_on ucell pc={cu7} pw={wu7} pn={nu7} pr={ru7} on=1
Xu7_off ucell pc={cu7} pw={wu7} pn={nu7} pr={ru7} on=0
* slice (1,2), the largest slice
Xs12_on ucell pc={cs12} pw={ws12} pn={ns12} pr={rs12} on=1
Xs12_off ucell pc={cs12} pw={ws12} pn={ns12} pr={rs12} on=0
* slice (7,0), the smallest slice
Xs70_on ucell pc={cs70} pw={ws70} pn={ns70} pr={rs70} on=1
Xs70_off ucell pc={cs70} pw={ws70} pn={ns70} pr={rs70} on=0
* LSB unit 0
Xl0_on ucell pc={cl0} pw={wl0} pn={nl0} pr={rl0} on=1
Xl0_off ucell pc={cl0} pw={wl0} pn={nl0} pr={rl0} on=0
* LSB unit 1
Xl1_on ucell pc={cl1} pw={wl1} pn={nl1} pr={rl1} on=1
Xl1_off ucell pc={cl1} pw={wl1} pn={nl1} pr={rl1} on=0
* LSB unit 2
Xl2_on ucell pc={cl2} pw={wl2} pn={nl2} pr={rl2} on=1
Xl2_off ucell pc={cl2} pw={wl2} pn={nl2} pr={rl2} on=0

.control
set wr_singlescale
op
foreach e u1 u7 s12 s70 l0 l1 l2
  let vsn_{$e} = v(x{$e}_on.a)
  let vsf_{$e} = v(x{$e}_off.a)
end
ac lin 1 2.28G 2.28G
let offmax = -1
let qmin = 1e9
foreach e u1 u7 s12 s70 l0 l1 l2
  let y1 = i(v.x{$e}_on.vip)/(v(x{$e}_on.tp) - v(x{$e}_on.tn))
  let y0 = i(v.x{$e}_off.vip)/(v(x{$e}_off.tp) - v(x{$e}_off.tn))
  let con = real(imag(y1)/(2*3.14159265358979*2.28e9)*1e15)
  let cof = real(imag(y0)/(2*3.14159265358979*2.28e9)*1e15)
  let qon = real(imag(y1)/real(y1))
  let rat = cof/con
  let vsn = op1.vsn_{$e}
  let vsf = op1.vsf_{$e}
  echo "c_on_ff_{$e} = $&con"
  echo "c_off_ff_{$e} = $&cof"
  echo "q_on_{$e} = $&qon"
  echo "off_on_{$e} = $&rat"
  echo "vsw_on_v_{$e} = $&vsn"
  echo "vsw_off_v_{$e} = $&vsf"
  if rat gt offmax
    let offmax = rat
  end
  if qon lt qmin
    let qmin = qon
  end
end
echo "off_on_max = $&offmax"
echo "q_on_min = $&qmin"
.endc
