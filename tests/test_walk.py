"""Known answers for the walk's 64-code spreads (nyatank/walk.py)."""
import pytest

from nyatank import walk


def curves(step_at=None, kvco_at=None):
    """Transistor runs {(code, v): Hz}, 13 MHz a code (step_at: {code: other step to code + 1}),
    and a Kvco function, 40 MHz/V (kvco_at: {code: other Kvco})."""
    step_at, kvco_at = step_at or {}, kvco_at or {}
    tr = {}
    for v in walk.VTUNES:
        f = 2.3e9 + 40e6 * v
        for c in range(64):
            tr[(c, v)] = f
            f += step_at.get(c, 13e6)
    return tr, (lambda c, v: kvco_at.get(c, 40e6))


def test_even_curves_spread_one():
    tr, k = curves()
    sp = walk.spreads(tr, k)
    for v in walk.VTUNES:
        assert sp[v][0] == pytest.approx(1.0, abs=1e-6)
        assert sp[v][2] == pytest.approx(1.0)


@pytest.mark.parametrize("small, large", [(7, 40), (40, 7)])
def test_step_spread_both_orders(small, large):
    # a boundary step (7 -> 8) and an in-band step (40 -> 41), unequal, in both orders
    tr, k = curves(step_at={small: 6.5e6, large: 19.5e6}, kvco_at={small: 20e6, large: 60e6})
    sp = walk.spreads(tr, k)
    assert sp[0.6][0] == pytest.approx(3.0, rel=1e-6)
    assert sp[0.6][2] == pytest.approx(3.0)
    assert "6.50 to 19.50 MHz" in sp[0.6][1]


def test_failed_run_or_falling_step_gives_no_figure():
    tr, k = curves()
    tr[(20, 1.0)] = "failed: envelope drift"
    tr[(30, 0.2)] = tr[(29, 0.2)] - 1e6
    sp = walk.spreads(tr, k)
    assert sp[1.0][0] is None and "1 of the 64 runs" in sp[1.0][1]
    assert sp[0.2][0] is None and "after codes [29]" in sp[0.2][1]
    assert sp[0.6][0] == pytest.approx(1.0, abs=1e-6)
    del tr[(5, 0.6)]
    assert walk.spreads(tr, k)[0.6][0] is None


def test_kvco_model_one_sided_at_the_ends():
    class Line:          # f = 2.4 GHz + 50 MHz/V * v + 10 MHz/V^2 * v^2
        def f(self, code, v):
            return 2.4e9 + 50e6 * v + 10e6 * v * v
    m = Line()
    assert walk.kvco_model(m, 0, 0.6) == pytest.approx(50e6 + 2 * 10e6 * 0.6)
    assert walk.kvco_model(m, 0, 0.2) == pytest.approx(50e6 + 10e6 * (0.2 + 0.25))
    assert walk.kvco_model(m, 0, 1.0) == pytest.approx(50e6 + 10e6 * (0.95 + 1.0))


def test_spread_lines_are_notes():
    tr, k = curves()
    tr[(3, 0.2)] = "failed: x"
    for line in walk.spread_lines(walk.spreads(tr, k)):
        assert not line.startswith(("#", "|")) and "|" not in line
