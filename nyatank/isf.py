"""Phase-noise ESTIMATE from the impulse sensitivity function (ISF).

ngspice has no periodic noise analysis and its devices are silent in
transient, so the phase noise of the VCO is an estimate, labelled as such
wherever it is printed:

    L(dw) = sum_i (1/2pi) Int_0^2pi Gamma(phi)^2 S_i(phi) dphi / (2 q_max^2 dw^2)

with S_i the one-sided noise current densities (A^2/Hz) into the tank
(differential), Gamma the ISF and q_max = C_tank * V0 (differential).

Gamma comes from charge injection in transient, in one of two modes.

Separate runs (estimate): a settled reference run, then
12 runs identical to it but for a short differential current pulse of charge
dq ~ 1e-2 q_max into tank_p (out of tank_n) at phase phi_k = 2 pi k / 12 of a
reference period (phi = 0 at a rising zero crossing of v(tank_p) - v(tank_n)).
The phase shift is read from the interpolated rising zero crossings of the
differential tank voltage some periods later against the reference run.  The
injection is halved once at the phase of largest |Gamma| and the linearity
ratio (shift per charge at dq over that at dq/2) must lie within 10 % of 1.
Each run starts from t = 0: a pilot, a reference and 13 injected runs.

Sequential injections (estimate_sequential), for circuits too slow for 15
runs: one reference run, which is also the pilot (settle from a kick, then f0,
V0 and the zero crossings), one run in which the 12 injections follow one
another n_gap reference periods apart, and one with every injection halved.
The shift of each injection is the change of the accumulated phase against
the reference run between the gaps (interpolated rising crossings, averaged
over n_read crossings just before the next injection).  The injection times
come from the reference run, so each earlier injection (about dq / q_max rad)
moves the phase at which a later one lands; the report gives the largest such
deviation.  The phase must have stopped moving in each reading window (an
amplitude disturbance that has not died out turns into phase through
AM-to-PM); the amplitude disturbance is reported.  Linearity: rms Gamma at dq
over rms Gamma at dq/2, within 10 % of 1.

S comes from .noise at frozen operating points: at each of the 12 phases the
tank nodes are held at their sampled voltages by DC sources through noiseless
1 mOhm sense resistors, with the resonator (the lines the circuit marks, see
below) taken out; the noise current into the tank is the differential current
in the sense resistors, i_d = (i_p - i_n) / 2, so S_d = S_v(tank_p, tank_n) /
(4 R_s^2).  The resonator (linear: coil and its loss) is simulated alone the
same way once, at f0.  This is an approximation: the circuit's noise is
cyclostationary and a frozen operating point takes each device's noise at
the bias it has at that instant, with every node other than the frozen ones at
its DC solution for those tank voltages (nodes coupled through capacitors, for
instance, go to their DC bias unless named in `freeze_nodes`).

Circuit text: models header and netlist lines, nodes named tank_p and tank_n,
no analysis or .control lines (the driver adds them), and the resonator
between the marker comments

    * isf: resonator begin
    ...   (coil, tank capacitor, loss: only tank_p, tank_n, 0 and own nodes)
    * isf: resonator end

The flicker part (see phase_noise_parts) is the density at the offset minus
the white density at f0, per phase, through Gamma's dc term.  .noise gives no
sign of a source's modulation over the cycle, so the printed dbc_hz takes the
flicker part at its upper bound (mean |Gamma| sqrt(S_f))^2; the figure through
the signed dc term (right when each source keeps one sign) is printed beside
it as dbc_hz_flicker_dc.  The resonator is linear and counted white, at f0.

A crash, a failed measure, an unparsed number or a missing file raises; no
figure is ever a default value.
"""

import argparse
import math
import os
import re
import resource
import shlex
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

from nyatank import measure

K_BOLTZMANN = 1.380649e-23
N_PHASES = 12
R_SENSE = 1e-3               # Ohm, noiseless, between a frozen tank node and its source
L_FREEZE = 1e3               # H: holds an extra frozen node at DC, open at 1 MHz and up
ESTIMATE_LABEL = ("ISF estimate (schematic; charge-injection ISF, .noise at "
                  "frozen operating points; not a measurement)")


class IsfError(RuntimeError):
    """The estimate could not be made (a crash, a failed measure, a bad file)."""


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


def isf_from_shifts(phases, dphi_rad, dq, qmax):
    """Gamma(phi_k) = dphi_k * q_max / dq.

    dphi_k is the phase advance (rad, positive when the zero crossings come
    earlier) caused by the charge dq injected into tank_p (out of tank_n) at
    phase phi_k."""
    p = _check_phases(phases)
    d = _per_phase(dphi_rad, len(p), "dphi_rad")
    if not (dq != 0 and math.isfinite(dq)):
        raise IsfError("dq must be finite and non-zero")
    if not qmax > 0:
        raise IsfError("qmax must be > 0")
    return d * qmax / dq


