"""The truth table of the decode's logic view (rtl/nyatank_decode.sv), from Icarus.

table() compiles rtl/nyatank_decode.sv with rtl/tb/decode_table_tb.sv
(iverilog -g2012), runs it (vvp) and returns {code: {output: '0' | '1' | 'x' | 'z'}}
for codes 0..63 and the 76 outputs of nyatank.codemap.OUTPUTS. The post script
of the transistor truth-table bench (nyatank/post_decode.py) compares the
transistor decode's outputs with it. A missing tool, a failed compilation, a
log without its end marker, a line it can't read, or a code missing or out of
order raises RtlTruthError. One compilation and run took 0.03 s of CPU here.
"""

import re
import tempfile
from pathlib import Path

from nyatank.codemap import OUTPUTS
from nyatank.logic import ROOT, LogicError, simulate

DECODE = ROOT / "rtl" / "nyatank_decode.sv"
BENCH = ROOT / "rtl" / "tb" / "decode_table_tb.sv"
TOP = "decode_table_tb"
_LINE = re.compile(r"TABLE (\d+) ([01xz]{76})")


class RtlTruthError(LogicError):
    """The RTL's truth table could not be made or read."""


def parse(log):
    """{code: {output: bit}} from the bench's log; raises RtlTruthError unless the
    log is 64 TABLE lines for codes 0..63 in order, then 'END decode_table_tb'."""
    lines = [ln.rstrip() for ln in log.splitlines() if ln.strip()]
    if not lines or lines[-1] != f"END {TOP}":
        raise RtlTruthError(f"{TOP}: the log lacks its end marker")
    body = lines[:-1]
    if len(body) != 64:
        raise RtlTruthError(f"{TOP}: {len(body)} table lines, 64 expected")
    out = {}
    for n, ln in enumerate(body):
        m = _LINE.fullmatch(ln)
        if not m:
            raise RtlTruthError(f"{TOP}: line not understood: {ln[:200]!r}")
        if int(m.group(1)) != n:
            raise RtlTruthError(f"{TOP}: code {m.group(1)} where {n} was expected")
        out[n] = dict(zip(OUTPUTS, m.group(2)))
    return out


def table(decode=DECODE, workdir=None):
    """Run the table bench on `decode` (the project's RTL unless given)."""
    if workdir is not None:
        return parse(simulate(TOP, [decode, BENCH], workdir))
    with tempfile.TemporaryDirectory(prefix="nyatank_rtl_truth_") as tmp:
        return parse(simulate(TOP, [decode, BENCH], tmp))
