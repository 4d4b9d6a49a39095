"""Figures of the stock-flow bench (flow/run.sh): the routed nyatank_search's
worst setup and hold slack at the slow and fast corners, and the detailed
router's final violation count.

Run as `python3 -m nyatank.flow DIR`, where DIR is flow/run.sh's work folder
($SIGNOFF_DIR or build/flow). It reads:

- DIR/timing_slow.rpt and DIR/timing_fast.rpt, written by flow/sta.tcl: a
  header naming the corner and its Liberty, then the sections "== parasitics"
  (OpenSTA's report_parasitic_annotation), "== setup" and "== hold"
  (report_checks -format end: one row per endpoint, every path group),
  "== worst" (report_worst_slack -max and -min) and "== end";
- the ORFS detailed-route log (5_2_route.log: its last "Number of
  violations = N") and the router's DRC report (5_route_drc.rpt: one
  "violation type:" entry per violation), which must agree.

It prints `name = number` lines, or none at all: a missing report, section or
value, an unparsed line or two sources that disagree exit non-zero
(FlowReportError), never with a zero in place of a value.
"""

import math
import os
import re
import sys

CORNERS = ("slow", "fast")
# The ORFS folders under DIR/orfs for this design (flow/config.mk).
ORFS_SUBDIR = os.path.join("ihp-sg13g2", "nyatank_search", "base")
SECTIONS = ("parasitics", "setup", "hold", "worst", "end")
# report_worst_slack and the endpoint tables both print 4 decimals.
AGREE_NS = 1.5e-4

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_END_ROW = re.compile(
    rf"^(?P<endpoint>\S.*?)\s+(?P<required>{_NUMBER})\s+(?P<actual>{_NUMBER})"
    rf"\s+(?P<slack>{_NUMBER}) \((?P<state>MET|VIOLATED)\)\s*$"
)
_GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+\s*$")
_TABLE_HEAD = re.compile(r"^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack)\s*$")
_RULE = re.compile(r"^-+\s*$")
_WORST = re.compile(rf"^worst slack (?P<side>max|min) (?P<value>{_NUMBER})\s*$")
_ANNOTATION = re.compile(r"^Found (?P<count>\d+) (?P<kind>unannotated|partially unannotated) drivers\.\s*$")
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (?P<count>\d+)\.")
_ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
_DRC_ENTRY = re.compile(r"^\s*violation type:")


