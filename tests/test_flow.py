"""Known answers for the stock-flow bench's reader (nyatank/flow.py), on report
excerpts in tests/cases/flow_*: the worst slack of several rows in any order,
negative slack kept negative, slow and fast kept apart, and a missing or
garbled report refused."""
import os
import shutil

import pytest

from nyatank import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def bench_folder(tmp_path, slow="flow_timing_slow.rpt", fast="flow_timing_fast.rpt",
                 log="flow_route_case.txt", drc="flow_route_drc.rpt"):
    """A work folder laid out as flow/run.sh leaves it."""
    for corner, name in (("slow", slow), ("fast", fast)):
        if name:
            shutil.copy(case(name), tmp_path / f"timing_{corner}.rpt")
    for kind, name, target in (("logs", log, "5_2_route.log"), ("reports", drc, "5_route_drc.rpt")):
        folder = tmp_path / "orfs" / kind / flow.ORFS_SUBDIR
        folder.mkdir(parents=True, exist_ok=True)
        if name:
            shutil.copy(case(name), folder / target)
    return tmp_path


def test_known_answer_both_corners(tmp_path):
    found = flow.figures(str(bench_folder(tmp_path)))
    assert list(found) == ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                           "hold_slack_fast_ns", "route_violations"]
    assert found["setup_slack_slow_ns"] == pytest.approx(7.1826, abs=1e-9)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.1602, abs=1e-9)
    assert found["setup_slack_fast_ns"] == pytest.approx(7.6695, abs=1e-9)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1200, abs=1e-9)
    assert found["route_violations"] == 3