def phase_noise_parts(phases, gamma, s_white, qmax, f_offset_hz,
                      s_flicker=None):
    """The estimate's parts, linear (1/Hz): (L_white, L_flicker_dc,
    L_flicker_bound).

    White part.  The phase is phi(t) = (1/q_max) Int Gamma(w0 t) i(t) dt.  A
    white current of one-sided density S(phi) (cyclostationary) times
    Gamma(phi) has, near dc, the one-sided density (1/2pi) Int Gamma^2 S dphi;
    integrating gives S_phi(dw) = that / (q_max^2 dw^2), and for small angles
    L = S_phi / 2:

        L_white = (1/2pi) Int Gamma^2 S_white dphi / (2 q_max^2 dw^2).

    For the 12 equal phase steps the integral over a period is the mean of
    the samples (the trapezoid rule on a periodic function).

    Flicker part.  Write the flicker current of a source as
    i(t) = alpha(phi) n(t), n a slow stationary noise, alpha its modulation
    over the cycle.  Only the dc term of Gamma(phi) alpha(phi) turns a slow
    n into a slow phase: c = (1/2pi) Int Gamma alpha dphi, and
    L_flicker = c^2 S_n(dw) / (2 q_max^2 dw^2).  For a stationary source
    (alpha = 1) c is Gamma's own dc term c0 = (1/2pi) Int Gamma dphi, so

        L_flicker = c0^2 S_f(dw) / (2 q_max^2 dw^2)

    (the same as the 1/f^3 formula written with the Fourier series
    Gamma = c0'/2 + sum c_n cos(n phi + th_n), where c0' = 2 c0 and
    L = c0'^2 S_f / (8 q_max^2 dw^2)).  .noise at a frozen point gives only
    the magnitude |alpha| sqrt(S_n) = sqrt(S_f(phi)) at the offset, not the
    sign of the modulation, so two figures are given:
      dc:    c = mean(Gamma * sqrt(S_f)) (right when every source keeps one
             sign over the cycle; it reduces to c0 for stationary S_f);
      bound: c = mean(|Gamma| * sqrt(S_f)), an upper bound for any signs, and
             (Minkowski's inequality) for any set of independent sources.
    s_flicker is the flicker excess at the offset, per phase (the density at
    the offset minus the white density), in A^2/Hz, each >= 0.
    """
    p = _check_phases(phases)
    n = len(p)
    g = _per_phase(gamma, n, "gamma")
    sw = _per_phase(s_white, n, "s_white")
    if np.any(sw < 0):
        raise IsfError("s_white must be >= 0")
    if not qmax > 0:
        raise IsfError("qmax must be > 0")
    if not f_offset_hz > 0:
        raise IsfError("f_offset_hz must be > 0")
    dw = 2 * np.pi * f_offset_hz
    den = 2 * qmax ** 2 * dw ** 2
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
                    s_flicker=None, flicker="bound"):
    """The estimate in dBc/Hz: 10 log10(L_white + L_flicker), the flicker
    part taken as its bound (flicker="bound") or through the dc term
    (flicker="dc"); see phase_noise_parts for the derivation."""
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


# ====================================================================== circuit

_ALLOWED_DOT = {".lib", ".include", ".inc", ".param", ".option", ".options",
                ".temp", ".model", ".subckt", ".ends", ".func", ".global",
                ".csparam", ".ic", ".nodeset", ".endl"}
_BEGIN = re.compile(r"^\*\s*isf:\s*resonator\s+begin\b", re.I)
_END = re.compile(r"^\*\s*isf:\s*resonator\s+end\b", re.I)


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
                raise IsfError(f"circuit line {i}: KLU breaks .noise")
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


# ====================================================================== running

@dataclass
class Runner:
    """Runs ngspice decks one at a time in `folder` and counts their CPU."""
    folder: str
    command: list
    timeout_s: float = None
    cpu_s: float = 0.0
    runs: list = field(default_factory=list)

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
        self.cpu_s += (after.ru_utime - before.ru_utime) + (
            after.ru_stime - before.ru_stime)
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


def _pulse(name, charge, t_centre, width):
    """A trapezoid current pulse of the given charge into tank_p (out of
    tank_n), centred at t_centre; edges width/4, flat top width/2."""
    tr = width / 4
    pw = width / 2
    amp = charge / (pw + tr)
    td = t_centre - tr - pw / 2
    if td < 0:
        raise IsfError(f"{name}: pulse would start before t = 0")
    return (f"{name} tank_n tank_p PULSE(0 {amp:.9e} {td:.15e} {tr:.6e} "
            f"{tr:.6e} {pw:.6e} 1)")


def _tran_deck(circuit, saves, kick, inj, tstep, tstop, tstart, tmax):
    """Transient deck: the circuit, the kick and (optionally) the injection
    pulse, saving v(node) for `saves`, written with 15 digits."""
    vecs = " ".join(f"v({n})" for n in saves)
    lines = ["* isf driver: transient run", circuit]
    if kick:
        lines.append(kick)
    if inj:
        lines.append(inj)
    lines += [f".save {vecs}", ".control", "set wr_singlescale",
              "set wr_vecnames", "set numdgt=15",
              f"tran {tstep:.6e} {tstop:.15e} {tstart:.15e} {tmax:.6e}",
              f"wrdata tran.txt {vecs}", ".endc", ".end", ""]
    return "\n".join(lines)


def _read_tran(runner, name, deck, saves, tstop):
    path = os.path.join(runner.folder, "tran.txt")
    if os.path.exists(path):
        os.remove(path)
    runner.run(name, deck)
    d = measure.read_wrdata(path)
    os.replace(path, os.path.join(runner.folder, name + ".txt"))
    for n in saves:
        if f"v({n})" not in d:
            raise IsfError(f"{name}: no v({n}) in its output")
    if "time" not in d:
        raise IsfError(f"{name}: no time scale in its output")
    if d["time"][-1] < tstop * (1 - 1e-9):
        raise IsfError(f"{name}: stopped at {d['time'][-1]:.4g} s before "
                       f"{tstop:.4g} s")
    return d


