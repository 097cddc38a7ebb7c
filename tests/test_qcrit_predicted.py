"""The predicted Qcrit search (omen_strike/qcrit.py) on synthetic strike functions.

Rules under test: bench specification, section 5.5, its second paragraph: a predicted
bracket [a, b] or a predicted charge q_p (window q_p (1 -/+ predict_window_rel)); both ends
run; a lower end that upsets or an upper end that does not moves outward, doubling its
distance from the other end, at most max_bracket_steps times, never below 0 and never past
search_limit_fc; a strike predicted to give no upset runs search_limit_fc first; every
bracket end is a charge seen to upset or not; the same Qcrit as the doubling search within
the resolution.
"""
from __future__ import annotations

import dataclasses

import pytest

from omen_strike import config
from omen_strike.qcrit import Prediction, search, width_ok
from test_qcrit import Threshold     # strike(q) -> q >= q_star, recording every call


THRESHOLDS = [0.004, 0.5, 1.0, 3.3, 8.0, 8.73, 17.0, 34.56, 102.75, 150.0, 199.99, 200.0]


def _agree(a, b, s):
    """Both brackets hold the threshold: their upper ends lie within the larger width."""
    assert a.status == b.status == "upset"
    tol = max(a.bracket_fc[1] - a.bracket_fc[0], b.bracket_fc[1] - b.bracket_fc[0])
    assert abs(a.qcrit_fc - b.qcrit_fc) <= tol + 1e-12
    assert tol <= max(s.resolution_rel * max(a.qcrit_fc, b.qcrit_fc), s.resolution_abs_fc) + 1e-12


def _ends_seen(f: Threshold, out):
    lo, hi = out.bracket_fc
    seen = dict(f.calls)
    assert seen.get(hi) is True, f"upper end {hi} was not seen to upset: {f.calls}"
    assert lo == 0.0 or seen.get(lo) is False, f"lower end {lo} was not seen not to: {f.calls}"


@pytest.mark.parametrize("q_star", THRESHOLDS)
@pytest.mark.parametrize("factor", [1.0, 0.99, 1.02, 0.5, 2.0, 0.1, 10.0])
def test_predicted_charge_agrees_with_doubling(q_star, factor):
    s = config.search()
    ref = search(Threshold(q_star), s)
    f = Threshold(q_star)
    out = search(f, s, Prediction.charge(q_star * factor))
    _agree(ref, out, s)
    _ends_seen(f, out)
    assert out.calls == len(f.calls)


@pytest.mark.parametrize("q_star", THRESHOLDS)
def test_baseline_bracket_takes_two_transients(q_star):
    """compare of an unchanged rerun: the baseline's own bracket, both ends run, done."""
    s = config.search()
    ref = search(Threshold(q_star), s)
    f = Threshold(q_star)
    out = search(f, s, Prediction.bracket(*ref.bracket_fc))
    assert out.bracket_fc == ref.bracket_fc and out.qcrit_fc == ref.qcrit_fc
    expected = 1 if ref.bracket_fc[0] == 0.0 else 2     # lower end 0 is the run with no charge
    assert out.calls == expected, f.calls


def test_prediction_within_window_takes_few_transients():
    """A prediction within the window: two ends and the bisections from 2 w wide."""
    s = config.search()
    f = Threshold(20.0)
    out = search(f, s, Prediction.charge(20.3))
    assert out.status == "upset"
    assert out.calls <= 2 + 5, f.calls
    # the same prediction off by a factor of 2 still finds it, with more transients
    g = Threshold(20.0)
    off = search(g, s, Prediction.charge(40.6))
    _agree(out, off, s)
    assert off.calls > out.calls


def test_predicted_no_upset_runs_the_limit_first():
    s = config.search()
    f = Threshold(1e9)
    out = search(f, s, Prediction.no_upset("test"))
    assert out.status == "no_upset_to_limit"
    assert f.calls == [(float(s.search_limit_fc), False)]
    # predicted wrongly: the limit upsets, the search goes on to the same Qcrit
    g = Threshold(37.0)
    wrong = search(g, s, Prediction.no_upset("test"))
    assert g.calls[0] == (float(s.search_limit_fc), True)
    _agree(search(Threshold(37.0), s), wrong, s)
    _ends_seen(g, wrong)


