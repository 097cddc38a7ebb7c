"""Compare of Qcrit against a baseline (omen_strike/compare.py; bench specification, sections 9 and 11)."""
import itertools

import pytest

from omen_strike import config
from omen_strike.compare import compare_strikes, tolerance_fc
from omen_strike.errors import ConfigError
from omen_strike.results import StrikeResult, StrikeSpec

CELL = "sky130_fd_sc_hd__dfxtp_1"
EPS = 1e-9


def mk(q=10.0, node="n1", state=1, phase="opaque", status="upset", option_set="default", message=""):
    spec = StrikeSpec(cell=CELL, corner="nominal", option_set=option_set, view="extracted", node=node,
                      latch="master", state=state, phase=phase)
    up = status == "upset"
    return StrikeResult(spec=spec, status=status, qcrit_fc=q if up else None,
                        bracket_fc=(q * 0.998, q) if up else None, transients=12, run="r",
                        cache_key=f"{node}{state}{phase}{option_set}", message=message)


def one(q_base, q_new, **tol):
    return compare_strikes([mk(q_base)], [mk(q_new, option_set="tight_reltol")], **tol)


def test_spec_tolerances_are_the_defaults():
    lim = config.limits()
    assert (lim["compare_tolerance_rel"], lim["compare_tolerance_abs_fc"]) == (0.02, 0.1)
    out = one(50.0, 51.0)
    assert (out.tol_rel, out.tol_abs_fc) == (0.02, 0.1)


def test_relative_term_binding_just_past_the_limit_each_side():
    # q_base 50 fC: max(0.02 * 50, 0.1) = 1.0 fC
    assert tolerance_fc(50.0, 0.02, 0.1) == 1.0
    assert one(50.0, 51.0).ok                   # exactly at the limit, up
    assert one(50.0, 49.0).ok                   # exactly at the limit, down
    assert one(50.0, 50.9).ok                   # inside only through the relative term
    up = one(50.0, 51.0 + EPS)
    down = one(50.0, 49.0 - EPS)
    assert not up.ok and not down.ok
    assert up.flags[0].kind == down.flags[0].kind == "moved"
    assert "relative term" in up.flags[0].text and "relative term" in down.flags[0].text


def test_absolute_floor_binding_just_past_the_limit_each_side():
    # q_base 2 fC: max(0.02 * 2, 0.1) = 0.1 fC
    assert tolerance_fc(2.0, 0.02, 0.1) == 0.1
    assert one(2.0, 2.09).ok and one(2.0, 1.91).ok      # inside only through the floor
    assert one(2.0, 2.1 - EPS).ok and one(2.0, 1.9 + EPS).ok
    up = one(2.0, 2.1 + EPS)
    down = one(2.0, 1.9 - EPS)
    assert not up.ok and not down.ok
    assert "absolute floor 0.1 fC" in up.flags[0].text and "absolute floor 0.1 fC" in down.flags[0].text


def test_exactly_at_the_floor_passes():
    # binary-exact numbers so that "exactly at" is exact: floor 0.25 fC binds at q_base 2
    assert one(2.0, 2.25, tol_rel=0.02, tol_abs_fc=0.25).ok
    assert one(2.0, 1.75, tol_rel=0.02, tol_abs_fc=0.25).ok
    assert not one(2.0, 2.25 + EPS, tol_rel=0.02, tol_abs_fc=0.25).ok
    assert not one(2.0, 1.75 - EPS, tol_rel=0.02, tol_abs_fc=0.25).ok


def test_flag_says_what_moved_from_what_to_what_by_how_much():
    f = one(20.0, 21.0).flags[0]
    assert f.kind == "moved"
    for part in ("node n1", "state 1", "opaque", "from 20 fC to 21 fC", "+1 fC", "+5.00 %",
                 "tolerance 0.4 fC", "relative term 0.02 x 20 fC", "default", "tight_reltol"):
        assert part in f.text, (part, f.text)
    assert (f.delta_fc, f.delta_pct, f.tolerance_fc) == (pytest.approx(1.0), pytest.approx(5.0), pytest.approx(0.4))