def _shift(t_ref, vd_ref, t_inj, vd_inj, t_from, n_meas, period):
    """Phase advance (rad) of the injected run: mean over n_meas rising
    crossings after t_from, matched to the reference's; and their spread."""
    cr = measure.crossings(t_ref, vd_ref, 0.0, "rise")
    ci = measure.crossings(t_inj, vd_inj, 0.0, "rise")
    cr = cr[cr >= t_from][:n_meas]
    if len(cr) < n_meas:
        raise IsfError("reference run too short for the phase reading")
    dts = []
    for tc in cr:
        j = int(np.argmin(np.abs(ci - tc)))
        if abs(ci[j] - tc) > period / 4:
            raise IsfError("injected run lost its crossing near the reference's")
        dts.append(ci[j] - tc)
    dts = np.array(dts)
    return float(-2 * np.pi * dts.mean() / period), float(np.ptp(dts))


# ====================================================================== noise

def _noise_deck(circuit, targets, extra, f_lo, f_hi):
    """Frozen-operating-point deck: tank_p/tank_n held through noiseless
    sense resistors, `extra` nodes through L_FREEZE; one op and one .noise per
    phase (targets: list of dicts node -> volts)."""
    lines = ["* isf driver: frozen operating points, .noise", circuit,
             f"Risf_sp tank_p isf_sp {R_SENSE} noisy=0",
             f"Risf_sn tank_n isf_sn {R_SENSE} noisy=0",
             f"Visf_p isf_sp 0 dc {targets[0]['tank_p']:.9e} ac 1",
             f"Visf_n isf_sn 0 dc {targets[0]['tank_n']:.9e}"]
    for j, n in enumerate(extra):
        lines += [f"Lisf_x{j} {n} isf_x{j} {L_FREEZE}",
                  f"Visf_x{j} isf_x{j} 0 dc {targets[0][n]:.9e}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15"]
    nodes = ["tank_p", "tank_n"] + list(extra)
    srcs = ["visf_p", "visf_n"] + [f"visf_x{j}" for j in range(len(extra))]
    for k, tg in enumerate(targets):
        for n, s in zip(nodes, srcs):
            lines.append(f"alter {s} dc = {tg[n]:.9e}")
        lines.append("op")
        lines.append("echo isf_op " + str(k) + " " +
                     " ".join(f"$&v({n})" for n in nodes))
        lines.append(f"noise v(tank_p,tank_n) visf_p lin 2 {f_lo:.9e} {f_hi:.9e}")
        lines.append("setplot previous")
        lines.append(f"wrdata noise{k}.txt onoise_spectrum")
        lines.append("destroy all")     # a later failed .noise finds no old plot
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _run_noise(runner, name, circuit, targets, extra, f_off, f0):
    for k in range(len(targets)):
        p = os.path.join(runner.folder, f"noise{k}.txt")
        if os.path.exists(p):
            os.remove(p)
    log = runner.run(name, _noise_deck(circuit, targets, extra, f_off, f0))
    nodes = ["tank_p", "tank_n"] + list(extra)
    ops = {}
    for m in re.finditer(r"^isf_op (\d+) (.*)$", log, re.M):
        vals = m.group(2).split()
        try:
            ops[int(m.group(1))] = [float(v) for v in vals]
        except ValueError:
            raise IsfError(f"{name}: unparsed operating point {m.group(0)!r}") from None
    s_off, s_f0 = [], []
    for k, tg in enumerate(targets):
        if k not in ops or len(ops[k]) != len(nodes):
            raise IsfError(f"{name}: no operating point printed for phase {k}")
        for n, v in zip(nodes, ops[k]):
            if abs(v - tg[n]) > 1e-3:
                raise IsfError(f"{name}: phase {k}: {n} sits at {v:.4g} V, "
                               f"frozen at {tg[n]:.4g} V")
        path = os.path.join(runner.folder, f"noise{k}.txt")
        d = measure.read_wrdata(path)
        os.replace(path, os.path.join(runner.folder, f"{name}_{k}.txt"))
        if "frequency" not in d or "onoise_spectrum" not in d or len(d["frequency"]) != 2:
            raise IsfError(f"{name}: phase {k}: not a two-point noise spectrum")
        if not (np.isclose(d["frequency"][0], f_off, rtol=1e-6)
                and np.isclose(d["frequency"][1], f0, rtol=1e-6)):
            raise IsfError(f"{name}: phase {k}: noise at the wrong frequencies")
        sv = d["onoise_spectrum"] ** 2
        s_off.append(sv[0] / (4 * R_SENSE ** 2))
        s_f0.append(sv[1] / (4 * R_SENSE ** 2))
    return np.array(s_off), np.array(s_f0)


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
    gamma: np.ndarray
    shift_spread_s: np.ndarray
    k_lin: int
    gamma_half: float
    linearity: float
    frozen_nodes: list
    s_active_f0: np.ndarray
    s_active_offset: np.ndarray
    s_resonator_f0: float
    s_white: np.ndarray
    s_flicker: np.ndarray
    l_white: float
    l_flicker_dc: float
    l_flicker_bound: float
    dbc_hz: float
    dbc_hz_white: float
    dbc_hz_flicker_dc: float
    cpu_s: float
    runs: list
    mode: str = "separate"
    gamma_half_all: np.ndarray = None     # sequential mode: Gamma at dq/2, per phase
    notes: str = ""                       # sequential mode: its checks, printed

    def report(self):
        g = "\n".join(
            f"  {k:2d}  {np.degrees(p):6.1f}  {gm:+.4f}  {1e15 * sp:8.2f}  "
            f"{sa:.4e}  {so:.4e}  {sw:.4e}  {sf:.4e}"
            for k, (p, gm, sp, sa, so, sw, sf) in enumerate(zip(
                self.phases, self.gamma, self.shift_spread_s, self.s_active_f0,
                self.s_active_offset, self.s_white, self.s_flicker)))
        return f"""{ESTIMATE_LABEL}
Phase noise at {self.offset_hz:.4g} Hz offset: {self.dbc_hz:.2f} dBc/Hz (estimate;
white {self.dbc_hz_white:.2f}, white + flicker through the dc term
{self.dbc_hz_flicker_dc:.2f}, white + flicker bound {self.dbc_hz:.2f}).
Oscillation (reference run, schematic): f0 = {self.f0_hz:.6e} Hz, V0 = {self.v0:.5f} V
differential peak, C_tank = {self.ctank:.4e} F, q_max = {self.qmax:.4e} C.
Injection dq = {self.dq:.4e} C ({self.dq / self.qmax:.3g} q_max) at {len(self.phases)} phases ({self.mode} runs);
halved at phase {self.k_lin}: Gamma {self.gamma[self.k_lin]:+.5f} at dq, {self.gamma_half:+.5f}
at dq/2; linearity ratio {self.linearity:.4f} (must lie in 0.9 .. 1.1).
{self.notes}
Noise: .noise at frozen operating points (an approximation of cyclostationary
noise); frozen nodes: {", ".join(self.frozen_nodes)} (tank nodes through noiseless
{R_SENSE} Ohm, others through {L_FREEZE} H); resonator alone: {self.s_resonator_f0:.4e} A^2/Hz at f0.
  k  phase   Gamma   spread_fs  S_act(f0)   S_act(off)  S_white     S_flick_x  (A^2/Hz)
{g}
ngspice runs (one at a time): {len(self.runs)}; CPU {self.cpu_s:.1f} s.
"""


