"""Flicker phase noise by pushing: an ESTIMATE, printed as one.

A slow noise voltage v_n at a DC node that sets a current or a capacitance
of the tank moves the frequency by K v_n, K = df/dv (Hz/V) the node's
pushing sensitivity.  The phase is then phi = 2 pi Int K v_n dt, and for
small angles

    L(f_off) = S_phi / 2 = K^2 S_v(f_off) / (2 f_off^2)

with S_v the node's one-sided density (V^2/Hz) at the offset.  A filter on
the path is credited by pushing after its last filter (through a voltage
source in series there, so that the push settles with the circuit after the
filter, not with the filter) and taking the density at that point, from
.noise with every filter in place.  Independent points add in power; one
source that reaches two pushed points is added in power too (its two paths'
correlation is not kept: within 3 dB of their coherent sum).

K comes from one transient run: a staircase of offsets, each pushed point in
turn at +a and then -a (the points in the order given, each held for its
settle time and then read over its read window), with a baseline read before
the first and after the last.  Both slopes are reported: s+ = (f(+a) -
f_base) / a and s- = (f_base - f(-a)) / a, f_base interpolated in time
between the two baselines (a slow drift of the oscillation drops out to
first order), and K = (s+ + s-) / 2.  A window whose frequency still moves
(first half against second half by more than max_creep of its step, or of
1.5e-5 f0 for a small step: the scatter of a steady run) fails: its settle time is too short.

A frequency is the mean over a window's whole periods (interpolated rising
zero crossings of v(tank_p) - v(tank_n)).  The pushed points are the
caller's: each is a top-level net whose voltage the staircase source sets
(the circuit puts it in series where it pushes), with the outputs whose
.noise densities add up to the noise entering there.
"""

import math
import os
import re
from dataclasses import dataclass, field

import numpy as np

from nyatank import isf, measure

T_EDGE = 100e-12             # s: the staircase's edges


class PushError(RuntimeError):
    """The pushing estimate could not be made."""


@dataclass
class Density:
    """One part of the noise entering at a pushed point: the density of the
    voltage at `output` (v(a) or v(a,b)); or, with `device`, that device's
    own noise referred to the pushed point (its density at `output` over the
    gain from the push's source to `output`)."""
    output: str
    device: str = None
    label: str = ""


@dataclass
class Push:
    name: str
    control: str                  # top-level net that the staircase sets
    offset: float                 # V
    settle: float                 # s after each step before reading
    read: float                   # s, reading window
    densities: list = field(default_factory=list)

    @property
    def source(self):
        return f"vpsh_{self.name}"


@dataclass
class Window:
    name: str                     # push name, or "base"
    sign: int                     # +1, -1 (0 for a baseline)
    t_from: float
    t_to: float


def staircase(pushes, t_start, base_read):
    """The staircase sources (one PWL a push, 0 until its turn) and its
    windows; returns (lines, windows, t_end)."""
    if not pushes:
        raise PushError("no pushed points")
    names = [p.name for p in pushes]
    if len(set(names)) != len(names):
        raise PushError("two pushed points with one name")
    for p in pushes:
        if not (p.offset > 0 and p.settle > 0 and p.read > 0):
            raise PushError(f"{p.name}: offset, settle and read must be > 0")
        if not re.fullmatch(r"[a-z0-9_]+", p.name):
            raise PushError(f"{p.name}: not a name")
    if not (t_start > 0 and base_read > 0):
        raise PushError("t_start and base_read must be > 0")
    windows = [Window("base", 0, t_start, t_start + base_read)]
    t = t_start + base_read
    lines = []
    for p in pushes:
        a = p.offset
        t1 = t + p.settle + p.read          # end of the + window: step to -a
        t2 = t1 + p.settle + p.read         # end of the - window: back to 0
        windows += [Window(p.name, +1, t + p.settle, t1),
                    Window(p.name, -1, t1 + p.settle, t2)]
        pts = [(0, 0), (t, 0), (t + T_EDGE, a), (t1, a), (t1 + T_EDGE, -a),
               (t2, -a), (t2 + T_EDGE, 0)]
        lines.append(f"{p.source} {p.control} 0 PWL(" + " ".join(
            f"{x:.6e} {y:.6e}" for x, y in pts) + ")")
        t = t2
    last = pushes[-1]
    windows.append(Window("base", 0, t + last.settle,
                          t + last.settle + base_read))
    return "\n".join(lines), windows, t + last.settle + base_read


