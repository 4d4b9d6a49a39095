"""Sizing of the switched banks by the f^3 law (architecture section 2).

Kvco = (f / 2C) dC/dV and step = (f / 2C) dC both go as f^3 for a fixed dC/dV
and dC, so the tuning slope and the LSB weight that each band needs are sized
here to that band's centre frequency, and the band units are sized so that the
step across each band boundary is the step wanted there. The compensation is
sized for the bands, never for the eight measured codes.

Run `python -m nyatank.sizing` to rewrite spice/sizes.spice, the table of
sizes that the SPICE files take their values from (a generated file). The
device constants below are first-cut figures from scratch runs on the
schematic at tt (named beside each); the C-V benches in benches/ report them
again at every corner.
"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

L_COIL = 1.2e-9                # H, differential coil (spice/coil.spice)
F_LOW = 2.28e9                 # Hz, code 0 at 0.2 V: aims under 2.4 GHz with corner margin (architecture 3)
F_HIGH = 3.14e9                # Hz, code 63 at 1.0 V: aims over 3.0 GHz with corner margin
SPAN_STEPS = 2.5               # one code curve spans 2.5 steps over 0.2..1.0 V (design review R6)
V_WINDOW = 0.8                 # V, 0.2 to 1.0 V
KVCO_AT_MID = 1.05             # Kvco at 0.6 V over the window's average Kvco (scratch tt run of the svaricap pair)

# Fixed tank capacitance other than the bank's fixed MIMs, at code 63 and 0.6 V: core, varactors
# (main at 0.6 V, units parked), bank residual, wiring and the buffer's input; set so that code 63
# at 1.0 V lands near F_HIGH with the core and bank extracted (range bench, tt: 3.140 GHz in the CI
# run of bcd98d8). Its history: doc/failures.md, "Layout: capbank" item 3.
C_OTHER_FIXED = 1.081e-12
# Switched capacitance that the elements give against this file's parasitic model: the factor that
# puts code 0 at 0.2 V near F_LOW with the bank extracted (range bench, tt: 2.284 GHz, CI run of bcd98d8).
BANK_SCALE = 1.055

# cap_cmim (kit model): 1.5 fF/um^2 plus 40 aF/um of edge.
MIM_AREA = 1.5e-15             # F/um^2
MIM_EDGE = 40e-18              # F/um
MIM_MIN_SIDE = 1.2             # um, smallest MIM side used (kit rule MIM.a: 1.14 um)

# Differential switched unit (MIM, sg13_lv NMOS switch, MIM): on-C is half a MIM.
SWITCH_UM_PER_FF = 0.42        # switch width per fF of differential on-C, for on-Q >= 40 at 2.28 GHz, tt
                               # (unit_cv, schematic: 43.8 at least, CI run of bcd98d8)
SWITCH_CJ_PER_UM = 0.80e-15    # F per um of switch width on each switch node: 0.51 of the switch's
                               # junctions, 0.08 of wiring and twice the 0.108 of its own S/D stripes'
                               # coupling between its nodes (extracted bank, commit 3c630c9)
SWITCH_WIRE = 3e-15            # F, wiring of each switch node that does not grow with the switch (the
                               # smallest slice's node: 0.8 to VSS and 1.4 to its control, extracted
                               # bank, commit 3c630c9)
SWITCH_MIN_W = 1.0             # um
SWITCH_FINGER = 5.0            # um, widest finger of a switch
# Switch-node bias (design review R2, R3): an rhigh from each switch node to the element's xOFF
# control, R = TAU_NODE / (C_mim + C_par), so that every node settles alike, at most R_BIAS_MAX (a
# longer resistor's own capacitance would swamp a small slice's MIM). rhigh rather than rppd: a fifth
# of the length and capacitance for the same R. The resistors load the tank by about C_side / TAU_NODE
# (0.7 mS differential at code 63, a hand calculation). TAU_NODE = 3 ns: band unit
# 1's node, the slowest, settles with 7.9 ns in the band walk (CI run of bcd98d8), inside the 8.3 ns
# that its 50 ns holds allow (5 tau + 20 periods).
TAU_NODE = 3e-9                # s
R_BIAS_MAX = 60e3              # Ohm
RHIGH_SHEET = 1360.0           # Ohm/sq, rhigh typical
RHIGH_W = 0.5                  # um
RHIGH_C_PER_UM = 0.024e-15     # F per um of length at each end (scratch AC run: rhigh 0.5 x 80 um, 3.8 fF)

# sg13_hv_svaricap, l = 0.8 um, gates on the tank, well on VTUNE (scratch tank runs at tt,
# two w = 9.74 um Nx = 10 devices: Kvco 84 MHz/V at 0.6 V around 2.94 GHz -> 138 fF/V).
VAR_SLOPE = 0.886e-15          # F/V per um^2 of one gate's area, differential, with the tank's swing
VAR_PARK_DELTA = 0.542e-15     # F per um^2: a unit's varactor tuning at 0.6 V less parked at VDD, differential,
                               # as the band-boundary steps read it: fitted to the seven boundary steps
                               # at 0.6 V of the 64-code walk at tt (runs/walk.md of commit a5d9c24,
                               # extracted core and bank), each short of its neighbours' mean in-band
                               # step by 0.51 fF per um^2 of the unit's varactor (within 1.3 fF)
VAR_UNIT_SCALE = 1.155         # the units give less slope per area than the main pair (smaller devices, wells
                               # through transmission gates): fitted to the kvco bench (schematic, tt:
                               # 44.20 MHz/V at code 0 and 44.10 at code 63, the units 56 % of band 0's slope)
VAR_L = 0.8                    # um
VAR_W_MAX = 9.74
VAR_W_MIN = 3.74
VAR_NX_MAX = 10


def cap_at(f):
    """Differential tank capacitance that resonates with the coil at f."""
    return 1.0 / ((2 * math.pi * f) ** 2 * L_COIL)


@dataclass
class Plan:
    step: float                        # Hz, frequency step at 0.6 V
    kvco: float                        # Hz/V at 0.6 V, the same at every band
    f_mid: list                        # Hz, target frequency of each code at 0.6 V
    lsb: list = field(default_factory=list)       # w_B, F, band 0..7: LSB weight per code
    slice: dict = field(default_factory=dict)     # s_k, F, k = 1..7
    unit: dict = field(default_factory=dict)      # U_k, F, switched part of band unit k's body
    slope: list = field(default_factory=list)     # dC/dV, F/V, band 0..7
    var_unit: dict = field(default_factory=dict)  # S_k, F/V, varactor unit k


def plan():
    """Targets: codes evenly spaced at 0.6 V between the range ends less half a span."""
    step = (F_HIGH - F_LOW) / (63 + SPAN_STEPS)
    kvco = SPAN_STEPS * step / V_WINDOW * KVCO_AT_MID
    f0 = F_LOW + SPAN_STEPS / 2 * step
    p = Plan(step, kvco, [f0 + n * step for n in range(64)])
    centre = [f0 + (8 * band + 3.5) * step for band in range(8)]
    # In-band LSB weight w_B = dC per code at the band's centre; slices make up the difference (w_B = w_7 + sum_{k>B} s_k).
    p.lsb = [2 * cap_at(f) * step / f for f in centre]
    p.slice = {k: p.lsb[k - 1] - p.lsb[k] for k in range(1, 8)}
    # Tuning slope dC/dV = 2 C Kvco / f at each band's centre; unit k tunes at bands below k.
    p.slope = [2 * cap_at(f) * kvco / f for f in centre]
    p.var_unit = {k: VAR_UNIT_SCALE * (p.slope[k - 1] - p.slope[k]) for k in range(1, 8)}
    # Band boundary k (code 8k-1 to 8k): C(8k-1) - C(8k) = U_k + dCvar_k - 7 w_k, sized so that the
    # boundary step at 0.6 V equals the mean of the fourteen in-band steps of bands k-1 and k.
    for k in range(1, 8):
        f_edge = f0 + (8 * k - 0.5) * step
        wanted = 2 * cap_at(f_edge) * mean_inband_step(p, k) / f_edge
        p.unit[k] = wanted + 7 * p.lsb[k] - var_area(p.var_unit[k]) * VAR_PARK_DELTA
    return p


def inband_step(p, code):
    """Step (Hz) at 0.6 V from code to code + 1 inside a band: its LSB weight w_B at that code's
    frequency, f / (2 C) w_B (the f^3 law inside the band)."""
    f = p.f_mid[code] + 0.5 * p.step
    return f * p.lsb[code // 8] / (2 * cap_at(f))


def mean_inband_step(p, k):
    """Mean of the in-band steps of the two bands beside boundary k (bands k-1 and k, 14 steps)."""
    codes = [c for band in (k - 1, k) for c in range(8 * band, 8 * band + 7)]
    return sum(inband_step(p, c) for c in codes) / len(codes)


def var_area(slope):
    """One gate's area (um^2) of svaricap that gives this differential slope."""
    return slope / VAR_SLOPE