def estimate(circuit_text, ctank, offset_hz, folder, ngspice=("ngspice", "-b"),
             t_settle=100e-9, kick_v=0.2, freeze_nodes=(), spiceinit_lines=(),
             steps_per_period=200, n_wait=10, n_meas=10, dq_frac=1e-2,
             pulse_frac=0.02, timeout_s=None):
    """Run the estimate; return an IsfResult and write isf_report.txt.

    circuit_text: see the module's docstring.  ctank: the tank's differential
    capacitance (F); q_max = ctank * V0 with V0 measured in the reference run.
    folder: run folder (made if missing); ngspice runs in its subfolder
    isf_runs with a .spiceinit of `set num_threads=1` and spiceinit_lines
    (a .spiceinit already in folder is left alone).  t_settle: time to settle
    after a differential kick of ctank * kick_v; the reference period is the
    first whole period after it.  Injections last pulse_frac of a period; the
    phase is read over n_meas crossings after n_wait periods.
    """
    if not ctank > 0 or not offset_hz > 0 or not t_settle > 0:
        raise IsfError("ctank, offset and t_settle must be > 0")
    circ, folder, runner, saves = _setup(circuit_text, folder, ngspice,
                                         freeze_nodes, spiceinit_lines,
                                         timeout_s)
    kick = _pulse("Iisf_kick", ctank * kick_v, 20e-12, 40e-12)

    # pilot: settle, frequency
    step0 = t_settle / 20000
    pilot = _read_tran(runner, "pilot",
                       _tran_deck(circ.full, saves, kick, None, step0,
                                  t_settle, 0.0, step0), saves, t_settle)
    vd0 = pilot["v(tank_p)"] - pilot["v(tank_n)"]
    f_pilot = measure.frequency(pilot["time"], vd0, periods=20)
    period = 1 / f_pilot

    # reference run, same deck as the injected ones but for the pulse
    tmax = period / steps_per_period
    tstop = t_settle + (n_wait + n_meas + 4) * period
    tstart = max(t_settle - 30 * period, 0.0)
    ref_deck = _tran_deck(circ.full, saves, kick, None, tmax, tstop, tstart, tmax)
    ref = _read_tran(runner, "ref", ref_deck, saves, tstop)
    t = ref["time"]
    vd = ref["v(tank_p)"] - ref["v(tank_n)"]
    before = t <= t_settle
    v0 = measure.sustained(t[before], vd[before], periods=20)
    f0 = measure.frequency(t[before], vd[before], periods=20)
    period = 1 / f0
    tz = measure.crossings(t, vd, 0.0, "rise")
    tz = tz[tz >= t_settle]
    if len(tz) < 2:
        raise IsfError("reference run: no whole period after t_settle")
    t_zero, period_ref = tz[0], tz[1] - tz[0]
    qmax = ctank * v0
    dq = dq_frac * qmax
    width = pulse_frac * period_ref
    t_from = t_zero + (1 + n_wait) * period_ref
    phases = 2 * np.pi * np.arange(N_PHASES) / N_PHASES

    def shift(k, charge, name):
        tk = t_zero + phases[k] / (2 * np.pi) * period_ref
        deck = _tran_deck(circ.full, saves, kick,
                          _pulse("Iisf_inj", charge, tk, width),
                          tmax, tstop, tstart, tmax)
        d = _read_tran(runner, name, deck, saves, tstop)
        return _shift(t, vd, d["time"], d["v(tank_p)"] - d["v(tank_n)"],
                      t_from, n_meas, period_ref)

    dphi, spread = [], []
    for k in range(N_PHASES):
        a, b = shift(k, dq, f"inj{k}")
        dphi.append(a)
        spread.append(b)
    gamma = isf_from_shifts(phases, dphi, dq, qmax)
    k_lin = int(np.argmax(np.abs(gamma)))
    a, _ = shift(k_lin, dq / 2, f"inj{k_lin}_half")
    gamma_half = a * qmax / (dq / 2)
    if gamma_half == 0:
        raise IsfError("no phase shift at dq/2")
    linearity = float(gamma[k_lin] / gamma_half)

    return _finish(runner, circ, folder, saves, t, ref, t_zero, period_ref,
                   phases, gamma, np.array(spread), k_lin, gamma_half,
                   linearity, f0, v0, ctank, qmax, dq, offset_hz)