class FlowReportError(Exception):
    """A report is missing, incomplete or unreadable."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: not a finite number: {text!r}")
    return value


def _read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from None


def split_sections(text, where):
    """(header lines, {section: lines}) of a flow/sta.tcl report; every
    section once, in order, the last one "end"."""
    header, sections, current = [], {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current not in SECTIONS:
                raise FlowReportError(f"{where}: unknown section {current!r}")
            if current in sections:
                raise FlowReportError(f"{where}: section {current!r} twice")
            sections[current] = []
        elif current is None:
            header.append(line)
        else:
            sections[current].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise FlowReportError(f"{where}: missing section(s) {', '.join(missing)}")
    if list(sections) != list(SECTIONS):
        raise FlowReportError(f"{where}: sections out of order: {list(sections)}")
    if any(line.strip() for line in sections["end"]):
        raise FlowReportError(f"{where}: text after '== end'")
    return header, sections


def check_header(header, corner, where):
    """The report must name this corner and a Liberty file of it only."""
    fields = {}
    for line in header:
        match = re.match(r"^# (\w+): (.*)$", line)
        if match:
            fields[match.group(1)] = match.group(2).strip()
    if fields.get("corner") != corner:
        raise FlowReportError(f"{where}: header names corner {fields.get('corner')!r}, expected {corner!r}")
    liberty = os.path.basename(fields.get("liberty", ""))
    if f"_{corner}_" not in liberty or any(f"_{c}_" in liberty for c in CORNERS if c != corner):
        raise FlowReportError(f"{where}: Liberty {liberty!r} is not the {corner} corner's")


def check_parasitics(lines, where):
    """report_parasitic_annotation: every driver annotated."""
    counts = {}
    for line in lines:
        if not line.strip():
            continue
        match = _ANNOTATION.match(line)
        if not match:
            raise FlowReportError(f"{where}: parasitics: unparsed line {line!r}")
        counts[match.group("kind")] = int(match.group("count"))
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise FlowReportError(f"{where}: parasitics: annotation counts missing")
    if any(counts.values()):
        raise FlowReportError(f"{where}: parasitics: drivers without parasitics: {counts}")


def worst_endpoint_slack(lines, side, where):
    """The least slack over the endpoint rows of report_checks -format end
    (any number of path groups, rows in any order), in ns."""
    expected = "max_delay/setup" if side == "setup" else "min_delay/hold"
    slacks, groups = [], 0
    for line in lines:
        if not line.strip() or _TABLE_HEAD.match(line) or _RULE.match(line):
            continue
        group = _GROUP.match(line)
        if group:
            if group.group(1) != expected:
                raise FlowReportError(f"{where}: {side}: a {group.group(1)} group in the {side} section")
            groups += 1
            continue
        row = _END_ROW.match(line)
        if not row:
            raise FlowReportError(f"{where}: {side}: unparsed line {line!r}")
        if not groups:
            raise FlowReportError(f"{where}: {side}: an endpoint row before any path group")
        slacks.append(_number(row.group("slack"), f"{where}: {side}"))
    if not slacks:
        raise FlowReportError(f"{where}: {side}: no endpoint rows")
    return min(slacks)


def worst_lines(lines, where):
    """{'max': ns, 'min': ns} from report_worst_slack."""
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = _WORST.match(line)
        if not match:
            raise FlowReportError(f"{where}: worst: unparsed line {line!r}")
        side = match.group("side")
        if side in found:
            raise FlowReportError(f"{where}: worst: 'worst slack {side}' twice")
        found[side] = _number(match.group("value"), f"{where}: worst")
    for side in ("max", "min"):
        if side not in found:
            raise FlowReportError(f"{where}: worst: no 'worst slack {side}' line")
    return found


def read_timing(path, corner):
    """(worst setup slack, worst hold slack) in ns from one corner's report."""
    header, sections = split_sections(_read(path), path)
    check_header(header, corner, path)
    check_parasitics(sections["parasitics"], path)
    setup = worst_endpoint_slack(sections["setup"], "setup", path)
    hold = worst_endpoint_slack(sections["hold"], "hold", path)
    worst = worst_lines(sections["worst"], path)
    for name, table, line in (("setup", setup, worst["max"]), ("hold", hold, worst["min"])):
        if abs(table - line) > AGREE_NS:
            raise FlowReportError(
                f"{path}: {name}: endpoint table's worst {table} and report_worst_slack's {line} disagree")
    return setup, hold


def read_route(log_path, drc_path):
    """The detailed router's final violation count: the last 'Number of
    violations' of a completed route, equal to the DRC report's entries."""
    log = _read(log_path)
    if _ROUTE_DONE not in log:
        raise FlowReportError(f"{log_path}: the detailed route did not complete")
    matches = list(_VIOLATIONS.finditer(log))
    if not matches:
        raise FlowReportError(f"{log_path}: no 'Number of violations' line")
    last = int(matches[-1].group("count"))
    if log.rfind(_ROUTE_DONE) < matches[-1].start():
        raise FlowReportError(f"{log_path}: a violation count after the last completed route")
    entries = sum(1 for line in _read(drc_path).splitlines() if _DRC_ENTRY.match(line))
    if entries != last:
        raise FlowReportError(f"{drc_path}: {entries} violation entries, but the router's log says {last}")
    return last


def figures(folder):
    """The bench's figures, in print order."""
    orfs = os.path.join(folder, "orfs")
    found = {}
    slacks = {corner: read_timing(os.path.join(folder, f"timing_{corner}.rpt"), corner) for corner in CORNERS}
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"] = slacks[corner][0]
        found[f"hold_slack_{corner}_ns"] = slacks[corner][1]
    found["route_violations"] = read_route(
        os.path.join(orfs, "logs", ORFS_SUBDIR, "5_2_route.log"),
        os.path.join(orfs, "reports", ORFS_SUBDIR, "5_route_drc.rpt"),
    )
    return found


def format_figures(found):
    lines = []
    for name, value in found.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nyatank.flow DIR", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except FlowReportError as error:
        print(f"nyatank.flow: {error}", file=sys.stderr)
        return 1
    print(format_figures(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