def test_cli_prints_figures(tmp_path, capsys):
    assert flow.main([str(bench_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 7.1826",
        "hold_slack_slow_ns = 0.1602",
        "setup_slack_fast_ns = 7.6695",
        "hold_slack_fast_ns = 0.1200",
        "route_violations = 3",
    ]


def test_negative_slack_stays_negative():
    setup, hold = flow.read_timing(case("flow_timing_violated.rpt"), "slow")
    assert setup == pytest.approx(-0.3174, abs=1e-9)
    assert hold == pytest.approx(-0.0210, abs=1e-9)


def test_corners_not_swapped(tmp_path):
    # Each report names its corner and Liberty: a fast report in the slow
    # place (or the other way round) is refused, not read.
    with pytest.raises(flow.FlowReportError, match="corner"):
        flow.figures(str(bench_folder(tmp_path, slow="flow_timing_fast.rpt", fast="flow_timing_slow.rpt")))


def test_liberty_of_the_other_corner_refused(tmp_path):
    bad = tmp_path / "mixed.rpt"
    bad.write_text(text("flow_timing_slow.rpt").replace("_slow_1p08V_125C", "_fast_1p32V_m40C"))
    with pytest.raises(flow.FlowReportError, match="Liberty"):
        flow.read_timing(str(bad), "slow")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_row_in_either_order(reverse):
    rows = [
        "max_delay/setup group clk",
        "code[1] (output)                        8.0000    0.7161    7.2839 (MET)",
        "code[5]$_DFFE_PN1P_/D (sg13g2_dfrbpq_1)    9.9973    2.8147    3.1826 (MET)",
        "code[3]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)   10.0300    2.5800    6.4500 (MET)",
    ]
    body = rows[1:][::-1] if reverse else rows[1:]
    assert flow.worst_endpoint_slack([rows[0]] + body, "setup", "rows") == pytest.approx(3.1826)


def test_worst_over_groups_in_either_order():
    a = ["min_delay/hold group clk",
         "code[0]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)    0.0808    0.2008    0.1200 (MET)"]
    b = ["min_delay/hold group asynchronous",
         "code[0]$_DFFE_PN0P_/RESET_B (sg13g2_dfrbpq_1)    0.0158    0.0634    0.0476 (MET)"]
    assert flow.worst_endpoint_slack(a + b, "hold", "groups") == pytest.approx(0.0476)
    assert flow.worst_endpoint_slack(b + a, "hold", "groups") == pytest.approx(0.0476)


def test_worst_over_both_clocks_in_either_order():
    # the search's two clocks: the 800 MHz CK4 domain's worst is the worst here
    clk = ["max_delay/setup group clk",
           "u_reg.code[2]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)   19.0500    6.1000   12.9500 (MET)"]
    ck4 = ["max_delay/setup group ck4",
           "k4[7]$_DFF_PP0_/D (sg13g2_dfrbpq_1)    1.1200    0.6900    0.4300 (MET)",
           "k4[1]$_DFF_PP0_/D (sg13g2_dfrbpq_1)    1.1300    0.5100    0.6200 (MET)"]
    assert flow.worst_endpoint_slack(clk + ck4, "setup", "clocks") == pytest.approx(0.43)
    assert flow.worst_endpoint_slack(ck4 + clk, "setup", "clocks") == pytest.approx(0.43)
    clk[1] = clk[1].replace("12.9500 (MET)", "-0.2000 (VIOLATED)")
    assert flow.worst_endpoint_slack(ck4 + clk, "setup", "clocks") == pytest.approx(-0.2)


def test_route_count_is_the_last_and_matches_the_report():
    assert flow.read_route(case("flow_route_case.txt"), case("flow_route_drc.rpt")) == 3


def test_route_clean(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(text("flow_route_case.txt").replace("Number of violations = 3.", "Number of violations = 0."))
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    assert flow.read_route(str(log), str(drc)) == 0


def test_route_report_disagreeing_with_log_fails(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")   # the router's report empty while its log says 3
    with pytest.raises(flow.FlowReportError, match="violation entries"):
        flow.read_route(case("flow_route_case.txt"), str(drc))


def test_route_not_completed_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(text("flow_route_case.txt").replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(flow.FlowReportError, match="did not complete"):
        flow.read_route(str(log), case("flow_route_drc.rpt"))


def test_route_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowReportError, match="Number of violations"):
        flow.read_route(str(log), case("flow_route_drc.rpt"))


@pytest.mark.parametrize("missing", ["slow", "fast", "log", "drc"])
def test_missing_report_fails_with_no_figures(tmp_path, capsys, missing):
    names = {"slow": "flow_timing_slow.rpt", "fast": "flow_timing_fast.rpt",
             "log": "flow_route_case.txt", "drc": "flow_route_drc.rpt"}
    names[missing] = None
    folder = bench_folder(tmp_path, **names)
    assert flow.main([str(folder)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("== hold\n", "== hold_gone\n"), "unknown section"),
    (lambda t: t.split("== hold\n")[0], "missing section"),
    (lambda t: t.replace("worst slack min 0.1602\n", ""), "worst slack min"),
    (lambda t: t.replace("    7.1826 (MET)", "    7.1x26 (MET)"), "unparsed line"),
    (lambda t: t.replace("worst slack max 7.1826", "worst slack max nan"), "unparsed line|not a finite"),
    (lambda t: t.replace("worst slack max 7.1826", "worst slack max 7.4500"), "disagree"),
    (lambda t: t.replace("Found 0 unannotated", "Found 12 unannotated"), "without parasitics"),
    (lambda t: t.replace("Found 0 partially unannotated drivers.\n", ""), "annotation counts"),
    (lambda t: t.replace("# corner: slow\n", ""), "corner"),
])
def test_garbled_report_fails(tmp_path, edit, message):
    bad = tmp_path / "timing_slow.rpt"
    bad.write_text(edit(text("flow_timing_slow.rpt")))
    with pytest.raises(flow.FlowReportError, match=message):
        flow.read_timing(str(bad), "slow")


def test_section_without_rows_fails(tmp_path):
    # OpenSTA prints "No paths found." when nothing is constrained.
    t = text("flow_timing_slow.rpt")
    head, rest = t.split("== setup\n")
    _, tail = rest.split("== hold\n")
    bad = tmp_path / "timing_slow.rpt"
    bad.write_text(head + "== setup\nNo paths found.\n== hold\n" + tail)
    with pytest.raises(flow.FlowReportError, match="unparsed line"):
        flow.read_timing(str(bad), "slow")
    bad.write_text(head + "== setup\n\n== hold\n" + tail)
    with pytest.raises(flow.FlowReportError, match="no endpoint rows"):
        flow.read_timing(str(bad), "slow")


def test_cli_usage():
    assert flow.main([]) != 0