def _setup(circuit_text, folder, ngspice, freeze_nodes, spiceinit_lines,
           timeout_s):
    """Check the circuit and the freeze nodes; make the run folder, its
    .spiceinit and the runner.  A freeze node with a dot (a node inside an
    instance, xdut.xcore.gn1) must start with an instance name of the
    circuit; the runs then fail if ngspice does not know the node (its
    v() is saved and read, and its frozen value is checked)."""
    circ = split_circuit(circuit_text)
    for n in freeze_nodes:
        if not re.fullmatch(r"[A-Za-z0-9_.]+", n):
            raise IsfError(f"freeze node {n!r} is not a node name")
        head = n.split(".")[0] if "." in n else n
        pat = (rf"^\s*{re.escape(head)}\s" if "." in n else
               rf"(?<![\w.]){re.escape(n)}(?![\w.])")
        if not re.search(pat, circ.active, re.I | re.M):
            raise IsfError(f"freeze node {n} is not in the circuit")
    folder = os.path.abspath(folder)
    runs = os.path.join(folder, "isf_runs")     # its own .spiceinit lives here
    os.makedirs(runs, exist_ok=True)
    with open(os.path.join(runs, ".spiceinit"), "w") as f:
        f.write("\n".join(["set num_threads=1", *spiceinit_lines]) + "\n")
    cmd = shlex.split(ngspice) if isinstance(ngspice, str) else list(ngspice)
    runner = Runner(runs, cmd, timeout_s)
    saves = ["tank_p", "tank_n"] + [n.lower() for n in freeze_nodes]
    return circ, folder, runner, saves


def _finish(runner, circ, folder, saves, t, ref, t_zero, period_ref, phases,
            gamma, spread, k_lin, gamma_half, linearity, f0, v0, ctank, qmax,
            dq, offset_hz, mode="separate", gamma_half_all=None, notes=""):
    """Frozen-point noise runs, the formula, the report; raises on a
    linearity ratio outside 0.9 .. 1.1 (after writing the report)."""
    # frozen operating points: sampled node voltages at each phase of the
    # reference run's period that starts at t_zero
    targets = []
    for k in range(N_PHASES):
        tk = t_zero + phases[k] / (2 * np.pi) * period_ref
        targets.append({n: float(np.interp(tk, t, ref[f"v({n})"]))
                        for n in saves})
    s_off, s_f0 = _run_noise(runner, "noise_active", circ.active, targets,
                             saves[2:], offset_hz, f0)
    zero = [{"tank_p": 0.0, "tank_n": 0.0}]
    r_off, r_f0 = _run_noise(runner, "noise_resonator", circ.resonator, zero,
                             [], offset_hz, f0)
    s_white = s_f0 + r_f0[0]
    s_flicker = np.clip(s_off - s_f0, 0.0, None)
    lw, ldc, lb = phase_noise_parts(phases, gamma, s_white, qmax, offset_hz,
                                    s_flicker)
    res = IsfResult(
        f0_hz=f0, v0=v0, ctank=ctank, qmax=qmax, offset_hz=offset_hz, dq=dq,
        phases=phases, gamma=gamma, shift_spread_s=np.asarray(spread),
        k_lin=k_lin, gamma_half=gamma_half, linearity=linearity,
        frozen_nodes=saves, s_active_f0=s_f0, s_active_offset=s_off,
        s_resonator_f0=float(r_f0[0]), s_white=s_white, s_flicker=s_flicker,
        l_white=lw, l_flicker_dc=ldc, l_flicker_bound=lb,
        dbc_hz=10 * math.log10(lw + lb), dbc_hz_white=10 * math.log10(lw),
        dbc_hz_flicker_dc=10 * math.log10(lw + ldc),
        cpu_s=runner.cpu_s, runs=list(runner.runs), mode=mode,
        gamma_half_all=gamma_half_all, notes=notes)
    with open(os.path.join(folder, "isf_report.txt"), "w") as f:
        f.write(res.report())
    if not 0.9 <= linearity <= 1.1:
        raise IsfError(f"linearity ratio {linearity:.4f} outside 0.9 .. 1.1 "
                       "(see isf_report.txt)")
    return res


# ---------------------------------------------------------- sequential mode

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
    readings: np.ndarray      # accumulated phase advance (rad) in each gap, 0 .. N
    shifts: np.ndarray        # phase advance of each injection (rad), N
    window_ptp: np.ndarray    # spread of the phase over each reading window (rad)
    amp_peak: np.ndarray      # |amplitude change| just after each injection (V)
    amp_residual: np.ndarray  # |amplitude change| in the reading window after it (V)


