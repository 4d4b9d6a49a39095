"""The 64-code model of nyatank: frequency, Kvco and step for every code and
any VTUNE, at one corner, from block simulations at that corner
(nyatank/blocks.py: the extracted core's and bank's, the varactor bank's).

The tank is the coil across everything else. Everything else is a sum of
admittances Y = G + j w C, each taken from its block with the tank's swing:

    C(code, V, A) = C_core(A) + C_bank(code) + C_var(band, V, A)
    G(code, V, A) = G_core(A) + G_bank(code) + G_var(band, V, A)

    C_bank(code)   = C_out + sum over the elements in at this code of dC_e
                     (band unit k in when T_k = 0, slice (k, j) when T_k = 0
                     and x_j = 0, base LSB unit j when x_j = 0: the code map)
    C_var(B, V, A) = C_main(V, A) + sum_{k > B} C_k,tune(V, A)
                                  + sum_{k <= B} C_k,park(A)

and the same sums for G. The coil, L in series with Rs, Rp across it, has

    Y_L(w) = 1 / (Rs + j w L) + 1 / Rp.

The oscillation is where the whole admittance is zero:

    imaginary part:  w C = w L / (Rs^2 + w^2 L^2)  ->  w^2 = 1/(L C) - (Rs/L)^2
    real part:       G(A) + Re Y_L(w) = 0          ->  the swing A

The core's conductance G_core(A) is negative at small swing and rises with
A (its gm compresses), so the real part fixes the swing; the swing then
moves C_core and C_var (the large-signal terms), which moves w. The two are
solved together by iteration. f = w / 2 pi.

Kvco at V is the slope of f(code, V) over +-DV_KVCO; the step at V is
f(code + 1, V) - f(code, V); the overlap of codes n and n + 1 is the part
of their two curves' frequency ranges over VTUNE_LO..VTUNE_HI that they
share, as a share of their step (the mean of the steps at the two ends):

    overlap = (f(n, V_HI) - f(n + 1, V_LO)) / step,
    step = ((f(n + 1, V_LO) - f(n, V_LO)) + (f(n + 1, V_HI) - f(n, V_HI))) / 2

A step of zero or less gives no overlap (ModelError).
"""

import bisect
import functools
import math
from dataclasses import dataclass, field

import numpy as np

from nyatank import codemap

VTUNE_LO, VTUNE_HI, VTUNE_MID = 0.2, 1.0, 0.6
DV_KVCO = 0.05
ITERATIONS = 40
BISECTIONS = 36               # the swing to 2^-36 of the core runs' range (< 1e-10 V)
TOL_HZ = 1.0


class ModelError(ValueError):
    """The model can't give a figure (its inputs are missing or out of range,
    or a step is zero or less)."""


@dataclass
class Coil:
    l_h: float
    rs_ohm: float
    rp_ohm: float

    def admittance(self, w):
        return 1.0 / (self.rs_ohm + 1j * w * self.l_h) + 1.0 / self.rp_ohm

    def w_resonance(self, c_f):
        """w where the coil's susceptance cancels c_f: w^2 = 1/(L C) - (Rs/L)^2."""
        w2 = 1.0 / (self.l_h * c_f) - (self.rs_ohm / self.l_h) ** 2
        if not w2 > 0:
            raise ModelError(f"no resonance with C = {c_f:.4g} F")
        return math.sqrt(w2)


@dataclass
class Table:
    """A quantity tabulated on a grid (1-D over x, or 2-D over (x, y));
    linear interpolation, never beyond the grid."""
    x: tuple
    values: object           # list (1-D) or list of lists [ix][iy]
    y: tuple = ()

    def __post_init__(self):
        v = np.asarray(self.values, dtype=float)
        if v.ndim != (2 if self.y else 1) or v.shape[0] != len(self.x) \
                or (self.y and v.shape[1] != len(self.y)):
            raise ModelError("table: values do not match the grid")
        if not np.all(np.isfinite(v)):
            raise ModelError("table: a value is not finite")
        for g in (self.x, self.y):
            if len(g) > 1 and np.any(np.diff(np.asarray(g, float)) <= 0):
                raise ModelError("table: grid must increase")
        if not len(self.x):
            raise ModelError("table: empty grid")
        self._v = v.tolist()
        self.x = tuple(float(g) for g in self.x)
        self.y = tuple(float(g) for g in self.y)

    def _axis(self, grid, q, what):
        """(i0, i1, t) of q on grid: linear weights, never beyond its ends."""
        if len(grid) == 1:
            return 0, 0, 0.0
        lo, hi = grid[0], grid[-1]
        if q < lo - 1e-12 or q > hi + 1e-12:
            raise ModelError(f"{what} = {q:.4g} outside the block runs' {lo:.4g} .. {hi:.4g}")
        i = min(max(bisect.bisect_left(grid, q) - 1, 0), len(grid) - 2)
        return i, i + 1, (q - grid[i]) / (grid[i + 1] - grid[i])

    def at(self, xq, yq=None):
        i0, i1, tx = self._axis(self.x, xq, "x")
        if not self.y:
            return (1 - tx) * self._v[i0] + tx * self._v[i1]
        j0, j1, ty = self._axis(self.y, yq, "y")
        a = (1 - ty) * self._v[i0][j0] + ty * self._v[i0][j1]
        b = (1 - ty) * self._v[i1][j0] + ty * self._v[i1][j1]
        return (1 - tx) * a + tx * b


