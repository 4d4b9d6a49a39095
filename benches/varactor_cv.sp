* varactor_cv: C-V and Q of the main svaricap pair, and its large-signal tuning slope (design review M6, R9)
*
* The main varactor pair of the varbank alone (sg13_hv_svaricap, size from
* spice/sizes.spice: w = vmw, l = vml, Nx = vmnx), gates G1/G2 on the two tank
* nodes TP/TN, well W on VTUNE behind 1 kOhm (the loop filter's resistor),
* substrate at VSS. The tank nodes are driven from two sources, each behind
* 10 Ohm, which hold their common mode VCM; the current into TP is read by a
* 0 V source, and the voltage across the pair at the device itself.
* One copy of this cell (subckt vcell below) for each VCM and VTUNE, so one
* .ac and one .tran serve every point (ngspice can't sweep an .ac).
*
* Small signal (.ac at 2.5 GHz, differential drive +-0.5): Y = i(TP)/v(TP,TN);
*   c_ff_cmX_vtY  = Im(Y)/w in fF (the differential C that the tank sees),
*   q_cmX_vtY     = Im(Y)/Re(Y),
*   at VCM = 0.6, 0.7 and 0.8 V and VTUNE = 0 to 1.2 V in 0.1 V steps
*   (gate-to-well voltage VCM - VTUNE); Q printed at VCM = 0.7 V.
*   slope_ss_rel_per_v: -(C(0.65) - C(0.55))/0.1 V / C(0.6), small signal.
* Large signal (tran): a 2.5 GHz sine of 0.8 V differential peak (the tank's
*   swing) on the common mode, 10 periods, the last 8 used; the fundamental
*   of current and voltage at the device (Fourier integrals over whole
*   periods) give C_eff = Im(I1/V1)/w at VTUNE = 0.55 and 0.65 V:
*   ceff_ff_cmX_vt0p55, ceff_ff_cmX_vt0p65, and
*   slope_rel_per_v_cmX = -(C_eff(0.65) - C_eff(0.55))/0.1 V / C_eff mean
*   (the fall of C per volt of VTUNE, relative; positive in the design's
*   direction: frequency rises with VTUNE). slope_rel_per_v is the one at
*   VCM = 0.7 V, near the tank's common mode in oscillation at tt
*   (headroom bench). vdrive_pk_v: the fundamental's differential peak at the
*   device (it should read near 0.8).
*   The plan needs slope >= 0.18/V; below 0.15/V the plan changes.
* The varactors' well diode gets the kit's fix before the first analysis
* (vj = 0.3357 V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub
* diode vj parameter in size to allow 125degC"), on every copy.
* A measure that fails voids the run (no stale value is printed).
* Models, corner and temperature come from signoff; .param vdd is the
* default that the corner replaces (unused here but for the well's range).

.param vdd=1.2
.options method=gear reltol=1e-4

* the pair on its own common mode VCM and well voltage VT; the drive is
* +-0.5 V for .ac and a 2.5 GHz sine of 0.4 V a side (0.8 V differential peak)
* for .tran
.subckt vcell vcm=0.7 vt=0.6
VVT VTS 0 {vt}
RVT VTS W 1k
VP SP 0 DC {vcm} AC 0.5 SIN({vcm} 0.4 2.5G 0 0 0)
VN SN 0 DC {vcm} AC -0.5 SIN({vcm} 0.4 2.5G 0 0 180)
RSP SP TPS 10
RSN SN TN 10
VIP TPS TP 0
XVM TP W TN 0 sg13_hv_svaricap w={vmw*1u} l={vml*1u} Nx={vmnx}
.ends vcell

Xcm0p6_vt0p0 vcell vcm=0.6 vt=0.0
Xcm0p6_vt0p1 vcell vcm=0.6 vt=0.1
Xcm0p6_vt0p2 vcell vcm=0.6 vt=0.2
Xcm0p6_vt0p3 vcell vcm=0.6 vt=0.3
Xcm0p6_vt0p4 vcell vcm=0.6 vt=0.4
Xcm0p6_vt0p5 vcell vcm=0.6 vt=0.5
Xcm0p6_vt0p6 vcell vcm=0.6 vt=0.6
Xcm0p6_vt0p7 vcell vcm=0.6 vt=0.7
Xcm0p6_vt0p8 vcell vcm=0.6 vt=0.8
Xcm0p6_vt0p9 vcell vcm=0.6 vt=0.9
Xcm0p6_vt1p0 vcell vcm=0.6 vt=1.0
Xcm0p6_vt1p1 vcell vcm=0.6 vt=1.1
Xcm0p6_vt1p2 vcell vcm=0.6 vt=1.2
Xcm0p6_vt0p55 vcell vcm=0.6 vt=0.55
Xcm0p6_vt0p65 vcell vcm=0.6 vt=0.65
Xcm0p7_vt0p0 vcell vcm=0.7 vt=0.0
Xcm0p7_vt0p1 vcell vcm=0.7 vt=0.1
Xcm0p7_vt0p2 vcell vcm=0.7 vt=0.2
Xcm0p7_vt0p3 vcell vcm=0.7 vt=0.3
Xcm0p7_vt0p4 vcell vcm=0.7 vt=0.4
Xcm0p7_vt0p5 vcell vcm=0.7 vt=0.5
Xcm0p7_vt0p6 vcell vcm=0.7 vt=0.6
Xcm0p7_vt0p7 vcell vcm=0.7 vt=0.7
Xcm0p7_vt0p8 vcell vcm=0.7 vt=0.8
Xcm0p7_vt0p9 vcell vcm=0.7 vt=0.9
Xcm0p7_vt1p0 vcell vcm=0.7 vt=1.0
Xcm0p7_vt1p1 vcell vcm=0.7 vt=1.1
Xcm0p7_vt1p2 vcell vcm=0.7 vt=1.2
Xcm0p7_vt0p55 vcell vcm=0.7 vt=0.55
Xcm0p7_vt0p65 vcell vcm=0.7 vt=0.65
Xcm0p8_vt0p0 vcell vcm=0.8 vt=0.0
Xcm0p8_vt0p1 vcell vcm=0.8 vt=0.1
Xcm0p8_vt0p2 vcell vcm=0.8 vt=0.2
Xcm0p8_vt0p3 vcell vcm=0.8 vt=0.3
Xcm0p8_vt0p4 vcell vcm=0.8 vt=0.4
Xcm0p8_vt0p5 vcell vcm=0.8 vt=0.5
Xcm0p8_vt0p6 vcell vcm=0.8 vt=0.6
Xcm0p8_vt0p7 vcell vcm=0.8 vt=0.7
Xcm0p8_vt0p8 vcell vcm=0.8 vt=0.8
Xcm0p8_vt0p9 vcell vcm=0.8 vt=0.9
Xcm0p8_vt1p0 vcell vcm=0.8 vt=1.0
Xcm0p8_vt1p1 vcell vcm=0.8 vt=1.1
Xcm0p8_vt1p2 vcell vcm=0.8 vt=1.2
Xcm0p8_vt0p55 vcell vcm=0.8 vt=0.55
Xcm0p8_vt0p65 vcell vcm=0.8 vt=0.65

.control
set wr_singlescale
foreach c xcm0p6_vt0p0 xcm0p6_vt0p1 xcm0p6_vt0p2 xcm0p6_vt0p3 xcm0p6_vt0p4 xcm0p6_vt0p5 xcm0p6_vt0p6 xcm0p6_vt0p7 xcm0p6_vt0p8 xcm0p6_vt0p9 xcm0p6_vt1p0 xcm0p6_vt1p1 xcm0p6_vt1p2 xcm0p6_vt0p55 xcm0p6_vt0p65 xcm0p7_vt0p0 xcm0p7_vt0p1 xcm0p7_vt0p2 xcm0p7_vt0p3 xcm0p7_vt0p4 xcm0p7_vt0p5 xcm0p7_vt0p6 xcm0p7_vt0p7 xcm0p7_vt0p8 xcm0p7_vt0p9 xcm0p7_vt1p0 xcm0p7_vt1p1 xcm0p7_vt1p2 xcm0p7_vt0p55 xcm0p7_vt0p65 xcm0p8_vt0p0 xcm0p8_vt0p1 xcm0p8_vt0p2 xcm0p8_vt0p3 xcm0p8_vt0p4 xcm0p8_vt0p5 xcm0p8_vt0p6 xcm0p8_vt0p7 xcm0p8_vt0p8 xcm0p8_vt0p9 xcm0p8_vt1p0 xcm0p8_vt1p1 xcm0p8_vt1p2 xcm0p8_vt0p55 xcm0p8_vt0p65
  altermod {$c}.xvm:dsubw vj=0.3357
end
* ---------- small signal at 2.5 GHz ----------
ac lin 1 2.5G 2.5G
foreach cm cm0p6 cm0p7 cm0p8
  foreach vt vt0p0 vt0p1 vt0p2 vt0p3 vt0p4 vt0p5 vt0p6 vt0p7 vt0p8 vt0p9 vt1p0 vt1p1 vt1p2 vt0p55 vt0p65
    let y = i(v.x{$cm}_{$vt}.vip)/(v(x{$cm}_{$vt}.tp) - v(x{$cm}_{$vt}.tn))
    let cf_{$cm}_{$vt} = real(imag(y)/(2*3.14159265358979*2.5e9)*1e15)
    let q_{$cm}_{$vt} = real(imag(y)/real(y))
  end
end
foreach cm cm0p6 cm0p7 cm0p8
  foreach vt vt0p0 vt0p1 vt0p2 vt0p3 vt0p4 vt0p5 vt0p6 vt0p7 vt0p8 vt0p9 vt1p0 vt1p1 vt1p2
    let x = cf_{$cm}_{$vt}
    echo "c_ff_{$cm}_{$vt} = $&x"
  end
end
foreach vt vt0p0 vt0p1 vt0p2 vt0p3 vt0p4 vt0p5 vt0p6 vt0p7 vt0p8 vt0p9 vt1p0 vt1p1 vt1p2
  let x = q_cm0p7_{$vt}
  echo "q_cm0p7_{$vt} = $&x"
end
let sss = -(cf_cm0p7_vt0p65 - cf_cm0p7_vt0p55)/0.1/((cf_cm0p7_vt0p65 + cf_cm0p7_vt0p55)/2)
echo "slope_ss_rel_per_v = $&sss"
* ---------- large signal: 10 periods, Fourier over the last 8 ----------
tran 1p 4n
let ok = 1
foreach cm cm0p6 cm0p7 cm0p8
  foreach vt vt0p55 vt0p65
    let ii = i(v.x{$cm}_{$vt}.vip)
    let vv = v(x{$cm}_{$vt}.tp) - v(x{$cm}_{$vt}.tn)
    let co = cos(2*3.14159265358979*2.5e9*time)
    let si = sin(2*3.14159265358979*2.5e9*time)
    let ic = ii*co
    let is = ii*si
    let vc = vv*co
    let vs = vv*si
    let ai = 0
    let bi = 0
    let av = 0
    let bv = 0
    meas tran ai integ ic from=0.8n to=4n >> meas.log
    meas tran bi integ is from=0.8n to=4n >> meas.log
    meas tran av integ vc from=0.8n to=4n >> meas.log
    meas tran bv integ vs from=0.8n to=4n >> meas.log
    if (ai eq 0) or (bi eq 0) or (av eq 0) or (bv eq 0)
      let ok = 0
    end
    let ce_{$cm}_{$vt} = (ai*bv - bi*av)/(av*av + bv*bv)/(2*3.14159265358979*2.5e9)*1e15
    let vpk_{$cm}_{$vt} = 2/3.2e-9*sqrt(av*av + bv*bv)
  end
end
if ok
  foreach cm cm0p6 cm0p7 cm0p8
    let c1 = ce_{$cm}_vt0p55
    let c2 = ce_{$cm}_vt0p65
    let sl = -(c2 - c1)/0.1/((c1 + c2)/2)
    echo "ceff_ff_{$cm}_vt0p55 = $&c1"
    echo "ceff_ff_{$cm}_vt0p65 = $&c2"
    echo "slope_rel_per_v_{$cm} = $&sl"
  end
  let c1 = ce_cm0p7_vt0p55
  let c2 = ce_cm0p7_vt0p65
  let sl = -(c2 - c1)/0.1/((c1 + c2)/2)
  let vpk = vpk_cm0p7_vt0p55
  echo "slope_rel_per_v = $&sl"
  echo "vdrive_pk_v = $&vpk"
else
  echo "varactor_cv: a Fourier integral failed; no large-signal figure"
  let void = measure_failed_no_figure
end
.endc
