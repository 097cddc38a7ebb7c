"""The Qcrit search (omen_strike/qcrit.py) on synthetic strike functions.

A synthetic strike upsets when the charge is at or above a threshold q*.
Rules under test: bench specification, section 5.5 (bracketing doubles from
first_bracket_fc, never past search_limit_fc; bisection until the width is at
most max(resolution_rel * upper end, resolution_abs_fc); Qcrit is the upper
end; no upset at the limit gives no number; running out of steps is an error).
"""
from __future__ import annotations

import dataclasses

import pytest

from omen_strike import config
from omen_strike.qcrit import search, width_ok


class Threshold:
    """strike(q) -> q >= q_star, recording every charge asked for."""

    def __init__(self, q_star: float):
        self.q_star = q_star
        self.calls: list[tuple[float, bool]] = []

    def __call__(self, q: float) -> bool:
        up = q >= self.q_star
        self.calls.append((q, up))
        return up


def settings(**kw):
    return dataclasses.replace(config.search(), **kw)


def brackets(calls, first_upset_index):
    """The brackets (lo, hi) after each bisection call, rebuilt from the call record."""
    lo = max([q for q, up in calls[:first_upset_index] if not up], default=0.0)
    hi = calls[first_upset_index][0]
    out = [(lo, hi)]
    for q, up in calls[first_upset_index + 1:]:
        if up:
            hi = q
        else:
            lo = q
        out.append((lo, hi))
    return out


def first_upset(calls):
    return next(i for i, (_q, up) in enumerate(calls) if up)


THRESHOLDS = [0.5, 0.9999, 1.0, 1.0001, 3.3, 8.0, 8.73, 17.0, 64.0, 102.75, 127.9, 150.0, 199.99, 200.0]


@pytest.mark.parametrize("q_star", THRESHOLDS)
def test_qcrit_is_upper_end_within_resolution(q_star):
    s = config.search()
    f = Threshold(q_star)
    out = search(f, s)
    assert out.status == "upset", out.message
    lo, hi = out.bracket_fc
    assert out.qcrit_fc == hi
    # the upper end is a charge that upset, the lower end one that did not
    assert hi >= q_star > lo
    assert (hi, True) in f.calls
    assert lo == 0.0 or (lo, False) in f.calls
    assert width_ok(lo, hi, s)
    assert hi - q_star <= max(s.resolution_rel * hi, s.resolution_abs_fc)
    # transient count equals the strike calls
    assert out.calls == len(f.calls)


@pytest.mark.parametrize("q_star", THRESHOLDS)
def test_search_stops_at_first_bracket_within_width(q_star):
    """Every bracket before the last is wider than the rule allows; the last is not."""
    s = config.search()
    f = Threshold(q_star)
    out = search(f, s)
    br = brackets(f.calls, first_upset(f.calls))
    assert br[-1] == out.bracket_fc
    assert width_ok(*br[-1], s)
    assert not any(width_ok(lo, hi, s) for lo, hi in br[:-1])


def test_bracketing_doubles_from_first_bracket_and_caps_at_limit():
    f = Threshold(150.0)
    search(f, config.search())
    bracket_calls = [q for q, _ in f.calls[:first_upset(f.calls) + 1]]
    assert bracket_calls == [1, 2, 4, 8, 16, 32, 64, 128, 200]
    assert max(q for q, _ in f.calls) <= 200


def test_threshold_below_first_bracket():
    s = config.search()
    f = Threshold(0.5)
    out = search(f, s)
    assert f.calls[0] == (1.0, True)
    lo, hi = out.bracket_fc
    assert 0.0 <= lo < 0.5 <= hi
    assert hi - 0.5 <= s.resolution_abs_fc      # below 2 fC the absolute term rules


@pytest.mark.parametrize("q_star", [1.0, 2.0, 8.0, 64.0, 128.0])
def test_threshold_on_power_of_two(q_star):
    """A threshold hit exactly by bracketing is the upper end, exactly."""
    out = search(Threshold(q_star), config.search())
    assert out.status == "upset"
    assert out.qcrit_fc == q_star
    assert out.bracket_fc[0] < q_star


def test_no_upset_to_limit_gives_no_number():
    f = Threshold(200.0001)
    out = search(f, config.search())
    assert out.status == "no_upset_to_limit"
    assert out.qcrit_fc is None and out.bracket_fc is None
    assert "200" in out.message
    assert [q for q, _ in f.calls] == [1, 2, 4, 8, 16, 32, 64, 128, 200]
    assert out.calls == len(f.calls) == 9


def test_never_upsets_and_never_past_limit():
    calls = []

    def never(q):
        calls.append(q)
        return False
    out = search(never, settings(search_limit_fc=100.0))
    assert out.status == "no_upset_to_limit" and out.qcrit_fc is None
    assert max(calls) == 100.0 and calls[-1] == 100.0


