* ip_sources: the bench-side sources of the whole IP (included by
* ip_harness.spice and ip_held.spice). Each pin is fed through a real source
* impedance:
*   supply VDD from {vdd}; IBIAS = 100 uA from a current source with 10 MOhm
*   across; VTUNE from {vtune} behind 1 kOhm (the loop filter's resistor),
*   stepping to {vtune2} at {t_vt} with a 500 ps edge, and to {vtune3} at
*   {t_vt3} (a staircase, for the kvco bench);
*   EN through a kit buffer (sg13g2_buf_2) from a 100 ps edge at {t_en}
*   (t_en = 0: enabled from the start).
* Each divider output is loaded with 50 fF (the specification's load).
* The code pins are driven by ip_codes.spice, or by the deck's own sources.
.param vtune=0.6 vtune2=vtune vtune3=vtune2 t_vt=1 t_vt3=2 t_en=0
VDD VDD 0 {vdd}
IB 0 IBIAS 100u
RIB IBIAS 0 10Meg
VVT VTS 0 PWL(0 {vtune} {t_vt} {vtune} {t_vt+500p} {vtune2} {t_vt3} {vtune2} {t_vt3+500p} {vtune3})
RVT VTS VTUNE 1k
VEN ENS 0 PWL(0 {t_en > 0 ? 0 : vdd} {max(t_en, 1p)} {t_en > 0 ? 0 : vdd} {max(t_en, 1p)+100p} {vdd})
XEND EN ENS VDD 0 sg13g2_buf_2
CP0 CODE0 0 20f
CP1 CODE1 0 20f
CP2 CODE2 0 20f
CP3 CODE3 0 20f
CP4 CODE4 0 20f
CP5 CODE5 0 20f
CLIP DIVI_P 0 50f
CLIN DIVI_N 0 50f
CLQP DIVQ_P 0 50f
CLQN DIVQ_N 0 50f
