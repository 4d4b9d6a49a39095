* ip_harness: the whole IP with its bench-side sources (included by the
* whole-IP decks). Each pin is fed through a real source impedance:
*   supply VDD from {vdd}; IBIAS = 100 uA from a current source with 10 MOhm
*   across; VTUNE from {vtune} behind 1 kOhm (the loop filter's resistor),
*   stepping to {vtune2} at {t_vt} with a 500 ps edge;
*   EN through a kit buffer (sg13g2_buf_2) from a 100 ps edge at {t_en}
*   (t_en = 0: enabled from the start).
* Each divider output is loaded with 50 fF (the specification's load).
* The code pins are driven by ip_codes.spice, or by the deck's own sources.
* The deck sets the parameters and its analysis; the divider's latches get a
* defined start (design review M1) from the deck's .ic.
.include ../spice/nyatank.spice
.param vtune=0.6 vtune2=vtune t_vt=1 t_en=0
XDUT VDD 0 EN IBIAS VTUNE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DIVI_P DIVI_N DIVQ_P DIVQ_N nyatank
VDD VDD 0 {vdd}
IB 0 IBIAS 100u
RIB IBIAS 0 10Meg
VVT VTS 0 PWL(0 {vtune} {t_vt} {vtune} {t_vt+500p} {vtune2})
RVT VTS VTUNE 1k
VEN ENS 0 PWL(0 {t_en > 0 ? 0 : vdd} {t_en} {t_en > 0 ? 0 : vdd} {t_en+100p} {vdd})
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