def read_sequential(t_ref, vd_ref, t_inj, vd_inj, j0, n_gap, n_read, n_inj,
                    name="inj"):
    """Read the phase shift of each of n_inj injections made one after
    another.  Injection k falls in the reference period that starts at its
    rising crossing j0 + k n_gap.  The reading of gap k (k = 0 .. n_inj) is
    the mean phase advance of the injected run, -2 pi dt / T over its rising
    crossings matched to the reference's j0 + k n_gap - n_read .. j0 + k n_gap
    - 1 (gap 0 lies before any injection); the shift of injection k is
    reading k+1 minus reading k.  Also gives, per injection, the largest
    |change of the per-period amplitude| in the three periods from the one
    it falls in, and the largest in the whole periods between the reading
    crossings after it."""
    cz = measure.crossings(t_ref, vd_ref, 0.0, "rise")
    ci = measure.crossings(t_inj, vd_inj, 0.0, "rise")
    last = j0 + n_inj * n_gap
    if j0 - n_read < 0 or last + 1 > len(cz) - 1:
        raise IsfError(f"{name}: the reference run does not hold the "
                       "injection schedule")
    if n_gap < n_read + 3:
        raise IsfError("n_gap must exceed n_read by at least 3 periods")
    period = float(np.mean(np.diff(cz[j0 - n_read:last + 1])))
    idx = np.arange(j0 - n_read, last + 1)
    pre = np.arange(j0 - n_read, j0)                   # before any injection
    try:
        _matched(cz, ci, pre, period, name)
    except IsfError:
        raise IsfError(
            f"{name}: differs from the reference run before the first "
            "injection (its crossings there are over a quarter period "
            "away): the two runs are not in one state") from None
    cm = _matched(cz, ci, idx, period, name)          # cm[i - idx[0]]
    local = np.diff(cz[idx[0]:last + 2])              # reference period at each
    theta = -2 * np.pi * (cm - cz[idx]) / local
    a_ref = _period_amplitudes(t_ref, vd_ref, cz[idx])
    a_inj = _period_amplitudes(t_inj, vd_inj, cm)
    da = np.abs(a_inj - a_ref)                        # per period idx[:-1]
    readings, ptp, peak, resid = [], [], [], []
    for k in range(n_inj + 1):
        w = np.arange(j0 + k * n_gap - n_read, j0 + k * n_gap) - idx[0]
        readings.append(theta[w].mean())
        ptp.append(np.ptp(theta[w]))
        if k > 0:
            resid.append(da[w[:-1]].max())     # whole periods before the next
            s = j0 + (k - 1) * n_gap - idx[0]
            peak.append(da[s:s + 3].max())
    readings = np.array(readings)
    return SequentialReading(readings, np.diff(readings), np.array(ptp),
                             np.array(peak), np.array(resid))