def quiet_sources(pushes, ac=False):
    """The push sources held at 0 (for decks without the staircase)."""
    return "\n".join(f"{p.source} {p.control} 0 dc 0" + (" ac 1" if ac else "")
                     for p in pushes)


def _window_f(cz, w):
    c = cz[(cz >= w.t_from) & (cz <= w.t_to)]
    if len(c) < 5:
        raise PushError(f"window {w.name} {w.sign:+d}: fewer than 4 periods")
    f = (len(c) - 1) / (c[-1] - c[0])
    h = len(c) // 2
    f1 = h / (c[h] - c[0])
    f2 = (len(c) - 1 - h) / (c[-1] - c[h])
    return f, f2 - f1, 0.5 * (c[0] + c[-1])


@dataclass
class Slope:
    name: str
    offset: float
    f_plus: float
    f_minus: float
    f_base: float
    slope_plus: float             # Hz/V
    slope_minus: float
    k: float                      # mean slope, Hz/V
    creep: float                  # largest in-window change over its step


def read_staircase(t, vd, pushes, windows, max_creep=0.1, floor=1.5e-5):
    """Each point's slopes from the staircase run (see the docstring).
    floor: the half-window frequencies of a steady run scatter by up to
    about 1e-5 f0 over 3 periods (the crossings' interpolation on the time
    grid), so a creep under floor * f0 is not judged.  The crossings lie
    on the cubic (measure.rising_crossings): placed on a straight line
    between two samples, they made a steady baseline at code 63, fast,
    0.2 V read a creep of 63.5 kHz (7.8 kHz on the cubic; doc/failures.md
    item 30)."""
    cz = measure.rising_crossings(t, vd)
    base = [w for w in windows if w.name == "base"]
    if len(base) != 2:
        raise PushError("the staircase needs two baselines")
    fb = [_window_f(cz, w) for w in base]
    f0 = fb[0][0]

    def f_base(tm):
        (fa, _, ta), (fz, _, tz) = fb
        return fa + (fz - fa) * (tm - ta) / (tz - ta)

    for (f, cr, _), w in zip(fb, base):
        if abs(cr) > floor * f0:
            raise PushError(f"baseline at {w.t_from:.4g} s still moves "
                            f"({cr:.4g} Hz): the oscillation has not settled")
    out = []
    for p in pushes:
        wp = [w for w in windows if w.name == p.name]
        if [w.sign for w in wp] != [1, -1]:
            raise PushError(f"{p.name}: no + and - windows")
        (fp, cp, tp), (fm, cm, tm) = (_window_f(cz, w) for w in wp)
        bp, bm = f_base(tp), f_base(tm)
        creep = 0.0
        for f, cr, b in ((fp, cp, bp), (fm, cm, bm)):
            step = abs(f - b)
            limit = max(max_creep * step, floor * f0)
            if abs(cr) > limit:
                raise PushError(
                    f"{p.name}: the frequency still moves in its window "
                    f"({cr:.4g} Hz against a step of {step:.4g} Hz): raise "
                    "its settle time")
            creep = max(creep, abs(cr) / max(step, 1e-300))
        sp = (fp - bp) / p.offset
        sm = (bm - fm) / p.offset
        out.append(Slope(p.name, p.offset, fp, fm, 0.5 * (bp + bm), sp, sm,
                         0.5 * (sp + sm), creep))
    return out


def density_deck(circuit, pushes, f_off, control_lines=()):
    """A deck that prints, at the DC operating point, every density the
    pushes name (at f_off, per device for the device parts)."""
    lines = ["* push: densities at the pushed points, .noise at the DC "
             "operating point", circuit, ".option sparse    $ KLU (the header's) breaks .noise",
             quiet_sources(pushes, ac=True),
             ".control", "set filetype=ascii", *control_lines, "op"]
    tags = []
    for i, p in enumerate(pushes):
        for j, d in enumerate(p.densities):
            tag = f"d{i}_{j}"
            out = d.output if d.output.startswith("v(") else f"v({d.output})"
            lines += [f"noise {out} {p.source} lin 2 {f_off:.9e} "
                      f"{2 * f_off:.9e} 1", "setplot previous",
                      f"write push_{tag}.raw", "destroy all"]
            tags.append((i, j, tag))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tags


@dataclass
class PointNoise:
    name: str
    density: float                # V^2/Hz at f_off, all parts
    parts: list                   # (label, V^2/Hz)


