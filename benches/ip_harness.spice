* ip_harness: the whole IP with its bench-side sources (included by the
* whole-IP decks). Each pin is fed through a real source impedance:
*   supply VDD from {vdd}; IBIAS = 100 uA from a current source with 10 MOhm
*   across; VTUNE from {vtune} behind 1 kOhm (the loop filter's resistor);
*   code pins from {code} behind 1 kOhm with 20 fF of pin load;
*   EN through a kit buffer (sg13g2_buf_2) from a 100 ps edge at {t_en}
*   (a deck that starts enabled sets t_en = 0).
* Each divider output is loaded with 50 fF (the specification's load).
* The deck sets code, vtune, t_en and its analysis; the divider's latches get a
* defined start (design review M1) from the deck's .ic.
.include ../spice/nyatank.spice
.param code=0 vtune=0.6 t_en=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
XDUT VDD 0 EN IBIAS VTUNE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DIVI_P DIVI_N DIVQ_P DIVQ_N nyatank
VDD VDD 0 {vdd}
IB 0 IBIAS 100u
RIB IBIAS 0 10Meg
VVT VTS 0 {vtune}
RVT VTS VTUNE 1k
VEN ENS 0 PWL(0 {t_en > 0 ? 0 : vdd} {t_en} {t_en > 0 ? 0 : vdd} {t_en+100p} {vdd})
XEND EN ENS VDD 0 sg13g2_buf_2
VC0 CS0 0 {vdd*b0}
VC1 CS1 0 {vdd*b1}
VC2 CS2 0 {vdd*b2}
VC3 CS3 0 {vdd*b3}
VC4 CS4 0 {vdd*b4}
VC5 CS5 0 {vdd*b5}
RC0 CS0 CODE0 1k
RC1 CS1 CODE1 1k
RC2 CS2 CODE2 1k
RC3 CS3 CODE3 1k
RC4 CS4 CODE4 1k
RC5 CS5 CODE5 1k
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