def estimate_sequential(circuit_text, ctank, offset_hz, folder,
                        ngspice=("ngspice", "-b"), f_min_hz=None,
                        t_settle=30e-9, tmax=2e-12, kick_q=None, kick_v=0.2,
                        freeze_nodes=(), spiceinit_lines=(), n_gap=9,
                        n_read=3, dq_frac=1e-2, pulse_frac=0.02,
                        max_window_drift=0.05, timeout_s=None):
    """The estimate with sequential injections (3 transient runs in all).

    1. Reference run (also the pilot): a differential kick of charge kick_q
       (default ctank * kick_v; 0 for none, when the circuit starts itself),
       t_settle to settle, then 12 n_gap + 3 periods at f_min_hz, the lowest
       frequency the run is sized for (a slower oscillation fails).  It must
       be a sustained oscillation over the 20 periods before t_settle and
       over the injection window; f0 and V0 come from the injection window.
    2. One injected run: the 12 injections (dq = dq_frac q_max at phases
       2 pi k / 12), injection k in the reference period that starts at the
       rising crossing j0 + k n_gap (j0: the first after t_settle), at phase
       phi_k of that period.  The times come from the reference run, so the
       earlier injections' accumulated shift (about dq / q_max rad each)
       moves the phase at which a later one lands; the largest such
       deviation is reported.  Shifts are read as in read_sequential.
    3. The same run with every injection halved: linearity = rms Gamma at
       dq over rms Gamma at dq/2, must lie within 0.9 .. 1.1.
    Checks that fail the estimate: a reading before the first injection
    (gap 0) that is not ~0 (over 0.1 dq / q_max: the runs differ before any
    injection), and a phase that still moves inside a reading window (its
    spread over the window above max_window_drift dq / q_max, as when an
    amplitude disturbance that turns into phase, through AM-to-PM, has not
    died out).  The amplitude disturbance itself (largest just after an
    injection, largest left in a reading window) is reported, not judged: a
    tank without AM-to-PM (the known-answer tank, whose amplitude settles
    over ~10 periods) keeps its phase while its amplitude recovers.

    ctank: F, or a function of f0 (Hz) giving F (a tank capacitance
    measured from the reference run's frequency).  tmax: largest time step
    (s); fewer than 50 steps a period fails.  Other arguments as estimate().
    """
    if not offset_hz > 0 or not t_settle > 0 or not tmax > 0:
        raise IsfError("offset, t_settle and tmax must be > 0")
    if not (f_min_hz and f_min_hz > 0):
        raise IsfError("f_min_hz (lowest expected frequency) must be > 0")
    if not (isinstance(n_gap, int) and isinstance(n_read, int) and n_read >= 2
            and n_gap >= n_read + 3):
        raise IsfError("need n_read >= 2 and n_gap >= n_read + 3")
    if kick_q is None:
        if callable(ctank):
            raise IsfError("give kick_q when ctank is a function of f0")
        kick_q = ctank * kick_v
    circ, folder, runner, saves = _setup(circuit_text, folder, ngspice,
                                         freeze_nodes, spiceinit_lines,
                                         timeout_s)
    kick = _pulse("Iisf_kick", kick_q, 20e-12, 40e-12) if kick_q else ""

    # 1. reference run
    t_ref_stop = t_settle + (N_PHASES * n_gap + 3) / f_min_hz
    ref = _read_tran(runner, "ref", _tran_deck(circ.full, saves, kick, None,
                                               tmax, t_ref_stop, 0.0, tmax),
                     saves, t_ref_stop)
    t = ref["time"]
    vd = ref["v(tank_p)"] - ref["v(tank_n)"]
    cz = measure.crossings(t, vd, 0.0, "rise")
    after = np.nonzero(cz >= t_settle)[0]
    if len(after) == 0:
        raise measure.NotSustained("reference run: no crossing after t_settle")
    j0 = int(after[0])
    before = t <= cz[j0] + (cz[j0 + 1] - cz[j0]) / 8
    measure.sustained(t[before], vd[before], periods=20)
    last = j0 + N_PHASES * n_gap
    if last + 1 > len(cz) - 1:
        raise IsfError(
            f"reference run: the oscillation is slower than f_min_hz = "
            f"{f_min_hz:.4g} Hz; the injection schedule does not fit")
    m = (cz[j0 + 1] - cz[j0]) / 8              # the window holds both end crossings
    win = (t >= cz[j0] - m) & (t <= cz[last + 1] + m)
    v0 = measure.sustained(t[win], vd[win], periods=N_PHASES * n_gap)
    f0 = measure.frequency(t[win], vd[win], periods=N_PHASES * n_gap)
    period = 1 / f0
    if period / tmax < 50:
        raise IsfError(f"tmax {tmax:.3g} s gives {period / tmax:.0f} steps a "
                       "period (fewer than 50)")
    c = float(ctank(f0)) if callable(ctank) else float(ctank)
    if not (c > 0 and math.isfinite(c)):
        raise IsfError("ctank must be > 0")
    qmax = c * v0
    dq = dq_frac * qmax
    phases = 2 * np.pi * np.arange(N_PHASES) / N_PHASES
    width = pulse_frac * period
    t_inj = np.array([cz[j0 + k * n_gap] + phases[k] / (2 * np.pi) *
                      (cz[j0 + k * n_gap + 1] - cz[j0 + k * n_gap])
                      for k in range(N_PHASES)])
    t_stop = cz[last] + period / 4

    def injected(scale, name):
        pulses = "\n".join(_pulse(f"Iisf_inj{k}", scale * dq, tk, width)
                           for k, tk in enumerate(t_inj))
        d = _read_tran(runner, name,
                       _tran_deck(circ.full, saves, kick, pulses, tmax,
                                  t_stop, 0.0, tmax), saves, t_stop)
        return read_sequential(t, vd, d["time"],
                               d["v(tank_p)"] - d["v(tank_n)"], j0, n_gap,
                               n_read, N_PHASES, name)

    # 2. and 3. the injected runs
    full = injected(1.0, "inj_seq")
    half = injected(0.5, "inj_seq_half")
    gamma = isf_from_shifts(phases, full.shifts, dq, qmax)
    gamma_half = isf_from_shifts(phases, half.shifts, dq / 2, qmax)
    k_lin = int(np.argmax(np.abs(gamma)))
    rms_h = float(np.sqrt(np.mean(gamma_half ** 2)))
    if rms_h == 0:
        raise IsfError("no phase shift at dq/2")
    linearity = float(np.sqrt(np.mean(gamma ** 2)) / rms_h)
    unit = dq / qmax
    base = max(abs(full.readings[0]), abs(half.readings[0]))
    resid = float(full.amp_residual.max() / full.amp_peak.max())
    drift = float(max(full.window_ptp.max(), half.window_ptp.max() * 2) / unit)
    dev = full.readings[:-1]                 # phase advance before injection k
    notes = f"""Sequential injections: {N_PHASES} in one run, {n_gap} reference periods apart
(injection k in the period from rising crossing j0 + {n_gap} k, j0 the first after
t_settle = {t_settle:.4g} s, times from the reference run), read as the mean phase
over the {n_read} crossings before the next injection; 3 transient runs, tmax {tmax:.3g} s
({period / tmax:.0f} steps a period); reference run {t_ref_stop:.4g} s, injected runs {t_stop:.4g} s.
Before the first injection the runs differ by {base:.2e} rad (limit {0.1 * unit:.2e}).
Earlier injections moved the phase at which injection k landed by up to
{np.abs(dev).max():.4f} rad ({np.degrees(np.abs(dev).max()):.2f} deg): Gamma is sampled there, not at 2 pi k / 12.
Amplitude disturbance: largest just after an injection {1e3 * full.amp_peak.max():.3f} mV, largest in a
reading window {1e3 * full.amp_residual.max():.3f} mV ({100 * resid:.1f} % of it; reported, not judged).
Largest phase spread inside a reading window: {full.window_ptp.max():.2e} rad at dq,
{half.window_ptp.max():.2e} rad at dq/2: {drift:.4f} of dq / q_max (limit {max_window_drift}).
Gamma at dq/2, per phase: {" ".join(f"{g:+.4f}" for g in gamma_half)}
linearity = rms Gamma at dq / rms Gamma at dq/2 = {linearity:.4f}; at phase {k_lin}:
{gamma[k_lin]:+.5f} / {gamma_half[k_lin]:+.5f} = {gamma[k_lin] / gamma_half[k_lin]:.4f}."""
    if base > 0.1 * unit:
        raise IsfError(f"the injected runs differ from the reference by "
                       f"{base:.3g} rad before any injection")
    if drift > max_window_drift:
        raise IsfError(f"the phase still moves inside a reading window "
                       f"({drift:.3f} of dq / q_max, limit {max_window_drift})"
                       ": raise n_gap")
    spread = full.window_ptp[1:] * period / (2 * np.pi)
    return _finish(runner, circ, folder, saves, t, ref, cz[j0],
                   cz[j0 + 1] - cz[j0], phases, gamma, spread, k_lin,
                   float(gamma_half[k_lin]), linearity, f0, v0, c, qmax, dq,
                   offset_hz, mode="sequential", gamma_half_all=gamma_half,
                   notes=notes)