def densities(runner, circuit, pushes, f_off, control_lines=()):
    """Run the density deck; one PointNoise a push."""
    deck, tags = density_deck(circuit, pushes, f_off, control_lines)
    for _, _, tag in tags:
        p = os.path.join(runner.folder, f"push_{tag}.raw")
        if os.path.exists(p):
            os.remove(p)
    runner.run("push_noise", deck)
    parts = {i: [] for i in range(len(pushes))}
    for i, j, tag in tags:
        d = pushes[i].densities[j]
        path = os.path.join(runner.folder, f"push_{tag}.raw")
        raw = isf.read_raw_ascii(path)
        named = {n.lower(): v for n, v in raw}
        if "frequency" not in named or not np.isclose(
                named["frequency"][0], f_off, rtol=1e-6):
            raise PushError(f"{path}: not a density at {f_off:g} Hz")
        if d.device is None:
            s = float(named["onoise_spectrum"][0]) ** 2
        else:
            spec = isf.noise_spectrum(path)
            name = isf.match_device(spec.device, d.device)
            on = float(named["onoise_spectrum"][0])
            inn = float(named["inoise_spectrum"][0])
            if not (on > 0 and inn > 0):
                raise PushError(f"{d.device}: no gain from {pushes[i].source} "
                                f"to {d.output}")
            gain2 = (on / inn) ** 2
            s = float(spec.device[name][0]) ** 2 / gain2
        parts[i].append((d.label or d.output, s))
    return [PointNoise(p.name, sum(s for _, s in parts[i]), parts[i])
            for i, p in enumerate(pushes)]


def pushing_l(k_hz_per_v, s_v, f_off):
    """L (1/Hz) of a slow noise of density s_v (V^2/Hz) through K (Hz/V)."""
    if not (f_off > 0 and s_v >= 0 and math.isfinite(k_hz_per_v)):
        raise PushError("pushing: bad K, density or offset")
    return k_hz_per_v ** 2 * s_v / (2 * f_off ** 2)


@dataclass
class PushPart:
    name: str
    slope: Slope
    noise: PointNoise
    l: float
    note: str = ""


def parts(slopes, noises, f_off):
    """The pushing part of each point (in the pushes' order)."""
    if [s.name for s in slopes] != [n.name for n in noises]:
        raise PushError("slopes and densities are not of the same points")
    return [PushPart(s.name, s, n, pushing_l(s.k, n.density, f_off))
            for s, n in zip(slopes, noises)]


def transfer(runner, circuit, pushes, node_from, node_to, f_off,
             control_lines=()):
    """h = v(node_to) / v(node_from) at f_off, an AC current driven into
    node_from (the pushed sources at zero): how a noise voltage at
    node_from appears at node_to.  As in the density deck, the operating
    point first (the AC analysis starts from it) and the sparse solver."""
    deck = "\n".join([
        "* push: transfer between two nodes", circuit,
        ".option sparse    $ as the density deck's", quiet_sources(pushes),
        f"Iac_h 0 {node_from} dc 0 ac 1", ".control", *control_lines, "op",
        f"ac lin 1 {f_off:.6e} {f_off:.6e}",
        f"let h = v({node_to}) / v({node_from})",
        "let hr = real(h)", "let hi = imag(h)",
        'echo "push_transfer $&hr $&hi"', ".endc", ".end", ""])
    text = runner.run("push_transfer", deck)
    m = re.findall(r"^push_transfer (\S+) (\S+)\s*$", text, re.M)
    if len(m) != 1:
        raise PushError("push_transfer: no one line of h in its output")
    try:
        h = complex(float(m[0][0]), float(m[0][1]))
    except ValueError:
        raise PushError(f"push_transfer: {m[0]} is not a number") from None
    if not (math.isfinite(h.real) and math.isfinite(h.imag)):
        raise PushError("push_transfer: h is not a number")
    return h