def test_threshold_at_limit_upsets_just_past_does_not():
    assert search(Threshold(200.0), config.search()).status == "upset"
    assert search(Threshold(200.0 * (1 + 1e-9)), config.search()).status == "no_upset_to_limit"


# -- the width rule at its limit, each term, each side --------------------------

def test_width_rule_relative_term():
    s = config.search()                     # rel 0.0025, abs 0.005 fC
    hi = 100.0                              # rel term 0.25 fC > abs term
    w = s.resolution_rel * hi
    assert width_ok(hi - w * (1 - 1e-9), hi, s)
    assert not width_ok(hi - w * (1 + 1e-6), hi, s)


def test_width_rule_absolute_term():
    s = config.search()
    hi = 1.0                                # rel term 0.0025 fC < abs term 0.005 fC
    w = s.resolution_abs_fc
    assert width_ok(hi - w * (1 - 1e-9), hi, s)
    assert not width_ok(hi - w * (1 + 1e-6), hi, s)


def _bisections(s, q_star):
    f = Threshold(q_star)
    out = search(f, s)
    assert out.status == "upset", out.message
    return len(f.calls) - (first_upset(f.calls) + 1), out


def test_stop_rule_relative_term_in_search():
    # q* just under 2: the bracket is [1, 2] and its upper end stays 2; widths
    # 0.5, 0.25, 0.125, 0.0625 (all exact in binary). rel = 0.03125 puts the
    # limit exactly on 0.0625 (4 bisections); a hair less needs a 5th.
    exact = settings(resolution_rel=0.03125, resolution_abs_fc=0.0)
    n, out = _bisections(exact, 1.999)
    assert n == 4 and out.bracket_fc == (1.9375, 2.0)
    n, out = _bisections(settings(resolution_rel=0.03125 * (1 - 1e-6), resolution_abs_fc=0.0), 1.999)
    assert n == 5 and out.bracket_fc == (1.96875, 2.0)


def test_stop_rule_absolute_term_in_search():
    exact = settings(resolution_rel=0.0, resolution_abs_fc=0.0625)
    n, out = _bisections(exact, 1.999)
    assert n == 4 and out.bracket_fc == (1.9375, 2.0)
    n, out = _bisections(settings(resolution_rel=0.0, resolution_abs_fc=0.0625 * (1 - 1e-6)), 1.999)
    assert n == 5


def test_larger_term_rules_in_both_orders():
    """max(rel*hi, abs): whichever term is larger sets the width, in both orders."""
    a, _ = _bisections(settings(resolution_rel=0.03125, resolution_abs_fc=0.001), 1.999)
    b, _ = _bisections(settings(resolution_rel=0.0001, resolution_abs_fc=0.0625), 1.999)
    assert a == b == 4


# -- running out of steps ---------------------------------------------------------

def test_too_few_bisection_steps_is_error():
    needed, _ = _bisections(config.search(), 8.73)
    ok = search(Threshold(8.73), settings(max_bisection_steps=needed))
    assert ok.status == "upset"
    out = search(Threshold(8.73), settings(max_bisection_steps=needed - 1))
    assert out.status == "error"
    assert out.qcrit_fc is None and out.bracket_fc is None
    assert "bisection" in out.message


def test_too_few_bracket_steps_is_error():
    # q* = 50: misses at 1, 2, 4, 8, 16, 32 (6 doublings), upset at 64
    assert search(Threshold(50.0), settings(max_bracket_steps=6)).status == "upset"
    out = search(Threshold(50.0), settings(max_bracket_steps=5))
    assert out.status == "error" and out.qcrit_fc is None and out.bracket_fc is None
    assert "bracketing" in out.message


def test_too_few_bracket_steps_to_reach_limit_is_error():
    # reaching 200 from 1 takes 8 doublings (the last one capped at the limit)
    assert search(Threshold(1e9), settings(max_bracket_steps=8)).status == "no_upset_to_limit"
    assert search(Threshold(1e9), settings(max_bracket_steps=7)).status == "error"


def test_calls_counted_in_error_and_no_upset():
    f = Threshold(8.73)
    out = search(f, settings(max_bisection_steps=2))
    assert out.status == "error" and out.calls == len(f.calls)
    g = Threshold(1e9)
    out = search(g, config.search())
    assert out.calls == len(g.calls)


def test_strike_result_truthiness():
    """A strike function returning a numpy bool or 0/1 is read as bool."""
    import numpy as np
    out = search(lambda q: np.bool_(q >= 3.0), config.search())
    assert out.status == "upset" and out.qcrit_fc >= 3.0