def var_shape(slope):
    """(w, l, Nx) of one svaricap with this slope; l shortens below the smallest w at 0.8 um."""
    area = var_area(slope)
    nx = max(1, min(VAR_NX_MAX, math.ceil(area / (VAR_W_MAX * VAR_L))))
    w = area / (VAR_L * nx)
    if w >= VAR_W_MIN:
        return round(w, 2), VAR_L, nx
    return VAR_W_MIN, round(max(0.3, area / VAR_W_MIN), 2), 1


def mim_side(c_diff_on):
    """Side (um) of each of the two square MIMs whose series pair gives c_diff_on (before the switch)."""
    c_mim = 2 * c_diff_on
    side = (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE ** 2 + 4 * MIM_AREA * c_mim)) / (2 * MIM_AREA)
    return max(MIM_MIN_SIDE, round(side, 2))


def mim_cap(side):
    return MIM_AREA * side * side + MIM_EDGE * 4 * side


def switched(delta):
    """(MIM side, switch width, switch fingers, bias rppd length), um, for a differential switched
    capacitance delta (on less off).

    Each side: the MIM (C_m) in series with its switch node's parasitic C_p (the switch's junctions,
    SWITCH_CJ_PER_UM per um, and the estimated wire load). On, the switch grounds the node for the
    differential signal: C_m / 2. Off: C_m C_p / (C_m + C_p) / 2. So delta = C_m^2 / (2 (C_m + C_p)).
    """
    c_mim = 2 * BANK_SCALE * delta
    c_par = SWITCH_WIRE
    for _ in range(50):
        width = max(SWITCH_MIN_W, c_mim / 2 * 1e15 * SWITCH_UM_PER_FF)
        length = bias_length(c_mim, c_par)
        c_par = SWITCH_WIRE + SWITCH_CJ_PER_UM * width + RHIGH_C_PER_UM * length
        got = c_mim ** 2 / (2 * (c_mim + c_par))
        c_mim *= BANK_SCALE * delta / got
    side = mim_side(c_mim / 2)
    width = max(SWITCH_MIN_W, round(mim_cap(side) / 2 * 1e15 * SWITCH_UM_PER_FF, 2))
    return side, width, fingers(width), round(bias_length(mim_cap(side), c_par), 1)


