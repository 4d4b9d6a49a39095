"""Phase-noise ESTIMATE from impulse sensitivity functions (ISFs), one per
entry node, and each noise source's own density at frozen operating points.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the phase noise of an oscillator is an estimate here, and is
labelled as one wherever it is printed.

Method
------
Entry nodes.  Noise enters the oscillator at a few nodes: the tank's two
nodes and, in an IP, nodes such as the tail of its cross-coupled pair.  For
each entry node n the single-ended ISF Gamma_n(phi) is the phase advance
(rad) per charge dq injected into n from ground at phase phi, times q_max:
Gamma_n = dphi q_max / dq, q_max = C_tank V0 (differential capacitance and
peak differential voltage).  phi = 0 at a rising zero crossing of
v(tank_p) - v(tank_n).

Charge injection (a pilot and three transient runs).  0: a short pilot,
which settles from a differential kick and gives the injection times from
its frequency.  1: a reference run, the same with every injection's pulse
at zero charge (a breakpoint alone moves the phase of a gear-integrated
tank by about 0.6 mrad on a 4 ps grid, so the reference must hold the same
breakpoints), through the injection window (and, if the caller asks, on
into a segment of its own, such as a pushing staircase).  2: one run with
every injection, N_PHASES per entry node, one
after another n_gap reference periods apart (injection i = e N_PHASES + k at
phase 2 pi k / N_PHASES of the reference period that starts at rising
crossing j0 + i n_gap).  3: the same with every charge halved.  The
reading (read_runs): the phase of each injected run against the reference
at every rising crossing (each placed on the cubic through the samples
around it), both runs fitted together over their whole length by a step
for each injection (its shift: the phase once settled) and a settle for
each that dies with one time constant (the amplitude's return: AM to PM);
only where that reading refuses, a second one (pick_reading) adds, at the
entry nodes where the data ask for it and the two runs agree, a frequency
offset per unit charge that lasts (a charge that moves a slow node).  (At
code 63, tt, the offset that such a fit reads ends within about 40 ns, as
a settle of the NMOS gates' bias and the tail: its phase belongs to Gamma
at f_off, so it is not taken out where the first reading reads.)  The
estimate refuses (WindowMoving; the caller
may raise n_gap) where the fit leaves more than max_window_drift of the
window's dq / q_max (or RESIDUAL_FLOOR) over a reading window (the n_read
crossings before each next injection), or where the settle still to come
after a gap is over that limit.  The frequency offsets are reported with
what they would add at f_off if they lasted (fm_bound_db), not counted.
Linearity: rms Gamma at dq over rms Gamma at dq/2, within 0.9 .. 1.1.  Before the first injection
each injected run must oscillate at the reference run's frequency (within
max_state_diff, 0.01 %) and in its phase: a run in another state is refused.

Frozen operating points (one .noise deck).  At each of the phases the
entry nodes are held at their sampled voltages by DC sources through
noiseless R_SENSE resistors, and the freeze nodes (nodes coupled to the tank
through capacitors) through L_FREEZE (held at DC, free at the noise
frequencies); every other node takes its DC solution for those voltages.
The resonator (between the circuit's marker lines) is taken out and run
alone the same way once.  Two kinds of output, both with each device's own
density (ngspice's points-per-summary argument):
  * each entry node's sense current i_n (the current that the circuit pushes
    into n, which reaches the sense resistor because n is held);
  * the weighted sum W = sum_n Gamma_n(phi_k) i_n, made by noiseless VCVSs
    whose gains are set at each phase.  A device's density at W is
    |sum_n Gamma_n H_dn|^2 S_d: its noise reaches every entry node it reaches,
    with the relative signs of those paths kept inside the small-signal
    solution (H_dn the transfer from the device to entry n).

Sources.  Each device is one source.
  * Direct: a device whose noise current flows between two nodes a and b
    that are entry nodes or quiet nodes (rails, ideal sources), listed by the
    caller with its two nodes.  All of its noise reaches the senses, so its
    ISF is Gamma_b - Gamma_a (current from a to b; Gamma of a quiet node is
    0), its own density S_d comes from the sense output of its entry node,
    and (the self-check) its density at W must equal (Gamma_b - Gamma_a)^2
    S_d.  Its flicker current is its DC current's modulation, and keeps the
    direction of that current (a MOS channel's, a resistor's or a diode's
    current flows from the higher node to the lower), so the sign of the
    modulation at each phase is sign(V_a - V_b).
  * Through the circuit: any other device (bias chains, gate resistors
    behind coupling capacitors, bank switches).  Its density at W keeps the
    relative sign of its paths to the entry nodes, but not its sign over the
    cycle.  Its flicker part is taken at its bound, except for the devices
    the caller lists with their two channel nodes whose bound is within 20
    dB of the largest flicker part: for those, a second frozen-point deck
    injects a unit AC current at f_off into each of their nodes and reads
    the transfer to W; the phase of H_b - H_a (H of an entry node is its
    Gamma, of a rail 0) at each phase, with its magnitude from .noise, gives
    the signed dc term.  The report names the method of each source.

Formula (one-sided densities, A^2/Hz; den = 2 q_max^2 (2 pi f_off)^2):
  white:   L_w = mean_k Gamma_eff(phi_k)^2 S_white(phi_k) / den, with
           S_white the density at f0 (the white part reaches the phase through
           every harmonic of Gamma_eff, whose squares sum to its mean square);
  flicker: the flicker current of a source is alpha(phi) n(t), n slow; only
           the dc term of Gamma_eff alpha turns n into a slow phase, so
           L_f = c^2 / den, c = mean_k sigma_k Gamma_eff(phi_k) sqrt(S_f(phi_k))
           (S_f the source's flicker density at f_off, sigma_k the sign of
           its modulation) for direct sources; through the circuit
           c = |mean_k sigma_k e^(j arg H_k) |W_f(phi_k)|| where the AC phase
           was read, else the bound c = mean_k |W_f(phi_k)| (W_f the source's
           flicker density at W).
  Independent sources add in power.  For the 12 equal phase steps a mean is
  the period's integral (the trapezoid rule on a periodic function).

Approximations.  The noise is cyclostationary and a frozen point takes each
device's density at the bias it has at that instant, with the free nodes at
their DC solution (nodes coupled to the tank through capacitors are given
as freeze nodes).  A device's transfer at f0 stands for all harmonics of the
white part; the flicker part uses its transfer at f_off.  The ISF is the
settled step of a model fitted over the n_gap periods after each injection:
a part slower than the run's one settle time constant (the bias nodes'
settle of about 10 ns) runs on into the next gaps and is read there, in the
steps of the injections that follow (the sum of the steps keeps it; each
step does not).  What the model cannot hold shows in its residual.  A
frequency offset, as read with the offsets fitted, is reported (per entry
node, Hz per unit dq / q_max) with what it would add at f_off if it lasted
(FM), not added to the figure.
Capacitance modulation (a bias node moving a varactor or a junction) is not a
current into an entry node and is not seen here: nyatank.push measures it.

Circuit text: models header and netlist lines, nodes tank_p and tank_n, no
analysis or .control lines (the driver adds them), and the resonator between
the marker comments

    * isf: resonator begin
    ...   (coil, tank capacitor, loss: between tank_p and tank_n)
    * isf: resonator end

A crash, a failed measure, an unparsed number or a missing file raises; no
figure is ever a default value.
"""

import math
import os
import re
import resource
import shlex
import subprocess
from dataclasses import dataclass, field

import numpy as np

from nyatank import measure

N_PHASES = 12
MAX_COND = 10.0              # to_equal_phases: 1.4 at equal phases or all
                             # offset alike, 2.1 for a drift of 12 deg over
                             # the 12, 3.9 for every other phase 10 deg off
R_SENSE = 1e-3               # Ohm, noiseless, between a held node and its source
L_FREEZE = 1e3               # H: holds a freeze node at DC, open at 1 MHz and up
PTP_FLOOR = 2e-4             # rad: the raw spread of a reading window (reported)
RESIDUAL_FLOOR = 3e-4        # rad: what the reading's model leaves, and the settle
                             # still to come, are not judged below this: ngspice's
                             # Newton tolerance (reltol 1e-4) moves the phase of one
                             # run against the other in jumps of 0.17 to 0.21 mrad,
                             # the same in the full and the halved run (code 63,
                             # fast, 0.6 V; doc/failures.md item 30)
ESTIMATE_LABEL = ("ISF estimate (charge-injection ISFs at each entry node, "
                  ".noise at frozen operating points; not a measurement)")
FLICKER_NAME = re.compile(r"flicker|1overf|1/f", re.I)


class IsfError(RuntimeError):
    """The estimate could not be made (a crash, a failed measure, a bad file)."""


class WindowMoving(IsfError):
    """The reading's model (step, settle, frequency offset) left more than
    the limit in a reading window, or the settle still to come after a gap
    is over it (the caller may run the estimate again with a larger n_gap)."""


# ====================================================================== formula

def _check_phases(phases):
    p = np.asarray(phases, dtype=float)
    n = len(p)
    if p.ndim != 1 or n < 4:
        raise IsfError("need at least 4 phases")
    if not np.allclose(p, 2 * np.pi * np.arange(n) / n, atol=1e-9):
        raise IsfError("phases must be 2 pi k / N, k = 0 .. N-1 (equal steps)")
    return p


def _per_phase(x, n, name):
    a = np.asarray(x, dtype=float)
    if a.ndim == 0:
        a = np.full(n, float(a))
    if a.shape != (n,) or not np.all(np.isfinite(a)):
        raise IsfError(f"{name} must be finite, one value per phase")
    return a