def sixteen(q0=5.0):
    keys = list(itertools.product(["a", "b", "c", "d"], (0, 1), ("opaque", "transparent")))
    return [mk(q0 + i, node=n, state=s, phase=p) for i, (n, s, p) in enumerate(keys)]


def test_one_strike_moving_while_fifteen_stay():
    base = sixteen()
    cur = sixteen()
    assert compare_strikes(base, cur).ok
    cur[9] = mk(base[9].qcrit_fc * 1.05, node=base[9].spec.node, state=base[9].spec.state,
                phase=base[9].spec.phase)
    out = compare_strikes(base, list(reversed(cur)))
    assert not out.ok
    assert (out.matched, out.passed, len(out.flags)) == (16, 15, 1)
    assert out.flags[0].ident == base[9].spec.ident()
    assert out.exit_code == 1


def test_option_set_is_not_part_of_the_match():
    out = compare_strikes([mk(10.0, option_set="default")], [mk(10.0, option_set="tight_reltol")])
    assert out.ok and out.matched == 1


def test_status_change_is_flagged_both_ways():
    a = compare_strikes([mk(150.0)], [mk(status="no_upset_to_limit")])
    b = compare_strikes([mk(status="no_upset_to_limit")], [mk(150.0)])
    assert not a.ok and not b.ok
    assert a.flags[0].kind == b.flags[0].kind == "status"
    assert "from upset at 150 fC to no upset up to 200 fC" in a.flags[0].text
    assert "from no upset up to 200 fC to upset at 150 fC" in b.flags[0].text
    assert compare_strikes([mk(status="no_upset_to_limit")], [mk(status="no_upset_to_limit")]).ok


@pytest.mark.parametrize("side", ["baseline", "current", "both"])
def test_error_status_is_flagged(side):
    err = mk(status="error", message="transient failed")
    base = [err if side in ("baseline", "both") else mk(10.0)]
    cur = [err if side in ("current", "both") else mk(10.0)]
    out = compare_strikes(base, cur)
    assert not out.ok and out.flags[0].kind == "error"
    assert "transient failed" in out.flags[0].text


def test_upset_without_qcrit_is_flagged():
    bad = mk(10.0)
    bad.qcrit_fc = None
    out = compare_strikes([mk(10.0)], [bad])
    assert not out.ok and out.flags[0].kind == "error"


def test_missing_strike_is_flagged_on_either_side():
    base = sixteen()
    out = compare_strikes(base, base[1:])
    assert [f.kind for f in out.flags] == ["missing_in_current"]
    assert out.flags[0].ident == base[0].spec.ident()
    out = compare_strikes(base[1:], base)
    assert [f.kind for f in out.flags] == ["missing_in_baseline"]


def test_duplicate_and_empty_are_not_a_pass():
    out = compare_strikes([mk(10.0), mk(10.0, option_set="tight_reltol")], [mk(10.0)])
    assert not out.ok and out.flags[0].kind == "duplicate"
    out = compare_strikes([], [])
    assert not out.ok and out.flags[0].kind == "empty"


@pytest.mark.parametrize("tol", [{"tol_rel": -0.02}, {"tol_abs_fc": float("nan")}, {"tol_rel": "0.02"}])
def test_bad_tolerance_is_refused(tol):
    with pytest.raises(ConfigError, match="compare tolerance"):
        one(10.0, 10.0, **tol)


def test_largest_move_is_the_largest_in_both_orders():
    from omen_strike.commands import largest_move
    from omen_strike.results import StrikeResult, StrikeSpec

    def r(node, q):
        spec = StrikeSpec("c", "nominal", "default", "extracted", node, "master", 0, "opaque")
        return StrikeResult(spec=spec, status="upset", qcrit_fc=q, bracket_fc=(q - 0.01, q),
                            cache_key=node)
    base = [r("n1", 10.0), r("n2", 20.0), r("n3", 30.0)]
    cur = [r("n1", 10.1), r("n2", 19.0), r("n3", 30.2)]
    for b, c in ((base, cur), (base[::-1], cur[::-1])):
        text = largest_move(b, c)
        assert "at c n2 state 0" in text and "-1 fC" in text, text
    assert "none" in largest_move(base, [])