def fingers(width):
    """Fingers of a switch of this width: at most SWITCH_FINGER um each, and an odd number, so that
    its S/D stripes alternate a, b, ..., a, b and each switch node gets one outer stripe (with an
    even number both outer stripes fall on one node: design review D7)."""
    n = math.ceil(width / SWITCH_FINGER)
    return n + 1 - n % 2


def bias_length(c_mim, c_par):
    """Length (um) of the w = 0.5 um rhigh that holds a switch node carrying its MIM (c_mim) and
    its own parasitic (c_par): R = TAU_NODE / (c_mim + c_par), at most R_BIAS_MAX."""
    r_bias = min(R_BIAS_MAX, TAU_NODE / (c_mim + c_par))
    return r_bias / RHIGH_SHEET * RHIGH_W


def table(p):
    """{parameter name: value} that spice/sizes.spice defines."""
    out = {}
    for k in range(1, 8):
        out[f"cu{k}"], out[f"wu{k}"], out[f"nu{k}"], out[f"ru{k}"] = switched(p.unit[k])
        for j in range(3):
            out[f"cs{k}{j}"], out[f"ws{k}{j}"], out[f"ns{k}{j}"], out[f"rs{k}{j}"] = switched(p.slice[k] * 2 ** j)
    for j in range(3):
        out[f"cl{j}"], out[f"wl{j}"], out[f"nl{j}"], out[f"rl{j}"] = switched(p.lsb[7] * 2 ** j)
    # Fixed MIMs: two anti-parallel MIMs across the tank (top plates on opposite sides, for symmetry)
    # make up C(code 63 at 0.6 V) less all the rest.
    c_fix = cap_at(p.f_mid[63]) - C_OTHER_FIXED
    out["cfix"] = mim_side(c_fix / 4)          # each MIM is half of c_fix; mim_side takes a series pair's value
    out["vmw"], out["vml"], out["vmnx"] = var_shape(p.slope[7])
    for k in range(1, 8):
        out[f"vuw{k}"], out[f"vul{k}"], out[f"vunx{k}"] = var_shape(p.var_unit[k])
    return out


def spice_text(p):
    lines = ["* spice/sizes.spice: GENERATED by `python -m nyatank.sizing` (nyatank/sizing.py); do not edit.",
             "* Sizes of the capacitor bank and varactor bank by the f^3 law at band centres.",
             f"* step {p.step / 1e6:.2f} MHz and Kvco {p.kvco / 1e6:.1f} MHz/V at 0.6 V (targets).",
             "* cuK: MIM side (um) of band unit K's two MIMs; wuK, nuK: its switch width (um) and fingers;",
             "* ruK: length (um) of each of its two w = 0.5 um rhigh switch-node bias resistors.",
             "* csKJ..rsKJ: gain-interval slice (K, J), weight 2^J s_K; clJ..rlJ: base LSB unit J (weight 2^J w_7).",
             "* vmw/vml/vmnx: main svaricap; vuwK/vulK/vunxK: varactor unit K."]
    targets = ["* band  w_B (fF)  dC/dV (fF/V)   unit U_k (fF)  s_k (fF)  S_k (fF/V)"]
    for band in range(8):
        extra = f"  {p.unit[band] * 1e15:9.1f}  {p.slice[band] * 1e15:7.2f}  {p.var_unit[band] * 1e15:7.2f}" if band else ""
        targets.append(f"* {band}  {p.lsb[band] * 1e15:8.2f}  {p.slope[band] * 1e15:9.2f}{extra}")
    lines += targets
    for name, value in table(p).items():
        lines.append(f".param {name}={value:g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    out = Path(argv[0] if argv else "spice/sizes.spice")
    out.write_text(spice_text(plan()))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