def to_equal_phases(landed, values):
    """Values of a periodic function at the N equal phases 2 pi k / N, from
    its values at the phases where they were taken (landed, rad, each within
    half a step of 2 pi k / N, and no two so close that the fit is
    ill-conditioned: condition number at most MAX_COND): the trigonometric polynomial of
    order N/2 through the N samples (1, cos m phi and sin m phi for m < N/2,
    and cos (N/2) (phi - d), d the samples' mean offset), evaluated at the equal phases.  At equal phases it
    returns the samples themselves.  The ISF's injections land a few degrees
    off their phases (the pilot's frequency is extrapolated over the window,
    and the pushing staircase moves the frequency in it); the frozen-point
    noise runs are taken at the equal phases, so Gamma is read there."""
    p = np.asarray(landed, dtype=float)
    v = np.asarray(values, dtype=float)
    n = len(p)
    if p.ndim != 1 or n < 4 or n % 2 or v.shape != (n,):
        raise IsfError("need an even number (>= 4) of phases, one value each")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(v))):
        raise IsfError("phases and values must be finite")
    eq = 2 * np.pi * np.arange(n) / n
    off = (p - eq + np.pi) % (2 * np.pi) - np.pi
    if np.abs(off).max() >= np.pi / n:
        raise IsfError("a phase lies half a step or more from its place")

    mid = float(np.mean(off))   # the highest term's phase follows the samples'

    def basis(x):
        cols = [np.ones_like(x)]
        for m in range(1, n // 2):
            cols += [np.cos(m * x), np.sin(m * x)]
        cols.append(np.cos(n // 2 * (x - mid)))
        return np.stack(cols, axis=1)

    a = basis(p)
    if np.linalg.cond(a) > MAX_COND:
        raise IsfError("the phases are too uneven to read Gamma between them")
    return basis(eq) @ np.linalg.solve(a, v)


def _den(qmax, f_offset_hz):
    if not qmax > 0:
        raise IsfError("qmax must be > 0")
    if not f_offset_hz > 0:
        raise IsfError("f_offset_hz must be > 0")
    return 2 * qmax ** 2 * (2 * np.pi * f_offset_hz) ** 2


def isf_from_shifts(phases, dphi_rad, dq, qmax):
    """Gamma(phi_k) = dphi_k * q_max / dq.

    dphi_k is the phase advance (rad, positive when the zero crossings come
    earlier) caused by the charge dq injected at phase phi_k."""
    p = _check_phases(phases)
    d = _per_phase(dphi_rad, len(p), "dphi_rad")
    if not (dq != 0 and math.isfinite(dq)):
        raise IsfError("dq must be finite and non-zero")
    if not qmax > 0:
        raise IsfError("qmax must be > 0")
    return d * qmax / dq


def phase_noise_parts(phases, gamma, s_white, qmax, f_offset_hz,
                      s_flicker=None):
    """One stationary-or-cyclostationary source through one ISF, linear
    (1/Hz): (L_white, L_flicker_dc, L_flicker_bound).

    White: L = mean(Gamma^2 S_white) / (2 q_max^2 dw^2).  Flicker: the dc
    term c = mean(Gamma sqrt(S_flicker)) (the modulation keeps one sign) and
    the bound c = mean(|Gamma| sqrt(S_flicker)); L = c^2 / (2 q_max^2 dw^2).
    For a stationary source c is Gamma's own dc term c0 (the Fourier form
    Gamma = c0'/2 + sum c_n cos(n phi + th_n), L = c0'^2 S / (8 q^2 dw^2),
    is the same figure)."""
    p = _check_phases(phases)
    n = len(p)
    g = _per_phase(gamma, n, "gamma")
    sw = _per_phase(s_white, n, "s_white")
    if np.any(sw < 0):
        raise IsfError("s_white must be >= 0")
    den = _den(qmax, f_offset_hz)
    l_white = float(np.mean(g ** 2 * sw) / den)
    if s_flicker is None:
        return l_white, 0.0, 0.0
    sf = _per_phase(s_flicker, n, "s_flicker")
    if np.any(sf < 0):
        raise IsfError("s_flicker must be >= 0")
    c_dc = np.mean(g * np.sqrt(sf))
    c_bound = np.mean(np.abs(g) * np.sqrt(sf))
    return l_white, float(c_dc ** 2 / den), float(c_bound ** 2 / den)


def phase_noise_dbc(phases, gamma, s_white, qmax, f_offset_hz,
                    s_flicker=None, flicker="dc"):
    """10 log10(L_white + L_flicker) of phase_noise_parts, flicker through
    the dc term ("dc") or at its bound ("bound")."""
    lw, ldc, lb = phase_noise_parts(phases, gamma, s_white, qmax,
                                    f_offset_hz, s_flicker)
    if flicker == "bound":
        total = lw + lb
    elif flicker == "dc":
        total = lw + ldc
    else:
        raise IsfError(f"flicker must be 'bound' or 'dc', not {flicker!r}")
    if not total > 0:
        raise IsfError("no noise: the estimate is not a number")
    return 10 * math.log10(total)


@dataclass
class Source:
    """One noise source, per phase (see combine)."""
    name: str
    kind: str                      # "direct" or "through"
    s_white: np.ndarray            # direct: own density at f0; through: at W
    s_flicker: np.ndarray          # direct: own flicker at f_off; through: at W
    pair: tuple = None             # direct: (a, b), its current flows a -> b
    v_a: np.ndarray = None         # direct (and phased): V(a), V(b) at each
    v_b: np.ndarray = None         # frozen point
    phasor: np.ndarray = None      # through: the phase of its transfer to W
                                   # at f_off per frozen point (unit complex),
                                   # from an AC run, or None (bound)


@dataclass
class SourcePart:
    name: str
    kind: str
    l_white: float
    l_flicker: float               # the part counted: dc term (direct) or bound
    l_flicker_bound: float
    method: str                    # "dc term" or "bound"


def combine(phases, gammas, qmax, f_offset_hz, sources):
    """Each source's parts (linear, 1/Hz), in the order given.

    gammas: {entry node: Gamma per phase}.  A direct source's ISF is
    Gamma_b - Gamma_a (a node that is not an entry node has none), its
    modulation's sign sign(V_a - V_b); s_white and s_flicker are its own
    densities.  A source through the circuit gives its densities at W
    (Gamma already in them); its flicker part is the bound, or, given the
    phase of its transfer to W at f_off at each frozen point (phasor) and its
    nodes' voltages, the dc term |mean(sigma phasor sqrt(S_f))|^2 / den (the
    transfer's magnitude is in S_f, its phase in the phasor)."""
    p = _check_phases(phases)
    n = len(p)
    den = _den(qmax, f_offset_hz)
    g = {k: _per_phase(v, n, f"gamma[{k}]") for k, v in gammas.items()}
    out = []
    for s in sources:
        sw = _per_phase(s.s_white, n, f"{s.name} s_white")
        sf = _per_phase(s.s_flicker, n, f"{s.name} s_flicker")
        if np.any(sw < 0) or np.any(sf < 0):
            raise IsfError(f"{s.name}: a density below zero")
        if s.kind == "direct":
            a, b = s.pair
            if a not in g and b not in g:
                raise IsfError(f"{s.name}: neither {a} nor {b} is an entry node")
            ge = g.get(b, np.zeros(n)) - g.get(a, np.zeros(n))
            sig = np.sign(_per_phase(s.v_a, n, f"{s.name} v_a")
                          - _per_phase(s.v_b, n, f"{s.name} v_b"))
            amp = ge * np.sqrt(sf)
            lw = float(np.mean(ge ** 2 * sw) / den)
            lf = float(np.mean(sig * amp) ** 2 / den)
            lb = float(np.mean(np.abs(amp)) ** 2 / den)
            out.append(SourcePart(s.name, s.kind, lw, lf, lb, "dc term"))
        elif s.kind == "through":
            lw = float(np.mean(sw) / den)
            lb = float(np.mean(np.sqrt(sf)) ** 2 / den)
            if s.phasor is None:
                out.append(SourcePart(s.name, s.kind, lw, lb, lb, "bound"))
                continue
            ph = np.asarray(s.phasor, dtype=complex)
            if ph.shape != (n,) or not np.allclose(np.abs(ph), 1, atol=1e-9):
                raise IsfError(f"{s.name}: phasor must be unit complex, one a phase")
            sig = np.sign(_per_phase(s.v_a, n, f"{s.name} v_a")
                          - _per_phase(s.v_b, n, f"{s.name} v_b"))
            lf = float(abs(np.mean(sig * ph * np.sqrt(sf))) ** 2 / den)
            out.append(SourcePart(s.name, s.kind, lw, lf, lb, "dc term (AC phase)"))
        else:
            raise IsfError(f"{s.name}: kind {s.kind!r} is not direct or through")
    return out


# ====================================================================== circuit

_ALLOWED_DOT = {".lib", ".include", ".inc", ".param", ".option", ".options",
                ".temp", ".model", ".subckt", ".ends", ".func", ".global",
                ".csparam", ".ic", ".nodeset", ".endl"}
_BEGIN = re.compile(r"^\*\s*isf:\s*resonator\s+begin\b", re.I)
_END = re.compile(r"^\*\s*isf:\s*resonator\s+end\b", re.I)
_NODE = re.compile(r"[A-Za-z0-9_.]+")


@dataclass
class Circuit:
    """The circuit text split for the driver's decks."""
    full: str           # everything (transient runs)
    active: str         # without the resonator (frozen noise runs)
    resonator: str      # header, subcircuit definitions and the resonator only


def split_circuit(text):
    """Check the circuit text and split it (see the module's docstring)."""
    lines = text.splitlines()
    full, active, reso = [], [], []
    in_res = seen_begin = seen_end = False
    depth = 0
    kind = None          # kind of the last logical line, for '+' lines
    for i, ln in enumerate(lines, 1):
        s = ln.strip()
        low = s.lower()
        if _BEGIN.match(s):
            if in_res or seen_begin:
                raise IsfError(f"circuit line {i}: second resonator begin")
            in_res = seen_begin = True
            continue
        if _END.match(s):
            if not in_res:
                raise IsfError(f"circuit line {i}: resonator end without begin")
            in_res, seen_end = False, True
            continue
        if not s or s.startswith("*"):
            full.append(ln)
            continue
        if s.startswith("+"):
            if kind is None:
                raise IsfError(f"circuit line {i}: continuation of nothing")
        elif s.startswith("."):
            word = low.split()[0]
            if word not in _ALLOWED_DOT:
                raise IsfError(
                    f"circuit line {i}: {word} not allowed (the driver adds "
                    "analyses, saves and .control itself)")
            if word in (".option", ".options") and "klu" in low:
                raise IsfError(f"circuit line {i}: KLU breaks .noise (the noise "
                               "decks select Sparse after the circuit; an inline "
                               "KLU option would be read there too)")
            if word == ".subckt":
                depth += 1
            if word == ".ends":
                depth -= 1
                if depth < 0:
                    raise IsfError(f"circuit line {i}: .ends without .subckt")
            if in_res:
                raise IsfError(f"circuit line {i}: dot-card inside the resonator")
            kind = "ic" if word in (".ic", ".nodeset") else "head"
        else:
            if in_res:
                kind = "res"
            elif depth > 0:
                kind = "head"
            else:
                kind = "active"
        full.append(ln)
        if kind != "res":
            active.append(ln)
        if kind in ("head", "res"):
            reso.append(ln)
    if in_res or not (seen_begin and seen_end):
        raise IsfError("circuit: no complete '* isf: resonator begin/end' block")
    if depth != 0:
        raise IsfError("circuit: .subckt without .ends")
    code = [ln for ln in full if not ln.strip().startswith("*")]
    nodes = set(re.findall(r"[a-z0-9_]+", "\n".join(code).lower()))
    for n in ("tank_p", "tank_n"):
        if n not in nodes:
            raise IsfError(f"circuit: no node {n}")
    return Circuit("\n".join(full), "\n".join(active), "\n".join(reso))


def _check_node(circuit_text, n, what):
    """A node of the top level, or one inside an instance (xdut.xcore.tail),
    which must start with an instance name of the circuit; ngspice then
    fails the run if it does not know the node."""
    if not _NODE.fullmatch(n):
        raise IsfError(f"{what} {n!r} is not a node name")
    if n == "0":
        return
    head = n.split(".")[0]
    pat = (rf"^\s*{re.escape(head)}\s" if "." in n else
           rf"(?<![\w.]){re.escape(n)}(?![\w.])")
    if not re.search(pat, circuit_text, re.I | re.M):
        raise IsfError(f"{what} {n} is not in the circuit")


# ====================================================================== running

@dataclass
class Runner:
    """Runs ngspice decks one at a time in `folder` and counts their CPU."""
    folder: str
    command: list
    timeout_s: float = None
    cpu_s: float = 0.0
    runs: list = field(default_factory=list)
    cpu_by_run: dict = field(default_factory=dict)

    def run(self, name, deck):
        path = os.path.join(self.folder, name + ".cir")
        log = os.path.join(self.folder, name + ".log")
        # stderr apart: ngspice's notes on stderr (unbuffered) otherwise land
        # inside the printed lines of its buffered stdout, and a value line
        # can't be read (seen: 'isf_op 7 0.33 ...Note: Starting dynamic gmin').
        err = os.path.join(self.folder, name + ".err")
        with open(path, "w") as f:
            f.write(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            with open(log, "w") as lf, open(err, "w") as ef:
                rc = subprocess.run(self.command + [name + ".cir"],
                                    cwd=self.folder, stdout=lf,
                                    stderr=ef,
                                    timeout=self.timeout_s).returncode
        except FileNotFoundError as e:
            raise IsfError(f"ngspice command not found: {e}") from None
        except subprocess.TimeoutExpired:
            raise IsfError(f"{name}: ngspice timed out") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (
            after.ru_stime - before.ru_stime)
        self.cpu_s += cpu
        self.cpu_by_run[name] = cpu
        self.runs.append(name)
        with open(log) as lf:
            text = lf.read()
        with open(err) as ef:
            errors = ef.read()
        if rc != 0:
            raise IsfError(f"{name}: ngspice exit {rc} (see {log}, {err})")
        bad = re.search(r"(timestep too small|singular matrix|aborted|"
                        r"no such vector|no such plot|"
                        r"^\s*error\b.*$)", text + "\n" + errors, re.I | re.M)
        if bad:
            raise IsfError(f"{name}: ngspice said {bad.group(0).strip()!r} "
                           f"(see {log})")
        return text


def make_runner(folder, ngspice=("ngspice", "-b"), spiceinit_lines=(),
                timeout_s=None, sub="isf_runs"):
    """A Runner in folder/sub, with its own .spiceinit (one thread)."""
    folder = os.path.abspath(folder)
    runs = os.path.join(folder, sub)
    os.makedirs(runs, exist_ok=True)
    with open(os.path.join(runs, ".spiceinit"), "w") as f:
        f.write("\n".join(["set num_threads=1", *spiceinit_lines]) + "\n")
    cmd = shlex.split(ngspice) if isinstance(ngspice, str) else list(ngspice)
    return Runner(runs, cmd, timeout_s)


def pulse(name, node_from, node_to, charge, t_centre, width):
    """A trapezoid current pulse of the given charge from node_from through
    the source into node_to, centred at t_centre; edges width/4, flat top
    width/2."""
    tr = width / 4
    pw = width / 2
    amp = charge / (pw + tr)
    td = t_centre - tr - pw / 2
    if td < 0:
        raise IsfError(f"{name}: pulse would start before t = 0")
    return (f"{name} {node_from} {node_to} PULSE(0 {amp:.9e} {td:.15e} "
            f"{tr:.6e} {tr:.6e} {pw:.6e} 1)")


def tran_deck(circuit, saves, extra, tmax, tstop, control_lines=()):
    """Transient deck: the circuit and extra lines (kick, pulses, sources),
    saving v(node) for `saves`, written with 15 digits to tran.txt.
    control_lines run before the analysis (kit fixes such as altermod)."""
    vecs = " ".join(f"v({n})" for n in saves)
    lines = ["* isf driver: transient run", circuit, extra,
             f".save {vecs}", ".control", "set wr_singlescale",
             "set wr_vecnames", "set numdgt=15", *control_lines,
             f"tran {tmax:.6e} {tstop:.15e} 0 {tmax:.6e}",
             f"wrdata tran.txt {vecs}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_tran(runner, name, deck, saves, tstop):
    """Run a transient deck of tran_deck; its data, which must reach tstop."""
    path = os.path.join(runner.folder, "tran.txt")
    if os.path.exists(path):
        os.remove(path)
    runner.run(name, deck)
    d = measure.read_wrdata(path)
    os.replace(path, os.path.join(runner.folder, name + ".txt"))
    for n in saves:
        if f"v({n})".lower() not in d:
            raise IsfError(f"{name}: no v({n}) in its output")
    if "time" not in d:
        raise IsfError(f"{name}: no time scale in its output")
    if d["time"][-1] < tstop * (1 - 1e-9):
        raise IsfError(f"{name}: stopped at {d['time'][-1]:.4g} s before "
                       f"{tstop:.4g} s")
    return d


def read_raw_ascii(path):
    """An ngspice ascii raw file (`set filetype=ascii`, `write`): a list of
    (name, values) in file order (names may repeat, as some devices give two
    noise parts one name)."""
    if not os.path.isfile(path):
        raise IsfError(f"{path}: no such file")
    with open(path) as f:
        lines = f.read().split("\n")
    try:
        nv = int(next(ln for ln in lines if ln.startswith("No. Variables:"))
                 .split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:"))
                   .split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise IsfError(f"{path}: not an ascii raw file") from None
    names = []
    for ln in lines[iv + 1:iv + 1 + nv]:
        parts = ln.strip("\n").split("\t")
        parts = [p for p in parts if p != ""]
        if len(parts) < 2:
            raise IsfError(f"{path}: unparsed variable line {ln!r}")
        names.append(parts[1].strip())
    toks = " ".join(lines[ival + 1:]).split()
    if len(toks) != npts * (nv + 1):
        raise IsfError(f"{path}: {len(toks)} values, expected {npts * (nv + 1)}")
    try:
        vals = np.array([float(x) for x in toks]).reshape(npts, nv + 1)
    except ValueError:
        raise IsfError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(vals)):
        raise IsfError(f"{path}: a value is not finite")
    if not np.array_equal(vals[:, 0], np.arange(npts)):
        raise IsfError(f"{path}: points out of order")
    return [(n, vals[:, j + 1]) for j, n in enumerate(names)]


@dataclass
class NoiseSpectrum:
    """One .noise output: frequencies, total density (V/sqrt(Hz) at the
    output) and each device's total and flicker part."""
    freq: np.ndarray
    total: np.ndarray
    device: dict          # name -> total density per frequency
    flicker: dict         # name -> flicker density per frequency (0 if none)


def noise_spectrum(path):
    """Read a noise1 plot written by `write`: group each device's parts
    (onoise_<dev>_<part>) under its total (onoise_<dev>), checking that the
    parts' squares add up to the total's and the totals' to the output's."""
    raw = read_raw_ascii(path)
    named = {}
    for n, v in raw:
        named.setdefault(n.lower(), []).append(v)
    if "frequency" not in named or "onoise_spectrum" not in named:
        raise IsfError(f"{path}: no frequency or onoise_spectrum")
    freq = named["frequency"][0]
    total = named["onoise_spectrum"][0]
    names = sorted(n for n in named if n.startswith("onoise_")
                   and n != "onoise_spectrum")
    # a top is a name that no other name extends by "_..."; a name's parts
    # are the names that extend it.  The prefixes of a name at its "_" are
    # nested, so at most one of them is a top (linear in the names: a
    # pairwise search took a second a file of 3781 names)
    nameset = set(names)

    def prefixes(n):
        return [n[:i] for i, ch in enumerate(n) if ch == "_" and n[:i] in nameset]
    tops = [n for n in names if not prefixes(n)]
    topset = set(tops)
    parts_of = {t: [] for t in tops}
    for m in names:
        for p in prefixes(m):
            if p in topset:
                parts_of[p].append(m)
    device, flicker = {}, {}
    for t in tops:
        if len(named[t]) != 1:
            raise IsfError(f"{path}: device noise {t} given twice")
        tot = named[t][0]
        parts = [(m[len(t) + 1:], v) for m in parts_of[t] for v in named[m]]
        if parts:
            sq = sum(v ** 2 for _, v in parts)
            if not np.allclose(sq, tot ** 2, rtol=0.02, atol=1e-40):
                raise IsfError(f"{path}: the parts of {t} do not add up to it")
        flk = sum((v ** 2 for m, v in parts if FLICKER_NAME.search(m)),
                  np.zeros_like(tot))
        device[t[len("onoise_"):]] = tot
        flicker[t[len("onoise_"):]] = np.sqrt(flk)
    if not device and np.any(total > 0):
        raise IsfError(f"{path}: no device noise (points per summary unset?)")
    sq = sum((v ** 2 for v in device.values()), np.zeros_like(total))
    if not np.allclose(sq, total ** 2, rtol=0.02, atol=1e-40):
        raise IsfError(f"{path}: the devices' noise does not add up to the "
                       "output's")
    return NoiseSpectrum(freq, total, device, flicker)


def match_device(devices, path):
    """The one device noise name that holds the instance path (dot-delimited,
    case-insensitive): n.xdut.xcore.xp1.nsg13_lv_pmos holds xdut.xcore.xp1."""
    pat = re.compile(r"(^|\.)" + re.escape(path.lower()) + r"(\.|$)")
    hits = [d for d in devices if pat.search(d.lower())]
    if len(hits) != 1:
        raise IsfError(f"device {path}: {len(hits)} noise entries match "
                       f"({', '.join(hits[:4])})")
    return hits[0]


# ---------------------------------------------------------- sequential runs

def _matched(cz_ref, cz_inj, idx, period, name):
    """The injected run's rising crossing nearest each reference crossing
    cz_ref[i], i in idx; it must lie within a quarter period."""
    out = []
    for i in idx:
        j = int(np.argmin(np.abs(cz_inj - cz_ref[i])))
        if abs(cz_inj[j] - cz_ref[i]) > period / 4:
            raise IsfError(f"{name}: lost the crossing near "
                           f"{cz_ref[i]:.6e} s of the reference run")
        out.append(cz_inj[j])
    return np.array(out)


def _period_amplitudes(t, vd, edges):
    """(max - min) / 2 of vd between successive times in edges."""
    idx = np.searchsorted(t, edges)
    amps = []
    for a, b in zip(idx[:-1], idx[1:]):
        if b - a < 4:
            raise IsfError("a period holds fewer than 4 samples")
        seg = vd[a:b]
        amps.append((seg.max() - seg.min()) / 2)
    return np.array(amps)


@dataclass
class SequentialReading:
    """What one injected run gives (see read_sequential)."""
    readings: np.ndarray      # the model's phase advance (rad) just before each
                              # injection, and at the last crossing: 0 .. N
    shifts: np.ndarray        # each injection's settled phase step (rad), N
    fm_hz: np.ndarray         # frequency offset per unit charge, per group (Hz)
    tau_periods: float        # the settle's time constant (reference periods)
    window_residual: np.ndarray  # spread of theta minus the model over each
                              # reading window (rad), 0 .. N: judged
    gap_residual: np.ndarray  # the same over all the crossings fitted in each
                              # gap (rad), 0 .. N: reported
    settle_left: np.ndarray   # the settle still to come after each gap's last
                              # crossing (rad), N
    window_ptp: np.ndarray    # spread of the phase over each reading window (rad)
    shifts_mean: np.ndarray   # the earlier reading: change of the mean phase over
                              # the reading windows (rad), N, for comparison
    amp_peak: np.ndarray      # |amplitude change| just after each injection (V)
    amp_residual: np.ndarray  # |amplitude change| in the reading window after it (V)
    fm_runs: np.ndarray = None  # each run's own offsets, per group (Hz per
                              # unit charge; nan with one run)
    fm_kept: list = None      # per group: its offset fitted in this reading
    fm_asked: list = None     # per group: asked for (FM_SSE_DROP) and agreed
                              # by the runs (FM_AGREE)
    fm_all: np.ndarray = None  # the offsets with every group's fitted (Hz per
                              # unit charge)
    fm_drop: np.ndarray = None  # each group's offset, the others fitted: its
                              # drop of the sum of squares (fraction)
    shifts_all: np.ndarray = None  # the shifts with every group's offset fitted
    with_offsets: object = None  # the reading with the offsets of fm_kept
                              # (a SequentialReading), or None (see pick_reading)


X_FIRST = 1.0    # periods: crossings closer than this after an injection are
                 # not fitted (inside its period the phase still jumps)
X_NEAR = 0.05    # periods: nor those this close before one (its pulse)
TAU_GRID = np.geomspace(0.3, 40.0, 48)     # settle time constants tried (periods)
FM_SSE_DROP = 0.05   # an offset is fitted only where it takes this much off the
                 # sum of squares, the others fitted (one column of nothing takes
                 # about 0.3 % off at 500 crossings).  Code 63: at tt, 0.2 V, 76,
                 # 25 and 36 % (tank_p, tank_n, tail); at fast, 0.2 V, 17, 3 and
                 # 2 %; at fast, 0.6 V, at most 1.4 %, where ngspice's jumps and a
                 # slow settle at a few injections, read as an offset, moved the
                 # tail's Gamma by 30 %
FM_AGREE = 0.5   # the runs' offsets of a group (per unit charge) may differ by
                 # this much of the shared one; over it, not resolved: ngspice's
                 # jumps of 0.2 mrad (RESIDUAL_FLOOR) in a run of small charge
                 # read as offsets of 1e6 Hz per unit dq / q_max at the tail
                 # (code 63, fast, 0.6 V), the runs 3 to 10 times apart


def _least_squares(a, y):
    """Least squares by the normal equations on unit-norm columns (LAPACK's
    SVD took 0.9 s a solve on a loaded 8-core machine with OpenBLAS's
    threads, 80 solves a run; these take milliseconds)."""
    norm = np.sqrt(np.sum(a * a, axis=0))
    norm[norm == 0] = 1.0
    b = a / norm
    m = b.T @ b
    m[np.diag_indices_from(m)] += 1e-12
    p = np.linalg.solve(m, b.T @ y)
    return p / norm


def _design(x_rows, t_inj, period, tau, group, charge, n_groups, x_first):
    """Columns of the model (see read_sequential): a constant, then for each
    injection its step and its settle, then one frequency offset per group."""
    n = len(t_inj)
    a = np.zeros((len(x_rows), 1 + 2 * n + n_groups))
    a[:, 0] = 1.0
    for i in range(n):
        x = (x_rows - t_inj[i]) / period
        on = x > 0
        a[on, 1 + i] = 1.0
        a[on, 1 + n + i] = np.exp(-(x[on] - x_first) / tau)
        a[on, 1 + 2 * n + group[i]] += charge[i] * x[on]
    return a


def read_sequential(t_ref, vd_ref, t_inj, vd_inj, j0, n_gap, n_read, n_inj,
                    name="inj", inj_times=None, groups=None, charges=None):
    """read_runs for one injected run."""
    return read_runs(t_ref, vd_ref, [(name, t_inj, vd_inj, charges)], j0,
                     n_gap, n_read, n_inj, inj_times, groups)[0]


def read_runs(t_ref, vd_ref, runs, j0, n_gap, n_read, n_inj, inj_times=None,
              groups=None):
    """Read the phase step of each of n_inj injections made one after
    another, in each of the injected runs (name, t, vd, charges): the same
    schedule at other charges.  Injection k falls in the reference period
    that starts at its rising crossing j0 + k n_gap (at inj_times[k] if
    given, else mid-period).

    The phase difference theta (advance > 0: -2 pi dt / T at each rising
    crossing of an injected run matched to the reference's; crossings on
    the cubic through the samples around them) is fitted over every crossing
    from n_read before the first injection to the last, leaving out those
    within X_FIRST periods after an injection and X_NEAR before one, by

        theta(t) = c + sum_k u(t - t_k) [ s_k + a_k exp(-(x_k - 1) / tau)
                                          + 2 pi F_g(k) q_k T x_k ]

    x_k = (t - t_k) / T in periods: each injection gives a step s_k (the
    settled phase step: its shift), a settle a_k that dies with one time
    constant tau (the amplitude's return, AM to PM; chosen from TAU_GRID by
    the least squares), and a frequency offset that lasts, F Hz per unit
    charge q_k (charges[k], e.g. dq / q_max) for each group of injections
    (groups[k], e.g. its entry node): a charge that moves a slow node.  c,
    s_k and a_k are each run's own; tau and F, properties of the oscillator
    per unit charge, are shared by the runs (fitted together: in a run of
    small charge, ngspice's own jumps of 0.2 mrad let them wander).  Gives,
    per run, the shifts s_k, F, tau, the spread of the residual over each
    reading window (the n_read crossings before each next injection) and
    over each gap's crossings, and the settle still to come after each
    gap's last crossing, |a_k| exp(-(x_last - 1) / tau): the caller judges
    them.  Also the earlier reading (the change of the mean phase over the
    reading windows), the spread of theta over those windows, and, per
    injection, the largest |change of the per-period amplitude| in the three
    periods from the one it falls in, and the largest in the whole periods
    between the reading crossings after it."""
    cz = measure.rising_crossings(t_ref, vd_ref)
    last = j0 + n_inj * n_gap
    if j0 - n_read < 0 or last + 1 > len(cz) - 1:
        raise IsfError(f"{runs[0][0] if runs else 'inj'}: the reference run "
                       "does not hold the injection schedule")
    if n_gap < n_read + 3:
        raise IsfError("n_gap must exceed n_read by at least 3 periods")
    if not runs:
        raise IsfError("no injected run to read")
    period = float(np.mean(np.diff(cz[j0 - n_read:last + 1])))
    idx = np.arange(j0 - n_read, last + 1)
    pre = np.arange(j0 - n_read, j0)                   # before any injection
    local = np.diff(cz[idx[0]:last + 2])              # reference period at each
    if inj_times is None:
        inj_times = [(cz[j0 + k * n_gap] + cz[j0 + k * n_gap + 1]) / 2
                     for k in range(n_inj)]
    t_k = np.asarray(inj_times, dtype=float)
    group = np.zeros(n_inj, dtype=int) if groups is None else np.asarray(groups)
    if (t_k.shape != (n_inj,) or group.shape != (n_inj,)
            or not np.all(np.isfinite(t_k))):
        raise IsfError("injection times and groups must be finite, one each")
    for k in range(n_inj):
        a, b = cz[j0 + k * n_gap], cz[j0 + k * n_gap + 1]
        if not a - X_NEAR * period <= t_k[k] < b:
            raise IsfError(f"injection {k} is not in its period")
    n_groups = int(group.max()) + 1
    if group.min() < 0 or len(set(group.tolist())) != n_groups:
        raise IsfError("groups must number 0 .. n-1, each used")
    x_rec = np.full(len(idx), np.inf)                  # after the latest injection
    x_next = np.full(len(idx), np.inf)                 # before the next one
    for tk in t_k:
        dx = (cz[idx] - tk) / period
        x_rec = np.where(dx >= 0, np.minimum(x_rec, dx), x_rec)
        x_next = np.where(dx < 0, np.minimum(x_next, -dx), x_next)
    rows = (x_rec >= X_FIRST) & (x_next >= X_NEAR)
    gap = np.searchsorted(t_k, cz[idx], side="right")  # 0 before any injection
    for g in range(n_inj + 1):
        if np.sum(rows & (gap == g)) < (3 if g == 0 else 2):
            raise IsfError(f"too few crossings to read gap {g}")
    xr = cz[idx][rows]
    gr = gap[rows]
    data = []
    for name, t_inj, vd_inj, charges in runs:
        ci = measure.rising_crossings(t_inj, vd_inj)
        try:
            _matched(cz, ci, pre, period, name)
        except IsfError:
            raise IsfError(
                f"{name}: differs from the reference run before the first "
                "injection (its crossings there are over a quarter period "
                "away): the two runs are not in one state") from None
        cm = _matched(cz, ci, idx, period, name)      # cm[i - idx[0]]
        theta = -2 * np.pi * (cm - cz[idx]) / local
        q = np.ones(n_inj) if charges is None else np.asarray(charges, dtype=float)
        if q.shape != (n_inj,) or not np.all(np.isfinite(q)) or np.any(q == 0):
            raise IsfError(f"{name}: charges must be finite and non-zero, "
                           "one each")
        data.append((name, t_inj, vd_inj, cm, theta, q))
    n_run = len(data)
    own = 1 + 2 * n_inj                                # c, s_k, a_k of a run
    y = np.concatenate([d[4][rows] for d in data])

    def design(tau, kept, shared=True):
        """Each run's own columns, then the offsets of the kept groups
        (shared by the runs, or each run's own)."""
        cols = [g for g in range(n_groups) if kept[g]]
        n_fm = len(cols) * (1 if shared else n_run)
        a = np.zeros((len(y), n_run * own + n_fm))
        for r, d in enumerate(data):
            blk = _design(xr, t_k, period, tau, group, d[5], n_groups, X_FIRST)
            sl = slice(r * len(xr), (r + 1) * len(xr))
            a[sl, r * own:(r + 1) * own] = blk[:, :own]
            at = n_run * own + (0 if shared else r * len(cols))
            a[sl, at:at + len(cols)] = blk[:, own:][:, cols]
        return a

    def fit_at(tau, kept):
        a = design(tau, kept)
        p = _least_squares(a, y)
        return float(np.sum((y - a @ p) ** 2)), tau, p, a

    def fit(kept):
        """The least squares over TAU_GRID, then a golden-section search
        between the best point's neighbours."""
        res = [fit_at(tau, kept) for tau in TAU_GRID]
        i = int(np.argmin([r[0] for r in res]))
        lo, hi = TAU_GRID[max(i - 1, 0)], TAU_GRID[min(i + 1, len(TAU_GRID) - 1)]
        best = res[i]
        g = (math.sqrt(5) - 1) / 2
        a_, b_ = hi - g * (hi - lo), lo + g * (hi - lo)
        fa, fb = fit_at(a_, kept), fit_at(b_, kept)
        for _ in range(12):
            if fa[0] < fb[0]:
                hi, b_, fb = b_, a_, fa
                a_ = hi - g * (hi - lo)
                fa = fit_at(a_, kept)
            else:
                lo, a_, fa = a_, b_, fb
                b_ = lo + g * (hi - lo)
                fb = fit_at(b_, kept)
        for r in (fa, fb):
            if r[0] < best[0]:
                best = r
        return best

    # which offsets the data ask for: each group's drop of the sum of
    # squares with every other group's fitted (its own, leaving it out and
    # putting it back), and, with several runs, each run's own at the shared
    # tau (an offset per unit charge is the same at every charge)
    sse_all, tau_all, p_all, _ = fit([True] * n_groups)
    fm_drop = np.array([1 - sse_all / max(fit([h != g for h in range(
        n_groups)])[0], 1e-300) for g in range(n_groups)])
    fm_all = p_all[n_run * own:] / (2 * np.pi * period)
    shifts_all = [p_all[r * own + 1:r * own + 1 + n_inj] for r in range(n_run)]
    fm_runs = np.full((n_run, n_groups), np.nan)
    agree = [True] * n_groups
    if n_run > 1:
        pr = _least_squares(design(tau_all, [True] * n_groups, shared=False), y)
        fm_runs = pr[n_run * own:].reshape(n_run, n_groups) / (2 * np.pi * period)
        agree = [bool(np.ptp(fm_runs[:, g]) <= FM_AGREE * abs(fm_all[g]))
                 for g in range(n_groups)]
    kept = [bool(fm_drop[g] >= FM_SSE_DROP and agree[g]) for g in range(n_groups)]

    def readings_of(kept):
        """Each run's SequentialReading from the model with the offsets of
        the kept groups."""
        _, tau, p, a = fit(kept)
        resid_all = y - a @ p
        fm = np.zeros(n_groups)
        fm[np.array(kept)] = p[n_run * own:] / (2 * np.pi * period)
        out = []
        for r, (name, t_inj, vd_inj, cm, theta, q) in enumerate(data):
            pr = np.concatenate([p[r * own:(r + 1) * own],
                                 fm * 2 * np.pi * period])
            resid = resid_all[r * len(xr):(r + 1) * len(xr)]
            # judged where the earlier reading was read: the last n_read
            # crossings before each next injection; over the gap reported
            window_residual = np.array([np.ptp(resid[gr == g][-n_read:])
                                        for g in range(n_inj + 1)])
            gap_residual = np.array([np.ptp(resid[gr == g])
                                     for g in range(n_inj + 1)])
            steps = pr[1:1 + n_inj]
            settle = pr[1 + n_inj:1 + 2 * n_inj]
            settle_left = np.empty(n_inj)
            for k in range(n_inj):
                x_last = (xr[gr == k + 1].max() - t_k[k]) / period
                settle_left[k] = abs(settle[k]) * math.exp(
                    -(x_last - X_FIRST) / tau)
            model = _design(cz[idx], t_k, period, tau, group, q, n_groups,
                            X_FIRST) @ pr
            readings = [pr[0]] + [model[np.searchsorted(cz[idx], tk) - 1]
                                  for tk in t_k[1:]]
            readings.append(model[-1])
            a_ref = _period_amplitudes(t_ref, vd_ref, cz[idx])
            a_inj = _period_amplitudes(t_inj, vd_inj, cm)
            da = np.abs(a_inj - a_ref)                # per period idx[:-1]
            means, ptp, peak, amp_res = [], [], [], []
            for k in range(n_inj + 1):
                w = np.arange(j0 + k * n_gap - n_read, j0 + k * n_gap) - idx[0]
                means.append(theta[w].mean())
                ptp.append(np.ptp(theta[w]))
                if k > 0:
                    amp_res.append(da[w[:-1]].max())  # whole periods before the next
                    s = j0 + (k - 1) * n_gap - idx[0]
                    peak.append(da[s:s + 3].max())
            out.append(SequentialReading(
                np.array(readings), steps, fm.copy(), float(tau),
                window_residual, gap_residual, settle_left, np.array(ptp),
                np.diff(means), np.array(peak), np.array(amp_res),
                fm_runs.copy(), list(kept), None, fm_all.copy(),
                fm_drop.copy(), shifts_all[r]))
        return out

    # the reading without offsets; the one with the offsets the data ask for
    # (and the runs agree on) beside it, for the caller to take where the
    # first refuses (pick_reading)
    out = readings_of([False] * n_groups)
    alt = readings_of(kept) if any(kept) else [None] * n_run
    for r, o in zip(out, alt):
        r.fm_asked = list(kept)
        r.with_offsets = o
        if o is not None:
            o.fm_asked = list(kept)
    return out


def window_moving(full, half, unit, sc, max_window_drift=0.05):
    """The moving test on the two injected runs' readings (full charge and
    halved): (moving, residual, settle), the largest residual of the fit
    over a reading window and the largest settle still to come after a gap,
    each as a fraction of its limit: max_window_drift of the charge that
    the window follows (dq / q_max = unit, times sc per injection; before
    the first injection, unit), or RESIDUAL_FLOOR.  Over 1 is moving."""
    sc = np.asarray(sc, dtype=float)
    out = []
    for r, size in ((full, 1.0), (half, 0.5)):
        n = len(r.shifts)
        if sc.shape != (n,) or r.window_residual.shape != (n + 1,) or (
                r.settle_left.shape != (n,)):
            raise IsfError("the readings and the charges do not match")
        lim_i = np.maximum(max_window_drift * unit * size * sc, RESIDUAL_FLOOR)
        lim_g = np.concatenate([[max(max_window_drift * unit * size,
                                     RESIDUAL_FLOOR)], lim_i])
        vals = np.concatenate([r.window_residual / lim_g, r.settle_left / lim_i])
        if not np.all(np.isfinite(vals)):
            raise IsfError("a reading's residual or settle is not a number")
        out.append(((r.window_residual / lim_g).max(),
                    (r.settle_left / lim_i).max()))
    resid = float(max(o[0] for o in out))
    settle = float(max(o[1] for o in out))
    return bool(resid > 1 or settle > 1), resid, settle


def pick_reading(full, half, unit, sc, max_window_drift=0.05):
    """The reading to take (read_runs' for the full and the halved run):
    the one without offsets where it passes window_moving; else the one
    with the offsets the data ask for and the runs agree on (with_offsets),
    where that passes; else WindowMoving.  (full, half, residual, settle)."""
    moving, resid, settle = window_moving(full, half, unit, sc,
                                          max_window_drift)
    if not moving:
        return full, half, resid, settle
    tried = ""
    if full.with_offsets is not None and half.with_offsets is not None:
        fo, ho = full.with_offsets, half.with_offsets
        m2, r2, s2 = window_moving(fo, ho, unit, sc, max_window_drift)
        if not m2:
            return fo, ho, r2, s2
        tried = f"; with the offsets the runs ask for, {r2:.3f} and {s2:.3f}"
    raise WindowMoving(
        f"the phase still moves inside a reading window: the fit leaves "
        f"{resid:.3f} and the settle still to come is {settle:.3f} of the "
        f"limit{tried} ({max_window_drift} of its dq / q_max, or "
        f"{RESIDUAL_FLOOR:g} rad): raise n_gap")


def fm_bound_db(fm_hz, gamma, offset_hz):
    """What a frequency offset F (Hz per unit dq / q_max) that lasts beyond
    1 / (2 pi f_off) adds to the white noise entering at a node whose ISF is
    gamma, dB: a charge q moves the phase by Gamma q / q_max at once and then
    at 2 pi F q / q_max rad/s, so at f_off the phase per charge is
    (Gamma + F / (j f_off)) / q_max; the two terms are in quadrature and add
    in power, 10 log10(1 + (F / f_off)^2 / mean(Gamma^2))."""
    g = np.asarray(gamma, dtype=float)
    ms = float(np.mean(g ** 2))
    if not (ms > 0 and math.isfinite(fm_hz) and offset_hz > 0):
        raise IsfError("fm_bound_db: needs a finite offset and a non-zero Gamma")
    return 10 * math.log10(1 + (fm_hz / offset_hz) ** 2 / ms)


def state_difference(t_ref, vd_ref, t_run, vd_run, t_from, t_to):
    """Relative frequency difference of a run against the reference over
    [t_from, t_to] (both from their rising crossings there): the check that
    two runs oscillate in one state before anything sets them apart."""
    out = []
    for t, vd in ((t_ref, vd_ref), (t_run, vd_run)):
        c = measure.crossings(t, vd, 0.0, "rise")
        c = c[(c >= t_from) & (c <= t_to)]
        if len(c) < 6:
            raise IsfError("fewer than 5 periods to compare two runs' states")
        out.append((len(c) - 1) / (c[-1] - c[0]))
    return float((out[1] - out[0]) / out[0])


def window_end(t_settle, n_entries, n_gap, f_min_hz):
    """End of the injection window (s): the reference run covers this long
    for the slowest oscillation it is sized for (f_min_hz); a segment of the
    caller's own (extra_lines) may start here."""
    return t_settle + (n_entries * N_PHASES * n_gap + 4) / f_min_hz


# ---------------------------------------------------------- frozen noise

def _noise_deck(circuit, entries, freeze, quiet, targets, weights, f_off, f0,
                control_lines, weighted=True):
    """Frozen-operating-point deck (see the module's docstring)."""
    t0 = targets[0]
    # the configuration's header may select KLU for the transients; KLU breaks
    # .noise, and a later '.option sparse' selects Sparse 1.3 again
    lines = ["* isf driver: frozen operating points, .noise", circuit, ".option sparse"]
    for j, n in enumerate(entries):
        lines += [f"Risf_e{j} {n} isf_e{j} {R_SENSE} noisy=0",
                  f"Visf_e{j} isf_e{j} 0 dc {t0[n]:.9e}"
                  + (" ac 1" if j == 0 else "")]
    for j, n in enumerate(freeze):
        lines += [f"Lisf_x{j} {n} isf_x{j} {L_FREEZE}",
                  f"Visf_x{j} isf_x{j} 0 dc {t0[n]:.9e}"]
    if weighted:
        prev = "0"
        for j, n in enumerate(entries):
            lines.append(f"Eisf_w{j} isf_w{j} {prev} {n} isf_e{j} 0")
            prev = f"isf_w{j}"
    lines += [".control", "set filetype=ascii", *control_lines]
    shown = list(entries) + list(freeze) + list(quiet)
    srcs = ([f"visf_e{j}" for j in range(len(entries))]
            + [f"visf_x{j}" for j in range(len(freeze))])
    held = list(entries) + list(freeze)
    for k, tg in enumerate(targets):
        for n, s in zip(held, srcs):
            lines.append(f"alter {s} dc = {tg[n]:.9e}")
        lines.append("op")
        lines.append(f"echo isf_op {k} " + " ".join(
            "0" if n == "0" else f"$&v({n})" for n in shown))
        outs = []
        if weighted:
            for j in range(len(entries)):
                lines.append(f"alter eisf_w{j} gain = "
                             f"{weights[k][j] / R_SENSE:.9e}")
            outs.append((f"v(isf_w{len(entries) - 1})", f"w_{k}"))
        for j, n in enumerate(entries):
            outs.append((f"v({n},isf_e{j})", f"e{j}_{k}"))
        for out, tag in outs:
            lines += [f"noise {out} visf_e0 lin 2 {f_off:.9e} {f0:.9e} 1",
                      "setplot previous", f"write noise_{tag}.raw",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), shown


def with_nodesets(runner, name, deck):
    """The deck with a .nodeset for every node at its first operating point.

    Each op, .noise and .ac of a frozen-point deck starts its operating point
    from the junctions' initial guess, and the IP's took dynamic gmin stepping
    every time (45 s of CPU for the 12 points' 60 operating points at code
    63, tt).  A probe runs the deck's control lines up to its first `op` and
    prints every node; the deck then carries those values as nodesets, which
    only guide the first iterations: the 12 points' node voltages agreed to
    the printed 6 digits, the densities within 0.22 %, in 8.1 s of CPU."""
    head, sep, ctl = deck.partition("\n.control\n")
    k = ctl.find("\nop\n")
    if not sep or k < 0:
        raise IsfError(f"{name}: no .control block with an op to probe")
    probe = head + sep + ctl[:k] + "\nop\nprint all\n.endc\n.end\n"
    log = runner.run(name + "_nodeset", probe)
    sets = []
    for m in re.finditer(r"^(\S+) = (\S+)$", log, re.M):
        n, v = m.groups()
        if "#" in n or "(" in n or "@" in n:
            continue
        try:
            x = float(v)
        except ValueError:
            raise IsfError(f"{name}: unparsed node voltage {m.group(0)!r}") from None
        if not math.isfinite(x):
            raise IsfError(f"{name}: node {n} at {v}")
        sets.append(f".nodeset v({n})={x:.9g}")
    if not sets:
        raise IsfError(f"{name}: the probe printed no node voltage")
    return head + "\n" + "\n".join(sets) + sep + ctl


def run_noise(runner, name, circuit, entries, freeze, quiet, targets,
              weights, f_off, f0, control_lines, weighted=True):
    """Run the frozen deck; per phase: ({node: V at the operating point},
    W spectrum or None, [spectrum at each entry's sense])."""
    tags = ([f"w_{k}" for k in range(len(targets))] if weighted else []) + [
        f"e{j}_{k}" for k in range(len(targets)) for j in range(len(entries))]
    for tag in tags:
        p = os.path.join(runner.folder, f"noise_{tag}.raw")
        if os.path.exists(p):
            os.remove(p)
    deck, shown = _noise_deck(circuit, entries, freeze, quiet, targets,
                              weights, f_off, f0, control_lines, weighted)
    log = runner.run(name, with_nodesets(runner, name, deck))
    ops = {}
    for m in re.finditer(r"^isf_op (\d+) (.*)$", log, re.M):
        try:
            ops[int(m.group(1))] = [float(v) for v in m.group(2).split()]
        except ValueError:
            raise IsfError(f"{name}: unparsed operating point {m.group(0)!r}") from None
    out = []
    for k, tg in enumerate(targets):
        if k not in ops or len(ops[k]) != len(shown):
            raise IsfError(f"{name}: no operating point printed for phase {k}")
        volts = dict(zip(shown, ops[k]))
        for n in list(entries) + list(freeze):
            if abs(volts[n] - tg[n]) > 1e-3:
                raise IsfError(f"{name}: phase {k}: {n} sits at {volts[n]:.4g} V, "
                               f"frozen at {tg[n]:.4g} V")

        def spec(tag):
            path = os.path.join(runner.folder, f"noise_{tag}.raw")
            s = noise_spectrum(path)
            os.replace(path, os.path.join(runner.folder, f"{name}_{tag}.raw"))
            if len(s.freq) != 2 or not (
                    np.isclose(s.freq[0], f_off, rtol=1e-6)
                    and np.isclose(s.freq[1], f0, rtol=1e-6)):
                raise IsfError(f"{name}: {tag}: noise at the wrong frequencies")
            return s

        w = spec(f"w_{k}") if weighted else None
        es = [spec(f"e{j}_{k}") for j in range(len(entries))]
        out.append((volts, w, es))
    return out


# ====================================================================== driver

@dataclass
class IsfResult:
    f0_hz: float
    v0: float
    ctank: float
    qmax: float
    offset_hz: float
    dq: float
    phases: np.ndarray
    entries: list
    gammas: dict
    gammas_half: dict
    linearity: float
    state_diff: dict
    sources: list                  # SourcePart, largest first
    l_resonator: float
    l_white: float
    l_flicker: float
    dbc_white: float
    dbc_flicker: float
    dbc_hz: float
    cpu_s: float
    cpu_by_run: dict
    runs: list
    ref: dict                      # the reference run's data (time, v(...))
    t_window_end: float
    direct_check: dict = field(default_factory=dict)
    notes: str = ""
    fm_hz: dict = field(default_factory=dict)   # entry -> frequency offset per
                                   # unit dq / q_max (Hz): fitted, all, runs,
                                   # ss_drop, kept (see estimate's report)
    reading: dict = field(default_factory=dict)  # the reading's checks (see estimate)

    def top(self, part, n=8):
        key = (lambda s: s.l_white) if part == "white" else (
            lambda s: s.l_flicker)
        return sorted(self.sources, key=key, reverse=True)[:n]

    def report(self):
        g = "\n".join(
            f"  {k:2d}  {np.degrees(p):6.1f}  " + "  ".join(
                f"{self.gammas[e][k]:+.4f}" for e in self.entries)
            for k, p in enumerate(self.phases))
        db = lambda x: f"{10 * math.log10(x):8.2f}" if x > 0 else "    -inf"
        rows = "\n".join(
            f"  {s.name:48s} {s.kind:8s} {db(s.l_white)} {db(s.l_flicker)} "
            f"({s.method})" for s in sorted(
                self.sources, key=lambda s: s.l_white + s.l_flicker,
                reverse=True)[:40])
        cpu = ", ".join(f"{k} {v:.1f} s" for k, v in self.cpu_by_run.items())
        return f"""{ESTIMATE_LABEL}
Phase noise at {self.offset_hz:.4g} Hz offset (estimate): white {self.dbc_white:.2f} dBc/Hz,
ISF flicker {self.dbc_flicker:.2f} dBc/Hz, white + ISF flicker {self.dbc_hz:.2f} dBc/Hz.
Oscillation (reference run): f0 = {self.f0_hz:.6e} Hz, V0 = {self.v0:.5f} V
differential peak, C_tank = {self.ctank:.4e} F, q_max = {self.qmax:.4e} C.
Injection dq = {self.dq:.4e} C ({self.dq / self.qmax:.3g} q_max), {len(self.phases)} phases at each
entry node ({", ".join(self.entries)}); linearity (rms Gamma at dq / at dq/2) {self.linearity:.4f}.
Two-run states: frequency against the reference before the first injection:
{", ".join(f"{k} {100 * v:+.5f} %" for k, v in self.state_diff.items())}.
{self.notes}
Gamma per phase (k, degrees, then {", ".join(self.entries)}):
{g}
Resonator (white, between tank_p and tank_n): {db(self.l_resonator)} dBc/Hz.
Sources (dBc/Hz: white, flicker; flicker at the dc term for direct sources,
at its bound through the circuit), largest 40:
{rows}
ngspice runs (one at a time): {len(self.runs)}; CPU {self.cpu_s:.1f} s ({cpu}).
"""


def estimate(circuit_text, entries, ctank, offset_hz, folder, *, f_min_hz,
             kick_q, direct=None, freeze_nodes=(), control_lines=(),
             spiceinit_lines=(), ngspice=("ngspice", "-b"), t_settle=30e-9,
             tmax=2e-12, n_gap=9, n_read=3, dq_frac=1e-2, pulse_frac=0.02,
             extra_lines="", t_extra=0.0, extra_saves=(), dq_scale=None,
             through=None, sign_db=20.0, max_window_drift=0.05,
             max_state_diff=1e-4, min_steps=50, timeout_s=None):
    """The estimate (see the module's docstring); an IsfResult, and
    isf_report.txt in folder.

    entries: entry nodes (tank_p and tank_n among them; a node inside an
    instance as xdut.xcore.tail).  ctank: F, or a function of f0 giving F.
    kick_q: charge of the differential kick that starts the oscillation.
    direct: {device instance path: (a, b)} for the direct sources (see the
    docstring); a and b entry nodes, other top-level nodes held quiet (rails,
    ideal sources) or "0".  freeze_nodes: held at DC in the noise runs.
    control_lines: .control lines before every analysis.  f_min_hz: the
    lowest frequency the schedule is sized for.  extra_lines: sources of the
    caller's own (in every transient deck); the reference run then runs
    t_extra past the injection window (window_end), for the caller's own
    segment.  extra_saves: more nodes saved in the transient runs.
    dq_scale: {entry: factor} on dq_frac q_max for that entry node (a node of
    small capacitance, such as a tail, needs a smaller charge to stay
    linear).  through: {device path: (a, b)} of devices through the circuit
    whose dc term may be signed by an AC run (see the docstring); those whose
    bound is within sign_db of the largest flicker part are.
    """
    if not offset_hz > 0 or not t_settle > 0 or not tmax > 0:
        raise IsfError("offset, t_settle and tmax must be > 0")
    if not (f_min_hz and f_min_hz > 0):
        raise IsfError("f_min_hz (lowest expected frequency) must be > 0")
    if not (isinstance(n_gap, int) and isinstance(n_read, int) and n_read >= 2
            and n_gap >= n_read + 3):
        raise IsfError("need n_read >= 2 and n_gap >= n_read + 3")
    if not (kick_q and math.isfinite(kick_q)):
        raise IsfError("kick_q must be a non-zero charge")
    entries = [e.lower() for e in entries]
    if "tank_p" not in entries or "tank_n" not in entries or len(
            set(entries)) != len(entries):
        raise IsfError("entries must hold tank_p and tank_n, each node once")
    direct = {k: (a.lower(), b.lower()) for k, (a, b) in (direct or {}).items()}
    freeze = [n.lower() for n in freeze_nodes]
    circ = split_circuit(circuit_text)
    quiet = sorted({n for ab in direct.values() for n in ab
                    if n not in entries})
    for n in entries + freeze + quiet + [n.lower() for n in extra_saves]:
        _check_node(circ.active, n, "node")
    for n in set(freeze) & set(entries):
        raise IsfError(f"{n} is both an entry and a freeze node")
    through = {k: (a.lower(), b.lower()) for k, (a, b) in (through or {}).items()}
    for a, b in through.values():
        for n in (a, b):
            _check_node(circ.active, n, "node")
    scale = {e: 1.0 for e in entries}
    for e, v in (dq_scale or {}).items():
        if e.lower() not in scale or not (0 < v <= 1):
            raise IsfError(f"dq_scale: {e} {v} (an entry node, 0 < factor <= 1)")
        scale[e.lower()] = float(v)
    runner = make_runner(folder, ngspice, spiceinit_lines, timeout_s)
    folder = os.path.abspath(folder)
    saves = entries + freeze + [n.lower() for n in extra_saves
                                if n.lower() not in entries + freeze]
    kick = pulse("Iisf_kick", "tank_n", "tank_p", kick_q, 40e-12, 40e-12)
    n_inj = len(entries) * N_PHASES

    # 0. pilot: settle, then the times of the injections.  The reference
    # run carries the same pulses at zero charge: every pulse is a
    # breakpoint, and a breakpoint alone moves the phase of an LC tank
    # integrated by gear on a 4 ps grid by about 0.6 mrad (seen on the IP at
    # code 63: a third of a shift at 1e-2 q_max at the tail), so the
    # reference must hold the same breakpoints for the shifts to be the
    # charges' alone.
    t_win = window_end(t_settle, len(entries), n_gap, f_min_hz)
    t_pilot = t_settle + 24 / f_min_hz
    pil = read_tran(runner, "pilot",
                    tran_deck(circ.full, saves, kick + "\n" + extra_lines,
                              tmax, t_pilot, control_lines), saves, t_pilot)
    tp, vp = pil["time"], pil["v(tank_p)"] - pil["v(tank_n)"]
    czp = measure.crossings(tp, vp, 0.0, "rise")
    after = np.nonzero(czp >= t_settle)[0]
    if len(after) == 0 or after[0] < 21:
        raise measure.NotSustained("pilot run: no crossing after t_settle, or "
                                   "fewer than 21 before it")
    t_j0 = czp[after[0]]
    before = tp <= t_j0 + (czp[after[0] + 1] - t_j0) / 8 if len(
        after) > 1 else tp <= t_j0
    measure.sustained(tp[before], vp[before], periods=20)
    v0_p = measure.sustained(tp, vp, periods=20)
    f_p = measure.frequency(tp, vp, periods=20)
    if f_p < f_min_hz:
        raise IsfError(
            f"pilot run: the oscillation ({f_p:.4g} Hz) is slower than "
            f"f_min_hz = {f_min_hz:.4g} Hz; the injection schedule does not fit")
    if 1 / f_p / tmax < min_steps:
        raise IsfError(f"tmax {tmax:.3g} s gives {1 / f_p / tmax:.0f} steps a "
                       f"period (fewer than {min_steps})")
    c_p = float(ctank(f_p)) if callable(ctank) else float(ctank)
    if not (c_p > 0 and math.isfinite(c_p)):
        raise IsfError("ctank must be > 0")
    dq = dq_frac * c_p * v0_p
    phases = 2 * np.pi * np.arange(N_PHASES) / N_PHASES
    width = pulse_frac / f_p
    t_inj, node_inj = [], []
    for i in range(n_inj):
        e, k = divmod(i, N_PHASES)
        t_inj.append(t_j0 + (i * n_gap + k / N_PHASES) / f_p)
        node_inj.append(entries[e])

    def pulses(size):
        return "\n".join(pulse(f"Iisf_inj{i}", "0", node_inj[i],
                               size * scale[node_inj[i]] * dq, t_inj[i],
                               width) for i in range(n_inj))

    # 1. reference run: the pulses at zero charge
    t_ref_stop = t_win + t_extra
    ref = read_tran(runner, "ref",
                    tran_deck(circ.full, saves, kick + "\n" + extra_lines
                              + "\n" + pulses(0.0), tmax, t_ref_stop,
                              control_lines),
                    saves, t_ref_stop)
    t = ref["time"]
    vd = ref["v(tank_p)"] - ref["v(tank_n)"]
    cz = measure.crossings(t, vd, 0.0, "rise")
    j0 = int(np.argmin(np.abs(cz - t_j0)))
    jp = int(after[0])
    if j0 != jp or abs(cz[j0 - 1] - czp[jp - 1]) > 1e-4 / f_p:
        raise IsfError("the reference run differs from the pilot before the "
                       "first injection")
    last = j0 + n_inj * n_gap
    if last + 1 > len(cz) - 1 or cz[last + 1] > t_win:
        raise IsfError(
            f"reference run: the oscillation is slower than f_min_hz = "
            f"{f_min_hz:.4g} Hz; the injection schedule does not fit")
    m = (cz[j0 + 1] - cz[j0]) / 8              # the window holds both end crossings
    win = (t >= cz[j0] - m) & (t <= cz[last + 1] + m)
    v0 = measure.sustained(t[win], vd[win], periods=n_inj * n_gap)
    f0 = measure.frequency(t[win], vd[win], periods=n_inj * n_gap)
    period = 1 / f0
    c = float(ctank(f0)) if callable(ctank) else float(ctank)
    if not (c > 0 and math.isfinite(c)):
        raise IsfError("ctank must be > 0")
    qmax = c * v0
    # where the injections landed in the reference run (phase of their
    # period, against 2 pi k / N): the pilot's frequency is extrapolated
    land = []
    for i in range(n_inj):
        a, b = cz[j0 + i * n_gap], cz[j0 + i * n_gap + 1]
        x = (t_inj[i] - a) / (b - a) - (i % N_PHASES) / N_PHASES
        land.append(x - round(x))
    land = 360 * np.array(land)
    landed = np.radians(land) + np.tile(2 * np.pi * np.arange(N_PHASES)
                                        / N_PHASES, len(entries))
    if np.abs(land).max() > 15:
        raise IsfError(f"an injection landed {np.abs(land).max():.1f} deg from "
                       "its phase (the pilot's frequency is off): raise t_settle")
    t_stop = cz[last] + period / 4

    def injected(size, name):
        d = read_tran(runner, name,
                      tran_deck(circ.full, saves,
                                kick + "\n" + extra_lines + "\n" + pulses(size),
                                tmax, t_stop, control_lines), saves, t_stop)
        vdi = d["v(tank_p)"] - d["v(tank_n)"]
        diff = state_difference(t, vd, d["time"], vdi, cz[j0 - 21],
                                cz[j0 - 1])
        return diff, (name, d["time"], vdi,
                      [size * scale[node_inj[i]] * dq / qmax
                       for i in range(n_inj)])

    # 2. and 3. the injected runs, read together (they share the settle's
    # time constant and the frequency offset per unit charge)
    diff_full, run_full = injected(1.0, "inj")
    diff_half, run_half = injected(0.5, "inj_half")
    full, half = read_runs(t, vd, [run_full, run_half], j0, n_gap, n_read,
                           n_inj, t_inj, [i // N_PHASES for i in range(n_inj)])
    unit = dq / qmax
    sc = np.repeat([scale[e] for e in entries], N_PHASES)
    try:
        full, half, resid_fig, settle_fig = pick_reading(
            full, half, unit, sc, max_window_drift)
        moving = None
    except WindowMoving as e:
        moving = e               # raised below, after the states are checked
        _, resid_fig, settle_fig = window_moving(full, half, unit, sc,
                                                 max_window_drift)
    state = {"inj": diff_full, "inj_half": diff_half}
    # Gamma where each injection landed, read at the equal phases
    def at_equal(shifts, size):
        return np.concatenate([to_equal_phases(
            landed[j * N_PHASES:(j + 1) * N_PHASES], isf_from_shifts(
                phases, shifts[j * N_PHASES:(j + 1) * N_PHASES],
                scale[e] * size, qmax)) for j, e in enumerate(entries)])
    gam = at_equal(full.shifts, dq)
    gam_h = at_equal(half.shifts, dq / 2)
    gam_landed = np.concatenate([isf_from_shifts(
        phases, full.shifts[j * N_PHASES:(j + 1) * N_PHASES],
        scale[e] * dq, qmax) for j, e in enumerate(entries)])
    moved_pct = 100 * float(np.sqrt(np.mean((gam - gam_landed) ** 2))
                            / max(np.sqrt(np.mean(gam ** 2)), 1e-300))
    gammas = {e: gam[j * N_PHASES:(j + 1) * N_PHASES]
              for j, e in enumerate(entries)}
    gammas_half = {e: gam_h[j * N_PHASES:(j + 1) * N_PHASES]
                   for j, e in enumerate(entries)}
    rms_h = float(np.sqrt(np.mean(gam_h ** 2)))
    if rms_h == 0:
        raise IsfError("no phase shift at dq/2")
    linearity = float(np.sqrt(np.mean(gam ** 2)) / rms_h)
    base = max(abs(full.readings[0]), abs(half.readings[0]))
    raw_spread = float(max((full.window_ptp[1:] / sc).max(),
                           (half.window_ptp[1:] * 2 / sc).max()) / unit)
    fm = {e: {"fitted": float(full.fm_hz[j]), "all": float(full.fm_all[j]),
              "runs": (float(full.fm_runs[0, j]), float(full.fm_runs[1, j])),
              "ss_drop": float(full.fm_drop[j]), "kept": bool(full.fm_kept[j]),
              "asked": bool(full.fm_asked[j])}
          for j, e in enumerate(entries)}
    # what a lasting offset would add at f_off, from the offsets with every
    # group's fitted (the largest the runs give); and how much the choice of
    # offsets and the earlier reading move each entry's Gamma
    fm_db = {e: fm_bound_db(fm[e]["all"], gammas[e], offset_hz) for e in entries}
    # a flicker current of one sign and a steady modulation reaches the phase
    # through Gamma's mean, and through F / (j f_off) beside it
    fm_flicker_db = {e: 10 * math.log10(
        1 + (fm[e]["all"] / offset_hz) ** 2
        / max(float(np.mean(gammas[e])) ** 2, 1e-300)) for e in entries}
    rms = lambda a: float(np.sqrt(np.mean(np.asarray(a) ** 2)))
    mean_db, all_db = {}, {}
    for j, e in enumerate(entries):
        sl = slice(j * N_PHASES, (j + 1) * N_PHASES)
        g_mean = full.shifts_mean[sl] * qmax / (scale[e] * dq)
        g_all = full.shifts_all[sl] * qmax / (scale[e] * dq)
        mean_db[e] = 20 * math.log10(rms(gammas[e]) / max(rms(g_mean), 1e-300))
        all_db[e] = 20 * math.log10(rms(g_all) / max(rms(gammas[e]), 1e-300))
    reading = {"residual": resid_fig, "settle_left": settle_fig,
               "raw_spread": raw_spread, "tau_periods": full.tau_periods,
               "gap_residual_rad": float(max(full.gap_residual.max(),
                                             half.gap_residual.max())),
               "fm_db": fm_db, "fm_flicker_db": fm_flicker_db,
               "vs_mean_reading_db": mean_db,
               "with_every_offset_db": all_db}
    dev = full.readings[:-1]
    fm_lines = "\n".join(
        f"  {e}: fitted {fm[e]['fitted']:+.3g} Hz ("
        + ("asked for and agreed, fitted: the reading without offsets refused"
           if fm[e]["kept"] else "asked for and agreed, not fitted: the reading "
           "without offsets reads" if fm[e]["asked"] else "not asked for or not agreed")
        + f"; it takes {100 * fm[e]['ss_drop']:.1f} % off the sum of squares, each run "
        f"alone {fm[e]['runs'][0]:+.3g} / {fm[e]['runs'][1]:+.3g} Hz);\n"
        f"    with every node's offset fitted {fm[e]['all']:+.3g} Hz: |F| / f_off "
        f"{abs(fm[e]['all']) / offset_hz:.4f} against rms Gamma {rms(gammas[e]):.4f} "
        f"(|mean Gamma| {abs(float(np.mean(gammas[e]))):.4f}): if it lasted, at most {fm_db[e]:+.3f} dB "
        f"on the white noise entering there, {fm_flicker_db[e]:+.2f} dB on a one-signed flicker source there"
        for e in entries)
    lin_e = ", ".join(
        f"{e} {np.sqrt(np.mean(gammas[e] ** 2)) / max(np.sqrt(np.mean(gammas_half[e] ** 2)), 1e-300):.4f}"
        for e in entries)
    notes = f"""Sequential injections: {n_inj} in one run ({N_PHASES} at each entry node, in the
order {", ".join(entries)}), {n_gap} reference periods apart; a pilot and 3 transient runs, tmax
{tmax:.3g} s ({period / tmax:.0f} steps a period); reference run {t_ref_stop:.4g} s, injected runs {t_stop:.4g} s.
Reading (read_runs, pick_reading): the phase against the reference at every rising crossing
(each on the cubic through the samples around it), both runs fitted together by a step and a
settle for each injection with one settle time constant; where that refuses, with a lasting
frequency offset per unit charge at the entry nodes whose offset the data ask for
(FM_SSE_DROP) and the runs agree on (FM_AGREE).  The shift is the settled step.
Settle time constant {full.tau_periods:.2f} periods; offsets {"fitted" if any(full.fm_kept) else "not fitted"}.
Before the first injection the runs differ by {base:.2e} rad (limit {0.1 * unit:.2e}).
Injections landed within {np.abs(land).max():.2f} deg of their phases in the reference run
(times from the pilot's frequency); Gamma is read at the equal phases from where they landed
(to_equal_phases), which moved it by {moved_pct:.3f} % of its rms; earlier injections moved the phase at which
injection k landed by up to {np.abs(dev).max():.4f} rad ({np.degrees(np.abs(dev).max()):.2f} deg) more.
The reference run carries the same pulses at zero charge (their breakpoints alone move the phase).
Amplitude disturbance: largest just after an injection {1e3 * full.amp_peak.max():.3f} mV, largest in a
reading window {1e3 * full.amp_residual.max():.3f} mV (reported, not judged).
Largest residual of the fit over a reading window ({n_read} crossings before the next injection):
{resid_fig:.3f} of the limit; largest settle still to come after a gap: {settle_fig:.3f} of the limit
(limit {max_window_drift} of the window's dq / q_max, or {RESIDUAL_FLOOR:g} rad; over 1 refuses).
Not judged: largest residual over a whole gap {1e3 * reading["gap_residual_rad"]:.3f} mrad; largest raw
spread of a reading window {raw_spread:.4f} of its dq / q_max (the earlier test, limit {max_window_drift}).
Frequency offset of the injected runs per unit dq / q_max at each entry node (Hz), and what
it would add to the white noise entering there at {offset_hz:.3g} Hz if it lasted beyond
1 / (2 pi f_off) (an FM term F / f_off beside Gamma, in quadrature; not counted in the
figure; a node that lets the charge go within tau adds 2 pi F tau instead, far less; these
runs do not tell a lasting offset from a settle of tens of periods):
{fm_lines}
Gamma rms against the earlier reading (change of the mean phase over the windows), dB:
{", ".join(f"{e} {mean_db[e]:+.3f}" for e in entries)}; with every node's offset fitted, dB:
{", ".join(f"{e} {all_db[e]:+.3f}" for e in entries)}.
Linearity per entry node: {lin_e}; charge per entry node (of dq):
{", ".join(f"{e} {scale[e]:g}" for e in entries)}."""
    for k, v in state.items():
        if abs(v) > max_state_diff:
            raise IsfError(
                f"{k}: oscillates {100 * v:+.4f} % off the reference run before "
                f"the first injection (limit {100 * max_state_diff:.3f} %): the "
                "runs are not in one state")
    if base > 0.1 * unit:
        raise IsfError(f"the injected runs differ from the reference by "
                       f"{base:.3g} rad before any injection")
    if moving is not None:
        raise moving

    # 4. frozen operating points: the reference period that starts at cz[j0]
    targets = []
    for k in range(N_PHASES):
        tk = cz[j0] + phases[k] / (2 * np.pi) * (cz[j0 + 1] - cz[j0])
        targets.append({n: float(np.interp(tk, t, ref[f"v({n})"]))
                        for n in entries + freeze})
    weights = [[gammas[e][k] for e in entries] for k in range(N_PHASES)]
    act = run_noise(runner, "noise_active", circ.active + "\n" + extra_lines,
                    entries, freeze,
                    quiet, targets, weights, offset_hz, f0, control_lines)
    reso = run_noise(runner, "noise_resonator", circ.resonator,
                     ["tank_p", "tank_n"], [], [],
                     [{"tank_p": 0.0, "tank_n": 0.0}], None, offset_hz, f0,
                     (), weighted=False)
    sp, sn = (reso[0][2][0].total[1] / R_SENSE) ** 2, (
        reso[0][2][1].total[1] / R_SENSE) ** 2
    if not np.isclose(sp, sn, rtol=0.01):
        raise IsfError("the resonator's noise is not a current between "
                       "tank_p and tank_n (its two senses differ)")
    den = _den(qmax, offset_hz)
    g_res = gammas["tank_n"] - gammas["tank_p"]
    l_res = float(np.mean(g_res ** 2) * sp / den)

    sources = _sources(act, entries, direct, gammas)
    parts = combine(phases, gammas, qmax, offset_hz, sources)
    if through:
        sources, parts, sign_note = _sign_pass(
            runner, circ.active + "\n" + extra_lines, entries, freeze,
            targets, weights, offset_hz, f0, control_lines, gammas, qmax,
            phases, sources, parts, through, sign_db)
        notes += "\n" + sign_note
    # self-check of the conventions: a direct source's density at W is
    # (Gamma_b - Gamma_a)^2 times its own
    w_white = {d: np.array([a[1].device[d][1] ** 2 for a in act])
               for d in act[0][1].device}
    total_w = float(np.mean([a[1].total[1] ** 2 for a in act]) / den)
    checks = []
    for s, pt in zip(sources, parts):
        if s.kind == "direct" and pt.l_white > 1e-3 * total_w:
            at_w = float(np.mean(w_white[s.name]) / den)
            checks.append((s.name, at_w / pt.l_white))
    bad = [(n, r) for n, r in checks if not 0.98 <= r <= 1.02]
    l_white = sum(p.l_white for p in parts) + l_res
    l_flk = sum(p.l_flicker for p in parts)
    notes += "\nDirect sources, density at W over (Gamma_b - Gamma_a)^2 S (must be 1): " + (
        ", ".join(f"{n} {r:.4f}" for n, r in checks) or "none large enough")
    order = sorted(parts, key=lambda s: s.l_white + s.l_flicker, reverse=True)
    res = IsfResult(
        f0_hz=f0, v0=v0, ctank=c, qmax=qmax, offset_hz=offset_hz, dq=dq,
        phases=phases, entries=entries, gammas=gammas,
        gammas_half=gammas_half, linearity=linearity, state_diff=state,
        sources=order, l_resonator=l_res, l_white=l_white, l_flicker=l_flk,
        dbc_white=10 * math.log10(l_white),
        dbc_flicker=10 * math.log10(l_flk) if l_flk > 0 else -math.inf,
        dbc_hz=10 * math.log10(l_white + l_flk), cpu_s=runner.cpu_s,
        cpu_by_run=dict(runner.cpu_by_run), runs=list(runner.runs), ref=ref,
        t_window_end=t_win, direct_check=dict(checks), notes=notes,
        fm_hz=fm, reading=reading)
    with open(os.path.join(folder, "isf_report.txt"), "w") as f:
        f.write(res.report())
    if bad:
        raise IsfError("a direct source's density at W does not match its "
                       f"own through Gamma_b - Gamma_a: {bad[:3]} (see "
                       "isf_report.txt)")
    if not 0.9 <= linearity <= 1.1:
        raise IsfError(f"linearity ratio {linearity:.4f} outside 0.9 .. 1.1 "
                       "(see isf_report.txt)")
    return res


def _sign_deck(circuit, entries, freeze, nodes, volts, targets, weights,
               f_off, control_lines):
    """Frozen points again; at each, a unit AC current at f_off into each
    node in turn, and the transfer to W (the weights as in the noise deck)."""
    t0 = targets[0]
    # Sparse 1.3, as in the noise deck: the frozen operating points did not
    # converge with the configuration's KLU ("too many iterations")
    lines = ["* isf driver: frozen operating points, AC transfer to W", circuit,
             ".option sparse"]
    for j, n in enumerate(entries):
        lines += [f"Risf_e{j} {n} isf_e{j} {R_SENSE} noisy=0",
                  f"Visf_e{j} isf_e{j} 0 dc {t0[n]:.9e}"]
    for j, n in enumerate(freeze):
        lines += [f"Lisf_x{j} {n} isf_x{j} {L_FREEZE}",
                  f"Visf_x{j} isf_x{j} 0 dc {t0[n]:.9e}"]
    prev = "0"
    for j, n in enumerate(entries):
        lines.append(f"Eisf_w{j} isf_w{j} {prev} {n} isf_e{j} 0")
        prev = f"isf_w{j}"
    for j, n in enumerate(nodes):
        lines.append(f"Iisf_s{j} 0 {n} dc 0 ac 0")
    lines += [".control", *control_lines]
    srcs = ([f"visf_e{j}" for j in range(len(entries))]
            + [f"visf_x{j}" for j in range(len(freeze))])
    held = list(entries) + list(freeze)
    out = f"v(isf_w{len(entries) - 1})"
    for k, tg in enumerate(targets):
        for n, s in zip(held, srcs):
            lines.append(f"alter {s} dc = {tg[n]:.9e}")
        for j in range(len(entries)):
            lines.append(f"alter eisf_w{j} gain = {weights[k][j] / R_SENSE:.9e}")
        lines.append("op")
        lines.append(f"echo isf_v {k} " + " ".join(
            "0" if n == "0" else f"$&v({n})" for n in volts))
        for j in range(len(nodes)):
            lines += [f"alter @iisf_s{j}[acmag] = 1",
                      f"ac lin 1 {f_off:.9e} {f_off:.9e}",
                      f"let isf_re = real({out})", f"let isf_im = imag({out})",
                      f"echo isf_ac {k} {j} $&isf_re $&isf_im",
                      "destroy all", f"alter @iisf_s{j}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _sign_pass(runner, circuit, entries, freeze, targets, weights, f_off, f0,
               control_lines, gammas, qmax, phases, sources, parts, through,
               sign_db):
    """Sign the dc term of the listed sources through the circuit whose
    bound is within sign_db of the largest flicker part (see the docstring)."""
    top = max([p.l_flicker for p in parts] + [0.0])
    limit = top * 10 ** (-sign_db / 10)
    devices = [s.name for s in sources]
    pick = {}
    for path, (a, b) in through.items():
        d = match_device(devices, path)
        i = devices.index(d)
        if sources[i].kind != "through":
            raise IsfError(f"{path} is listed as direct and through")
        if parts[i].l_flicker_bound >= limit and parts[i].l_flicker_bound > 0:
            pick[d] = (a, b)
    if not pick:
        return sources, parts, "AC phase: no source through the circuit near the largest."
    nodes = sorted({n for ab in pick.values() for n in ab
                    if n != "0" and n not in entries})
    volts = sorted({n for ab in pick.values() for n in ab})
    deck = _sign_deck(circuit, entries, freeze, nodes, volts, targets,
                      weights, f_off, control_lines)
    log = runner.run("sign_ac", with_nodesets(runner, "sign_ac", deck))
    h, v = {}, {}
    for m in re.finditer(r"^isf_ac (\d+) (\d+) (\S+) (\S+)\s*$", log, re.M):
        try:
            h[(int(m.group(1)), int(m.group(2)))] = complex(
                float(m.group(3)), float(m.group(4)))
        except ValueError:
            raise IsfError(f"sign_ac: unparsed {m.group(0)!r}") from None
    for m in re.finditer(r"^isf_v (\d+) (.*)$", log, re.M):
        try:
            v[int(m.group(1))] = dict(zip(volts, (float(x) for x in m.group(2).split())))
        except ValueError:
            raise IsfError(f"sign_ac: unparsed {m.group(0)!r}") from None
    n = len(targets)
    for k in range(n):
        if k not in v or len(v[k]) != len(volts) or any(
                (k, j) not in h for j in range(len(nodes))):
            raise IsfError(f"sign_ac: phase {k} not printed")

    def trans(node, k):
        if node == "0":
            return 0j
        if node in entries:
            return complex(gammas[node][k])
        return h[(k, nodes.index(node))]

    rows = []
    for d, (a, b) in pick.items():
        i = devices.index(d)
        hk = np.array([trans(b, k) - trans(a, k) for k in range(n)])
        if np.any(np.abs(hk) == 0):
            raise IsfError(f"{d}: no transfer to W at some phase")
        s = sources[i]
        sources[i] = Source(s.name, s.kind, s.s_white, s.s_flicker,
                            (a, b), np.array([v[k][a] if a != "0" else 0.0 for k in range(n)]),
                            np.array([v[k][b] if b != "0" else 0.0 for k in range(n)]),
                            hk / np.abs(hk))
        rows.append(d)
    parts = combine(phases, gammas, qmax, f_off, sources)
    return sources, parts, ("AC phase (signed dc term) for: " + ", ".join(rows)
                            + f"; transfer nodes {', '.join(nodes)}.")


def _sources(act, entries, direct, gammas):
    """The Source list from the frozen runs: each device once."""
    devices = list(act[0][1].device)
    for a in act:
        if list(a[1].device) != devices or any(
                list(e.device) != devices for e in a[2]):
            raise IsfError("the noise runs do not list the same devices")
    named = {}
    for path, (a, b) in direct.items():
        d = match_device(devices, path)
        if d in named:
            raise IsfError(f"device {d} listed twice as direct")
        named[d] = (a, b)
    out = []
    for d in devices:
        if d in named:
            a, b = named[d]
            j = entries.index(a) if a in entries else entries.index(b)
            sw = np.array([(x[2][j].device[d][1] / R_SENSE) ** 2 for x in act])
            sf = np.array([(x[2][j].flicker[d][0] / R_SENSE) ** 2 for x in act])
            out.append(Source(d, "direct", sw, sf, (a, b),
                              np.array([x[0][a] if a != "0" else 0.0 for x in act]),
                              np.array([x[0][b] if b != "0" else 0.0 for x in act])))
        else:
            sw = np.array([x[1].device[d][1] ** 2 for x in act])
            sf = np.array([x[1].flicker[d][0] ** 2 for x in act])
            out.append(Source(d, "through", sw, sf))
    return out
