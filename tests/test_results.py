"""nyatank.results: the worst value a corner, in both orders, a missing
value, and a report without its spec section."""

import json

import pytest

from nyatank import results as rs


def make_run(tmp_path, a, b, report=True):
    run = tmp_path / "run"
    for folder, text in (("tt", "f_ghz = 2.30\n"),
                         ("slow_vtune_0.2", f"f_ghz = {a}\nt_ns = 30\n"),
                         ("slow_vtune_1.0", f"f_ghz = {b}\nt_ns = 40\n"),
                         ("fast", "other = 1\n"),
                         ("tt_sample_1", "f_ghz = 2.5\n"),
                         ("tt_sample_2", "f_ghz = 2.1\n")):
        d = run / "spec" / "bench" / folder
        d.mkdir(parents=True)
        (d / "post.log").write_text(text)
    if report:
        (run / "report.json").write_text(json.dumps({
            "verdict": "OPEN", "checks": {"spec": {"items": [
                {"name": "low", "status": "pass"},
                {"name": "high", "status": "fail"},
                {"name": "band", "status": "error", "text": "no value", "pending": "not built"}]}}}))
    else:
        (run / "report.json").write_text(json.dumps({"checks": {}}))
    cfg = tmp_path / "rows.toml"
    cfg.write_text('[[spec]]\nname = "low"\nfigure = "bench.f_ghz"\nmax = 2.4\n'
                   '[[spec]]\nname = "high"\nfigure = "bench.f_ghz"\nmin = 2.25\n'
                   '[[spec]]\nname = "band"\nfigure = "bench.t_ns"\nmin = 20\nmax = 50\n'
                   '[[spec]]\nname = "tt_only"\nfigure = "bench.f_ghz"\nmax = 2.4\ncorners = ["tt"]\n'
                   '[[spec]]\nname = "at_1v"\nfigure = "bench.t_ns"\nmin = 20\nat = {vtune = [1.0]}\n')
    return str(run), [str(cfg)]


@pytest.mark.parametrize("a,b", [(2.2, 2.21), (2.21, 2.2)])
def test_worst_per_corner_both_orders(tmp_path, a, b):
    run, cfgs = make_run(tmp_path, a, b)
    t = rs.table(run, cfgs)
    # max row: the larger at slow; min row: the smaller; fast printed no value
    # samples in their own column, not in the nominal tt one
    assert "| low | <= 2.4 | 2.3 | 2.21 | no value |  | 2.5 | pass |" in t
    assert "| high | >= 2.25 | 2.3 | 2.2 | no value |  | 2.1 | fail |" in t
    assert "| band | >= 20 and <= 50 | no value | 30 to 40 | no value |  | no value | error, pending |" in t
    assert "| tt_only | <= 2.4 | 2.3 | 2.21 (not judged) | no value (not judged) |  | 2.5 |" in t
    # a row at one VTUNE takes its folders alone (40 at 1.0 V, not 30 at 0.2 V)
    assert "| at_1v | >= 20 | no value | 40 | no value |  | no value | not listed |" in t
    assert "verdict OPEN" in t


def test_report_without_spec_fails(tmp_path):
    run, cfgs = make_run(tmp_path, 2.2, 2.21, report=False)
    with pytest.raises(rs.ResultsError):
        rs.table(run, cfgs)


def test_missing_run_fails(tmp_path):
    assert rs.main([str(tmp_path / "none"), str(tmp_path / "out.md")]) == 1


def test_figure_not_bench_key(tmp_path):
    cfg = tmp_path / "bad.toml"
    cfg.write_text('[[spec]]\nname = "x"\nfigure = "nodot"\nmax = 1\n')
    with pytest.raises(rs.ResultsError):
        rs.rows([str(cfg)])