def shared(pp, f_off, at, label, also, h):
    """One noise that enters at two pushed points, counted once with both
    paths' signs: the part `label` of point `at`'s density also reaches
    point `also` h times (h complex, the transfer from at's node to also's
    at f_off: v_also = h v_at).  It adds |K_at + K_also h|^2 S / (2 f^2)
    instead of K_at^2 S / (2 f^2), and |h|^2 S comes off also's density
    (which holds it, in power).  Returns the parts anew, in their order."""
    by = {p.name: p for p in pp}
    if at not in by or also not in by or at == also:
        raise PushError(f"shared: {at} and {also} must be two pushed points")
    labs = [lab for lab, _ in by[at].noise.parts]
    if labs.count(label) != 1:
        raise PushError(f"shared: {at} has no one part {label!r}")
    h = complex(h)
    if not (math.isfinite(h.real) and math.isfinite(h.imag)):
        raise PushError("shared: h is not a number")
    s = dict(by[at].noise.parts)[label]
    ka, kb = by[at].slope.k, by[also].slope.k
    rest_b = by[also].noise.density - abs(h) ** 2 * s
    if rest_b < -1e-3 * by[also].noise.density:
        raise PushError(f"shared: {also}'s density ({by[also].noise.density:.4g}"
                        f" V^2/Hz) is less than the part of {label} it holds "
                        f"({abs(h) ** 2 * s:.4g})")
    rest_b = max(rest_b, 0.0)
    l_at = (pushing_l(ka, by[at].noise.density - s, f_off)
            + abs(ka + kb * h) ** 2 * s / (2 * f_off ** 2))
    l_b = pushing_l(kb, rest_b, f_off)
    note_a = (f"{label} counted once with {also}'s path: |K + K_{also} h| = "
              f"{abs(ka + kb * h) / 1e6:.4f} MHz/V (h = {h.real:+.4f}"
              f"{h.imag:+.4f}j), alone {abs(ka) / 1e6:.4f}")
    note_b = (f"less {label}'s {math.sqrt(abs(h) ** 2 * s) * 1e9:.3f} nV/rtHz "
              f"(counted at {at}): {math.sqrt(rest_b) * 1e9:.3f} nV/rtHz left")
    out = []
    for p in pp:
        if p.name == at:
            p = PushPart(p.name, p.slope, p.noise, l_at, note_a)
        elif p.name == also:
            p = PushPart(p.name, p.slope, p.noise, l_b, note_b)
        out.append(p)
    return out


def report(pp, f_off):
    rows = []
    for p in pp:
        s = p.slope
        rows.append(
            f"  {p.name:10s} a {1e3 * s.offset:6.1f} mV  s+ {s.slope_plus / 1e6:+9.4f}"
            f"  s- {s.slope_minus / 1e6:+9.4f}  K {s.k / 1e6:+9.4f} MHz/V  "
            f"creep {100 * s.creep:5.2f} %  S {math.sqrt(p.noise.density) * 1e9:9.3f} "
            f"nV/rtHz  L {10 * math.log10(p.l) if p.l > 0 else -math.inf:8.2f} dBc/Hz")
        for lab, sv in p.noise.parts:
            rows.append(f"      {lab:40s} {math.sqrt(sv) * 1e9:9.3f} nV/rtHz")
        if p.note:
            rows.append(f"      ({p.note})")
    total = sum(p.l for p in pp)
    return (f"Pushing estimate at {f_off:.4g} Hz (K from a staircase in one run, "
            "densities from .noise at the DC operating point with every filter in place):\n"
            + "\n".join(rows) + "\n  total "
            + (f"{10 * math.log10(total):.2f} dBc/Hz" if total > 0 else "-inf") + "\n")


def estimate(circuit_text, pushes, folder, *, f_off, kick_q, t_settle, tmax,
             base_read, control_lines=(), spiceinit_lines=(),
             ngspice=("ngspice", "-b"), timeout_s=None, max_creep=0.1):
    """Pushing on its own: one transient (kick, settle, staircase) and the
    density deck.  Returns (parts, cpu_s)."""
    circ = isf.split_circuit(circuit_text)
    runner = isf.make_runner(folder, ngspice, spiceinit_lines, timeout_s,
                             sub="push_runs")
    lines, windows, t_end = staircase(pushes, t_settle, base_read)
    kick = isf.pulse("Ipsh_kick", "tank_n", "tank_p", kick_q, 40e-12, 40e-12)
    d = isf.read_tran(runner, "push_tran",
                      isf.tran_deck(circ.full, ["tank_p", "tank_n"],
                                    kick + "\n" + lines, tmax, t_end,
                                    control_lines),
                      ["tank_p", "tank_n"], t_end)
    vd = d["v(tank_p)"] - d["v(tank_n)"]
    slopes = read_staircase(d["time"], vd, pushes, windows, max_creep)
    noises = densities(runner, circ.full, pushes, f_off, control_lines)
    pp = parts(slopes, noises, f_off)
    with open(os.path.join(os.path.abspath(folder), "push_report.txt"), "w") as f:
        f.write(report(pp, f_off))
    return pp, runner.cpu_s