def test_upper_end_moves_up_to_the_limit_and_stops():
    s = config.search()
    f = Threshold(1e9)
    out = search(f, s, Prediction.charge(10.0))
    assert out.status == "no_upset_to_limit"
    qs = [q for q, _ in f.calls]
    assert max(qs) == s.search_limit_fc and all(q <= s.search_limit_fc for q in qs)
    # each move doubles the distance from the other end (the last one is cut at the limit)
    gaps = [b - a for a, b in zip(qs, qs[1:])][:-1]
    assert len(gaps) >= 3
    assert all(g2 == pytest.approx(2 * g1) for g1, g2 in zip(gaps[1:], gaps[2:]))


@pytest.mark.parametrize("q_star", [1e9, 0.004])
def test_moves_from_a_narrow_bracket_reach_the_limit_and_zero(q_star):
    """A baseline's bracket is as narrow as the resolution: its moves start at
    first_bracket_fc, so that they reach the search limit (or 0) within max_bracket_steps."""
    s = config.search()
    f = Threshold(q_star)
    out = search(f, s, Prediction.bracket(26.0, 26.06))
    if q_star > s.search_limit_fc:
        assert out.status == "no_upset_to_limit", out.message
        assert f.calls[-1] == (float(s.search_limit_fc), False)
        assert 0 < len(f.calls) - 2 <= s.max_bracket_steps      # the moves of the upper end
    else:
        assert out.status == "upset", out.message
        _agree(search(Threshold(q_star), s), out, s)
        _ends_seen(f, out)


def test_lower_end_never_below_zero():
    s = config.search()
    f = Threshold(0.004)
    out = search(f, s, Prediction.charge(50.0))
    assert out.status == "upset"
    assert all(q >= 0 for q, _ in f.calls)
    assert out.bracket_fc[0] >= 0.0


def test_moves_are_limited_by_max_bracket_steps():
    s = dataclasses.replace(config.search(), max_bracket_steps=2)
    out = search(Threshold(150.0), s, Prediction.charge(1.0))
    assert out.status == "error" and "ran out of steps (2)" in out.message
    out = search(Threshold(0.01), s, Prediction.charge(150.0))
    assert out.status == "error" and "ran out of steps (2)" in out.message


def test_seen_pilots_bound_the_search():
    """Transients run before the search are bracket ends: an end they decide is not run
    again, and the final bracket may end on one of them."""
    s = config.search()
    f = Threshold(9.0)
    out = search(f, s, Prediction.charge(8.9), seen=[(4.0, False), (9.05, True)])
    assert out.status == "upset" and out.qcrit_fc <= 9.05
    assert all(q != 9.05 for q, _ in f.calls)
    assert (9.05 * 1.03) not in [q for q, _ in f.calls]    # the upper end is decided already
    _agree(search(Threshold(9.0), s), out, s)


def test_not_monotone_is_an_error():
    """Runs that contradict each other (an upset below a charge seen not to upset) are an
    error, never a number; the search itself only runs charges inside the bracket that the
    runs seen so far leave open."""
    s = config.search()
    for seen in ([(12.0, False), (5.0, True)], [(5.0, True), (12.0, False)], [(5.0, True), (5.0, False)]):
        f = Threshold(5.0)
        out = search(f, s, Prediction.charge(10.0), seen=seen)
        assert out.status == "error" and "not monotone" in out.message, seen
        assert f.calls == []


def test_window_is_the_configured_width():
    s = config.search()
    assert s.predict_window_rel == 0.03
    a, b = Prediction.charge(10.0).window(s)
    assert a == pytest.approx(9.7) and b == pytest.approx(10.3)
    a, b = Prediction.charge(300.0).window(s)           # past the limit: ends at it
    assert b == s.search_limit_fc and a < b
    assert Prediction.bracket(2.0, 3.0).window(s) == (2.0, 3.0)


def test_result_width_meets_resolution():
    s = config.search()
    for q_star in THRESHOLDS:
        out = search(Threshold(q_star), s, Prediction.charge(q_star * 1.5))
        assert width_ok(*out.bracket_fc, s)