# ====================================================================== command

def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python -m nyatank.isf",
        description="Phase-noise estimate (ISF by charge injection, .noise at "
                    "frozen operating points).")
    ap.add_argument("--circuit", required=True, help="circuit text file")
    ap.add_argument("--ctank", required=True, type=float,
                    help="differential tank capacitance, F")
    ap.add_argument("--offset", type=float, default=1e6, help="offset, Hz")
    ap.add_argument("--dir", required=True, help="run folder")
    ap.add_argument("--ngspice", default="ngspice -b", help="ngspice command")
    ap.add_argument("--tsettle", type=float, default=100e-9,
                    help="settling time after the kick, s")
    ap.add_argument("--kick", type=float, default=0.2,
                    help="kick, V differential (charge ctank * kick)")
    ap.add_argument("--freeze", default="",
                    help="extra nodes to freeze, comma-separated")
    ap.add_argument("--spiceinit", default=None,
                    help="file whose lines go into each run's .spiceinit "
                         "(osdi lines, for instance)")
    ap.add_argument("--steps-per-period", type=int, default=200,
                    help="largest time step of the injection runs, per period")
    ap.add_argument("--n-wait", type=int, default=10,
                    help="periods between the injection and the phase reading")
    ap.add_argument("--n-meas", type=int, default=10,
                    help="crossings averaged for the phase reading")
    ap.add_argument("--timeout", type=float, default=None,
                    help="seconds per ngspice run (none by default)")
    ap.add_argument("--sequential", action="store_true",
                    help="sequential injections (3 transient runs); needs --fmin")
    ap.add_argument("--fmin", type=float, default=None,
                    help="sequential: lowest expected frequency, Hz (sizes "
                         "the reference run)")
    ap.add_argument("--tmax", type=float, default=2e-12,
                    help="sequential: largest time step, s")
    ap.add_argument("--n-gap", type=int, default=9,
                    help="sequential: reference periods between injections")
    ap.add_argument("--n-read", type=int, default=3,
                    help="sequential: crossings averaged per reading")
    a = ap.parse_args(argv)
    freeze = [n.strip() for n in a.freeze.split(",") if n.strip()]
    try:
        for path in (a.circuit, a.spiceinit):
            if path is not None and not os.path.isfile(path):
                raise IsfError(f"{path}: no such file")
        with open(a.circuit) as f:
            text = f.read()
        init = []
        if a.spiceinit:
            with open(a.spiceinit) as f:
                init = [ln.rstrip("\n") for ln in f]
        if a.sequential:
            r = estimate_sequential(
                text, a.ctank, a.offset, a.dir, ngspice=a.ngspice,
                f_min_hz=a.fmin, t_settle=a.tsettle, tmax=a.tmax,
                kick_v=a.kick, freeze_nodes=freeze, spiceinit_lines=init,
                n_gap=a.n_gap, n_read=a.n_read, timeout_s=a.timeout)
        else:
            r = estimate(text, a.ctank, a.offset, a.dir, ngspice=a.ngspice,
                         t_settle=a.tsettle, kick_v=a.kick,
                         freeze_nodes=freeze, spiceinit_lines=init,
                         steps_per_period=a.steps_per_period,
                         n_wait=a.n_wait, n_meas=a.n_meas,
                         timeout_s=a.timeout)
    except (IsfError, measure.MeasureError) as e:
        print(f"isf: FAILED, no estimate: {e}", file=sys.stderr)
        return 1
    print(f"report: {os.path.join(os.path.abspath(a.dir), 'isf_report.txt')}")
    print(f"{ESTIMATE_LABEL}, phase noise at {a.offset:.4g} Hz offset "
          "(white + flicker bound):")
    print(f"dbc_hz = {r.dbc_hz:.2f}")
    print("ISF estimate, white part alone:")
    print(f"dbc_hz_white = {r.dbc_hz_white:.2f}")
    print("ISF estimate, flicker through Gamma's dc term (one sign per source):")
    print(f"dbc_hz_flicker_dc = {r.dbc_hz_flicker_dc:.2f}")
    print("ISF estimate's linearity check, shift per charge at dq over dq/2:")
    print(f"linearity_ratio = {r.linearity:.4f}")
    print("Oscillation of the estimator's reference run (schematic):")
    print(f"f0_ghz = {r.f0_hz / 1e9:.5f}")
    print(f"v0_v = {r.v0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
