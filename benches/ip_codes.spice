* ip_codes: the code pins, from {code}, stepping to {code2} at {t_code}, each
* from a source with a 100 ps edge behind 1 kOhm (with ip_harness's 20 fF pin
* load).
.param code=0 code2=code t_code=1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param n0={code2-2*floor(code2/2)} n1={floor(code2/2)-2*floor(code2/4)} n2={floor(code2/4)-2*floor(code2/8)}
.param n3={floor(code2/8)-2*floor(code2/16)} n4={floor(code2/16)-2*floor(code2/32)} n5={floor(code2/32)-2*floor(code2/64)}
VC0 CS0 0 PWL(0 {vdd*b0} {t_code} {vdd*b0} {t_code+100p} {vdd*n0})
VC1 CS1 0 PWL(0 {vdd*b1} {t_code} {vdd*b1} {t_code+100p} {vdd*n1})
VC2 CS2 0 PWL(0 {vdd*b2} {t_code} {vdd*b2} {t_code+100p} {vdd*n2})
VC3 CS3 0 PWL(0 {vdd*b3} {t_code} {vdd*b3} {t_code+100p} {vdd*n3})
VC4 CS4 0 PWL(0 {vdd*b4} {t_code} {vdd*b4} {t_code+100p} {vdd*n4})
VC5 CS5 0 PWL(0 {vdd*b5} {t_code} {vdd*b5} {t_code+100p} {vdd*n5})
RC0 CS0 CODE0 1k
RC1 CS1 CODE1 1k
RC2 CS2 CODE2 1k
RC3 CS3 CODE3 1k
RC4 CS4 CODE4 1k
RC5 CS5 CODE5 1k