@dataclass
class Blocks:
    """Everything the model takes from the block runs at one corner (SI units)."""
    coil: Coil
    core_c: Table            # over amplitude (V differential peak)
    core_g: Table
    bank_c_out: float        # every element out
    bank_g_out: float
    elem_dc: dict            # element name (u1.., s10.., l0..) -> dC when in
    elem_dg: dict
    main_c: Table            # over (amplitude, VTUNE)
    main_g: Table
    tune_c: dict             # unit k -> Table over (amplitude, VTUNE)
    tune_g: dict
    park_c: dict             # unit k -> Table over amplitude
    park_g: dict
    source: str = ""         # where the block runs came from (for reports)


@functools.lru_cache(maxsize=64)
def elements_in(code):
    """Names of the bank's elements that are in at code (code map)."""
    c = codemap.controls(code)
    out = [f"u{k}" for k in codemap.BANDS if c[f"BON{k}"]]
    out += [f"s{k}{j}" for k in codemap.BANDS for j in codemap.LSBS if c[f"SON{k}{j}"]]
    out += [f"l{j}" for j in codemap.LSBS if c[f"LON{j}"]]
    return tuple(out)


@functools.lru_cache(maxsize=64)
def tuning_units(code):
    """Varactor units that tune at code (VON_k high: band below k)."""
    c = codemap.controls(code)
    return tuple(k for k in codemap.BANDS if c[f"VON{k}"])


@dataclass
class Point:
    f_hz: float
    amp_v: float
    c_f: float
    g_s: float


@dataclass
class Model:
    blocks: Blocks
    _cache: dict = field(default_factory=dict)

    def bank(self, code):
        b = self.blocks
        ins = elements_in(code)
        missing = [e for e in ins if e not in b.elem_dc]
        if missing:
            raise ModelError(f"no block run for element(s) {missing}")
        return (b.bank_c_out + sum(b.elem_dc[e] for e in ins),
                b.bank_g_out + sum(b.elem_dg[e] for e in ins))

    def var(self, code, v, a):
        b = self.blocks
        tune = set(tuning_units(code))
        c = b.main_c.at(a, v) + sum(b.tune_c[k].at(a, v) if k in tune else b.park_c[k].at(a)
                                    for k in codemap.BANDS)
        g = b.main_g.at(a, v) + sum(b.tune_g[k].at(a, v) if k in tune else b.park_g[k].at(a)
                                    for k in codemap.BANDS)
        return c, g

    def solve(self, code, v):
        """The oscillation at code and VTUNE v: Point(f, A, C, G)."""
        key = (code, round(v, 9))
        if key in self._cache:
            return self._cache[key]
        b = self.blocks
        c_bank, g_bank = self.bank(code)
        amps = b.core_c.x
        a = 0.5 * (amps[0] + amps[-1])
        f_old = None
        for _ in range(ITERATIONS):
            c_var, _ = self.var(code, v, a)
            c = b.core_c.at(a) + c_bank + c_var
            w = b.coil.w_resonance(c)
            a = self._swing(code, v, w, g_bank)
            f = w / (2 * math.pi)
            if f_old is not None and abs(f - f_old) < TOL_HZ:
                break
            f_old = f
        else:
            raise ModelError(f"code {code}, {v} V: no convergence")
        c_var, g_var = self.var(code, v, a)
        p = Point(f, a, b.core_c.at(a) + c_bank + c_var, b.core_g.at(a) + g_bank + g_var)
        self._cache[key] = p
        return p

    def _swing(self, code, v, w, g_bank):
        """The amplitude where the core's conductance cancels the tank's loss
        (bisection over the core runs' amplitudes)."""
        b = self.blocks
        g_coil = b.coil.admittance(w).real

        def total(a):
            return b.core_g.at(a) + g_bank + self.var(code, v, a)[1] + g_coil

        lo, hi = b.core_g.x[0], b.core_g.x[-1]
        if total(lo) >= 0:
            raise ModelError(f"code {code}, {v} V: the core's conductance does not cancel the "
                             f"loss even at {lo} V (no oscillation in the model)")
        if total(hi) <= 0:
            raise ModelError(f"code {code}, {v} V: the swing is above the core runs' {hi} V")
        for _ in range(BISECTIONS):
            mid = 0.5 * (lo + hi)
            if total(mid) < 0:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def f(self, code, v):
        return self.solve(code, v).f_hz

    def kvco(self, code, v=VTUNE_MID):
        return (self.f(code, v + DV_KVCO) - self.f(code, v - DV_KVCO)) / (2 * DV_KVCO)

    def step(self, code, v=VTUNE_MID):
        if not 0 <= code < 63:
            raise ModelError("step: code must be 0..62 (to code + 1)")
        return self.f(code + 1, v) - self.f(code, v)

    def overlap_pct(self, code):
        if not 0 <= code < 63:
            raise ModelError("overlap: code must be 0..62 (with code + 1)")
        return overlap_pct(*pair_freqs(self.f, code))


def pair_freqs(f, n):
    """(f(n, LO), f(n, HI), f(n + 1, LO), f(n + 1, HI)) of a function f(code, V)."""
    return (f(n, VTUNE_LO), f(n, VTUNE_HI), f(n + 1, VTUNE_LO), f(n + 1, VTUNE_HI))


def overlap_pct(f_n_lo, f_n_hi, f_next_lo, f_next_hi):
    """Overlap of codes n and n + 1 in % of their step: how far code n's top
    (at VTUNE_HI) reaches past code n + 1's bottom (at VTUNE_LO), over the
    mean of their steps at VTUNE_LO and VTUNE_HI. Either step zero or less
    fails."""
    s_lo, s_hi = f_next_lo - f_n_lo, f_next_hi - f_n_hi
    if not (s_lo > 0 and s_hi > 0):
        raise ModelError(f"a step of {min(s_lo, s_hi) / 1e6:.4g} MHz (zero or less)")
    return 100.0 * (f_n_hi - f_next_lo) / (0.5 * (s_lo + s_hi))
