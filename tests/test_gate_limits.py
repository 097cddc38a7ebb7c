"""Single-item cases just past and just inside each gate's limit, on synthetic inputs
(no ngspice). Just past is the limit x (1 + 1e-6), just inside the limit x (1 - 1e-6);
where the exact boundary matters the numbers are binary-exact and the step past it is
math.nextafter. In each several-item case one item sits at the limit and every other
item stays well inside it.

Gates and their limits (bench specification, sections 8.2, 9 and 11):
  deck sanity        omen_strike/gate.py sanity_gate: median |delay error| per cell, corner,
                     model set, view, arc and edge; 0.10 extracted, 0.25 plain
  off-grid check     omen_strike/liberty/check.py offgrid_verdict: |predicted - direct| <=
                     max(0.05 |direct|, 2 ps) per point, and the worst point
  compare            omen_strike/compare.py compare_strikes: |q_new - q_base| <=
                     max(0.02 |q_base|, 0.1 fC); omen_strike/commands.py largest_move
  charge integral    omen_strike/strike.py charge_check: |injected - q| <= 0.005 |q|
  pin capacitance    omen_strike/report/lib.py pin_caps_pf / pin_cap_point: the grid record
                     of least input transition, then least load
  worst strikes      omen_strike/report worst_strikes: least upset Qcrit per cell, corner, view
"""
from __future__ import annotations

import itertools
import math
import random

import pytest

from omen_strike import config
from omen_strike.commands import largest_move
from omen_strike.compare import compare_strikes
from omen_strike.errors import LibertyError, OmenError
from omen_strike.gate import sanity_gate
from omen_strike.liberty.check import offgrid_verdict
from omen_strike.report import worst_strikes
from omen_strike.report.lib import pin_cap_point, pin_caps_pf
from omen_strike.results import MODEL_SETS, SanityPoint, StrikeResult, StrikeSpec
from omen_strike.strike import charge_check

LIM = config.limits()
PAST = 1 + 1e-6
INSIDE = 1 - 1e-6
FACTOR = {"past": PAST, "inside": INSIDE}
INF = math.inf

CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4")
CORNERS = ("nominal", "signoff_slow")
VIEWS = ("extracted", "plain")
EDGES = ("rise", "fall")


def test_limits_are_the_spec_values():
    """Bench specification, section 9: the limits these cases are built around."""
    assert LIM["deck_sanity_median_delay_error_extracted"] == 0.10
    assert LIM["deck_sanity_median_delay_error_plain"] == 0.25
    assert LIM["written_model_worst_error_rel"] == 0.05
    assert LIM["written_model_worst_error_abs_ps"] == 2
    assert LIM["compare_tolerance_rel"] == 0.02
    assert LIM["compare_tolerance_abs_fc"] == 0.1
    assert LIM["charge_integral_check_rel"] == 0.005


# =========================================================================== deck sanity

VIEW_LIMIT = {"extracted": LIM["deck_sanity_median_delay_error_extracted"],
              "plain": LIM["deck_sanity_median_delay_error_plain"]}
GRID9 = list(itertools.product((0.01, 0.1, 1.0), (0.0005, 0.005, 0.05)))   # (transition ns, load pF)
# Nine errors well inside both views' limits (|e| <= 0.03), of both signs.
CALM = (0.01, -0.02, 0.03, -0.005, 0.0, 0.015, -0.03, 0.02, -0.01)


def sanity_pts(errors, cell, corner, view, edge, model_set=MODEL_SETS[0], quantity="delay"):
    out = []
    for (tr, ld), e in zip(GRID9, errors):
        out.append(SanityPoint(cell=cell, corner=corner, view=view, arc="CLK->Q", edge=edge,
                               quantity=quantity, input_transition_ns=tr, load_pf=ld, table_ns=0.3,
                               measured_ns=None if e is None else 0.3 * (1 + e), error=e,
                               message="" if e is not None else "transient stopped early",
                               model_set=model_set))
    return out


def row_errors(side: str, where: str, lim: float):
    """Nine delay errors whose median |error| is just past or just inside lim, with the
    expected (median |error|, signed median).

    past:   five at the limit x (1 + 1e-6), four at 0.1 x limit: a mean or a least value would pass.
    inside: five at the limit x (1 - 1e-6), four at 3 x limit: a mean or a greatest value would fail.
    side "mixed" puts signs so that the signed median of the just-past row is 0.1 x limit
    (inside): a gate on the signed median would pass it."""
    at = lim * FACTOR[where]
    other = 0.1 * lim if where == "past" else 3 * lim
    if side == "positive":
        errs = [at] * 5 + [other] * 4
        signed = at
    elif side == "negative":
        errs = [-at] * 5 + [-other] * 4
        signed = -at
    else:
        errs = [at, -at, at, -at, at, -other, other, -other, other]
        signed = 0.1 * lim if where == "past" else at
    errs = [errs[i] for i in (4, 0, 7, 2, 5, 1, 8, 3, 6)]       # interleave the two kinds
    return errs, at, signed


def all_rows(target: dict, transitions_far=True):
    """Points of 2 cells x 2 corners x 2 model sets x 2 views x 2 edges; rows named in
    `target` ((cell, corner, model_set, view, edge) -> errors) take those errors, every other
    row takes CALM (rotated). Transition points far past every limit are added to each row:
    they are not gated."""
    pts = []
    keys = list(itertools.product(CELLS, CORNERS, MODEL_SETS, VIEWS, EDGES))
    for k, key in enumerate(keys):
        errs = target.get(key)
        if errs is None:
            errs = CALM[k % 9:] + CALM[:k % 9]
        pts += sanity_pts(errs, *key[:2], key[3], key[4], model_set=key[2])
        if transitions_far:
            pts += sanity_pts([5.0, -5.0] * 4 + [5.0], *key[:2], key[3], key[4], model_set=key[2],
                              quantity="transition")
    random.Random(11).shuffle(pts)
    return pts, keys


def gate_by_key(pts):
    rows = sanity_gate(pts)
    by = {(r.cell, r.corner, r.model_set, r.view, r.edge): r for r in rows}
    assert len(by) == len(rows)
    assert all(r.arc == "CLK->Q" for r in rows)
    return by


@pytest.mark.parametrize("model_set", MODEL_SETS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", ["positive", "negative", "mixed"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("view", VIEWS)
def test_sanity_one_row_just_past_or_inside(view, edge, side, where, corner, model_set):
    lim = VIEW_LIMIT[view]
    errs, mabs, signed = row_errors(side, where, lim)
    target = (CELLS[1], corner, model_set, view, edge)
    pts, keys = all_rows({target: errs})
    for order in (pts, pts[::-1]):                       # both orders of the points
        by = gate_by_key(order)
        assert set(by) == set(keys)                      # 32 rows, transitions made none
        failing = [k for k, r in by.items() if not r.ok]
        assert failing == ([target] if where == "past" else [])
        r = by[target]
        assert (r.median_abs_error, r.signed_median_error) == (mabs, signed)
        assert (r.points, r.limit) == (9, lim)
        if where == "past":
            assert f"beyond {lim:.0%}" in r.reason and "signed median" in r.reason
        else:
            assert r.reason == ""
        for k, other in by.items():
            if k != target:
                assert other.ok and other.median_abs_error <= 0.03 and other.reason == ""


@pytest.mark.parametrize("side", ["positive", "negative", "mixed"])
def test_sanity_one_corner_just_past_the_other_inside(side):
    target = {}
    for cell, ms, view, edge in itertools.product(CELLS, MODEL_SETS, VIEWS, EDGES):
        target[(cell, "signoff_slow", ms, view, edge)] = row_errors(side, "past", VIEW_LIMIT[view])[0]
        target[(cell, "nominal", ms, view, edge)] = row_errors(side, "inside", VIEW_LIMIT[view])[0]
    pts, keys = all_rows(target)
    by = gate_by_key(pts)
    assert set(by) == set(keys)
    assert {k for k, r in by.items() if not r.ok} == {k for k in keys if k[1] == "signoff_slow"}


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("view", VIEWS)
def test_sanity_half_plus_half_minus_thirty_percent_fails(view, edge):
    """Bench specification, section 8.2: a table read 30 % too slow at one end and 30 % too
    fast at the other has signed median 0 but median |error| 0.3, past both views' limits."""
    errs = [-0.3, 0.3, -0.3, 0.0, 0.3, -0.3, 0.3, 0.3, -0.3]
    target = (CELLS[0], "nominal", MODEL_SETS[0], view, edge)
    pts, _ = all_rows({target: errs})
    by = gate_by_key(pts)
    assert [k for k, r in by.items() if not r.ok] == [target]
    r = by[target]
    assert r.signed_median_error == 0.0 and r.median_abs_error == 0.3
    assert f"30.0% beyond {VIEW_LIMIT[view]:.0%}" in r.reason and "signed median +0.0%" in r.reason


@pytest.mark.parametrize("sign", [1, -1, 0])
@pytest.mark.parametrize("view", VIEWS)
def test_sanity_exact_boundary_and_next_float(view, sign):
    """At most the limit: exactly at it passes, the next float past it fails (sign 0: mixed)."""
    lim = VIEW_LIMIT[view]
    signs = [1, -1] * 4 + [1] if sign == 0 else [sign] * 9
    for value, ok in ((lim, True), (math.nextafter(lim, INF), False)):
        target = (CELLS[0], "signoff_slow", MODEL_SETS[1], view, "fall")
        by = gate_by_key(all_rows({target: [s * value for s in signs]})[0])
        assert [k for k, r in by.items() if not r.ok] == ([] if ok else [target])
        assert by[target].median_abs_error == value


def test_sanity_garbled_rows_fail_alone():
    """A failed point (error None), a row of 8 delay points (a ninth only as a transition)
    each fail their own row; every other row passes."""
    none_row = (CELLS[0], "nominal", MODEL_SETS[0], "extracted", "rise")
    short_row = (CELLS[1], "signoff_slow", MODEL_SETS[1], "plain", "fall")
    pts, keys = all_rows({none_row: [0.0] * 4 + [None] + [0.0] * 4, short_row: [0.0] * 8})
    pts += sanity_pts([0.0] * 9, *short_row[:2], short_row[3], short_row[4],
                      model_set=short_row[2], quantity="transition")
    by = gate_by_key(pts)
    assert set(by) == set(keys)
    assert {k for k, r in by.items() if not r.ok} == {none_row, short_row}
    r = by[none_row]
    assert (r.median_abs_error, r.signed_median_error, r.points) == (None, None, 9)
    assert "1 of 9 points failed" in r.reason and "transient stopped early" in r.reason
    r = by[short_row]
    assert (r.median_abs_error, r.signed_median_error, r.points) == (None, None, 8)
    assert r.reason == "only 8 points (9 needed)"


def test_sanity_unknown_view_raises():
    pts, _ = all_rows({})
    pts += sanity_pts([0.0] * 9, CELLS[0], "nominal", "layout", "rise")
    with pytest.raises(ValueError, match="deck sanity: no limit for view 'layout'"):
        sanity_gate(pts)


# =========================================================================== off-grid check

REL = LIM["written_model_worst_error_rel"]
ABS_PS = LIM["written_model_worst_error_abs_ps"]
FLOOR_NS = ABS_PS * 1e-3
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
OFFGRID = ((0.03, 0.002), (0.2, 0.02), (0.7, 0.1))      # (transition ns, load pF), for the labels
# Direct value of the target point: 0.5 ns -> the relative term binds (25 ps > 2 ps);
# 0.02 ns -> the 2 ps floor binds (1 ps < 2 ps).
TERM_DIRECT = {"relative": 0.5, "floor": 0.02}
OTHER_DIRECT = (0.5, 0.3, 0.02, 0.035)


def offgrid_limit(direct):
    return max(REL * abs(direct), FLOOR_NS)


def offgrid_case(name: str, term: str, sign: int, where: str):
    """12 points (3 off-grid points x 4 tables); the point of table `name` (at a position
    that depends on the table, the first point among them) at sign x limit x factor, the 11
    others at 5 % of their own limit (so below the target's error in absolute terms too)."""
    ti = TABLE_NAMES.index(name)
    target_i = ti + 4 * (ti % 3)
    pts = []
    for i, ((tr, ld), tname) in enumerate(itertools.product(OFFGRID, TABLE_NAMES)):
        label = f"{tname} at {tr} ns, {ld} pF"
        if i == target_i:
            d = TERM_DIRECT[term]
            pts.append((label, d + sign * offgrid_limit(d) * FACTOR[where], d))
            target = label
        else:
            d = OTHER_DIRECT[i % 4]
            pts.append((label, d + (-1) ** i * 0.05 * offgrid_limit(d), d))
    return pts, target


def test_offgrid_terms_bind_where_the_cases_say():
    assert REL * TERM_DIRECT["relative"] > FLOOR_NS > REL * TERM_DIRECT["floor"]


@pytest.mark.parametrize("order", ["as_is", "reversed", "shuffled"])
@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("term", ["relative", "floor"])
@pytest.mark.parametrize("name", TABLE_NAMES)
def test_offgrid_one_point_just_past_or_inside(name, term, sign, where, order):
    pts, target = offgrid_case(name, term, sign, where)
    if order == "reversed":
        pts = pts[::-1]
    elif order == "shuffled":
        random.Random(5).shuffle(pts)
    v = offgrid_verdict(pts, REL, ABS_PS)
    assert v.ok == (where == "inside")
    assert [p.label for p in v.points] == [p[0] for p in pts]            # input order
    assert [p.label for p in v.points if not p.ok] == ([target] if where == "past" else [])
    assert v.worst.label == target                                      # the largest error
    lim = offgrid_limit(TERM_DIRECT[term])
    assert v.worst.limit_ns == pytest.approx(lim, rel=1e-12)
    assert v.worst.error_ns == pytest.approx(lim * FACTOR[where], rel=1e-9)
    assert (v.worst.predicted_ns > v.worst.direct_ns) == (sign > 0)
    assert (v.rel, v.abs_ps) == (REL, ABS_PS)


@pytest.mark.parametrize("order", ["as_is", "reversed"])
def test_offgrid_worst_is_the_largest_error_in_both_orders(order):
    """Unequal errors, all passing: the worst is the largest against its own limit (a least
    value, or the first or last point, would be another); of two equal the first in input
    order."""
    pts = [("a", 0.5 + 0.003, 0.5), ("b", 0.3 - 0.011, 0.3), ("c", 0.02 + 0.0001, 0.02),
           ("d", 0.4 + 0.007, 0.4)]
    if order == "reversed":
        pts = pts[::-1]
    v = offgrid_verdict(pts, REL, ABS_PS)
    assert v.ok and v.worst.label == "b" and v.worst.error_ns == pytest.approx(0.011)
    tie = [("x", 0.5 + 0.004, 0.5), ("y", 0.5 - 0.004, 0.5), ("z", 0.3, 0.3)]
    if order == "reversed":
        tie = tie[::-1]
    assert offgrid_verdict(tie, REL, ABS_PS).worst.label == ("x" if order == "as_is" else "y")


@pytest.mark.parametrize("order", ["as_is", "reversed"])
def test_offgrid_worst_is_the_point_that_misses_not_the_largest_in_ps(order):
    """A 2.1 ps miss on a 0.02 ns transition (floor 2 ps) and a 10 ps error inside the
    25 ps limit of a 0.5 ns delay: the verdict fails and its worst is the point that misses,
    in either order; the largest error in ps would name a point that passes."""
    pts = [("cell_rise", 0.5 + 0.010, 0.5), ("fall_transition", 0.02 + 0.0021, 0.02)]
    if order == "reversed":
        pts = pts[::-1]
    v = offgrid_verdict(pts, REL, ABS_PS)
    assert not v.ok and v.worst.label == "fall_transition" and not v.worst.ok
    assert max(p.error_ns for p in v.points) > v.worst.error_ns


@pytest.mark.parametrize("bad", [None, "0.5x"])
def test_offgrid_value_that_is_not_a_number_raises(bad):
    with pytest.raises(LibertyError, match="are not numbers"):
        offgrid_verdict([("cell_rise", 0.5, 0.5), ("cell_fall", bad, 0.5)], REL, ABS_PS)
    with pytest.raises(LibertyError, match="are not numbers"):
        offgrid_verdict([("cell_rise", 0.5, bad)], REL, ABS_PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_offgrid_exact_boundary_and_next_float(sign):
    """Binary-exact cases: the error equal to its limit passes, the next float past fails.
    Floor: direct 0 ns, predicted +-(2 ps). Relative: rel 0.0625 (exact), direct 0.5 ns,
    limit 0.03125 ns."""
    for pred, direct, rel in ((sign * FLOOR_NS, 0.0, REL), (0.5 + sign * 0.03125, 0.5, 0.0625)):
        at = offgrid_verdict([("cell_rise", pred, direct)], rel, ABS_PS)
        assert at.ok and at.worst.error_ns == at.worst.limit_ns
        past = offgrid_verdict([("cell_rise", math.nextafter(pred, sign * INF), direct)], rel, ABS_PS)
        assert not past.ok


@pytest.mark.parametrize("points, rel, abs_ps, match", [
    ([], REL, ABS_PS, "no points; the gate cannot run"),
    ([("cell_rise", math.nan, 0.5)], REL, ABS_PS, "point cell_rise: predicted nan, direct 0.5 not finite"),
    ([("cell_fall", 0.5, math.nan)], REL, ABS_PS, "point cell_fall: predicted 0.5, direct nan not finite"),
    ([("fall_transition", INF, 0.5)], REL, ABS_PS, "not finite"),
    ([("cell_rise", 0.5, 0.5)], -REL, ABS_PS, "limits rel=-0.05, abs_ps=2 are not usable"),
    ([("cell_rise", 0.5, 0.5)], REL, -ABS_PS, "limits rel=0.05, abs_ps=-2 are not usable"),
    ([("cell_rise", 0.5, 0.5)], math.nan, ABS_PS, "are not usable"),
], ids=["no_points", "nan_predicted", "nan_direct", "inf_predicted", "negative_rel",
        "negative_abs", "nan_rel"])
def test_offgrid_garbled_input_raises(points, rel, abs_ps, match):
    with pytest.raises(LibertyError, match=match):
        offgrid_verdict(points, rel, abs_ps)


def test_offgrid_garbled_point_among_good_ones_raises():
    pts, _ = offgrid_case("cell_fall", "relative", 1, "inside")
    pts[7] = (pts[7][0], pts[7][1], math.nan)
    with pytest.raises(LibertyError, match="not finite"):
        offgrid_verdict(pts, REL, ABS_PS)


# =========================================================================== compare

TOL_REL = LIM["compare_tolerance_rel"]
TOL_ABS = LIM["compare_tolerance_abs_fc"]
SIXTEEN = list(itertools.product("abcd", (0, 1), ("opaque", "transparent")))
TERM_QBASE = {"relative": 30.0, "floor": 3.0}      # tolerance 0.6 fC (relative), 0.1 fC (floor)


def strike(q, node, state, phase, option_set="default", status="upset", cell=CELLS[0],
           corner="nominal", view="extracted"):
    spec = StrikeSpec(cell=cell, corner=corner, option_set=option_set, view=view, node=node,
                      latch="master", state=state, phase=phase)
    up = status == "upset"
    return StrikeResult(spec=spec, status=status, qcrit_fc=q if up else None,
                        bracket_fc=(q * 0.998, q) if up else None, transients=12, run="r",
                        cache_key=f"{cell}{corner}{view}{node}{state}{phase}{option_set}")


def compare_case(term: str, sign: int, where: str, position: int):
    qb0 = TERM_QBASE[term]
    base, cur = [], []
    for i, (n, s, p) in enumerate(SIXTEEN):
        qb = qb0 if i == position else qb0 * (0.8 + 0.025 * i)
        tol = max(TOL_REL * qb, TOL_ABS)
        move = sign * tol * FACTOR[where] if i == position else (-1) ** i * 0.1 * tol
        base.append(strike(qb, n, s, p))
        cur.append(strike(qb + move, n, s, p, option_set="tight_reltol"))
    return base, cur


def test_compare_terms_bind_where_the_cases_say():
    assert TOL_REL * TERM_QBASE["relative"] > TOL_ABS > TOL_REL * TERM_QBASE["floor"]


@pytest.mark.parametrize("order", ["as_is", "reversed"])
@pytest.mark.parametrize("position", [0, 9, 15])
@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("term", ["relative", "floor"])
def test_compare_one_of_sixteen_just_past_or_inside(term, sign, where, position, order):
    base, cur = compare_case(term, sign, where, position)
    if order == "reversed":
        cur = cur[::-1]
    out = compare_strikes(base, cur)
    assert out.matched == 16
    if where == "inside":
        assert out.ok and out.passed == 16 and out.flags == []
        return
    assert not out.ok and out.passed == 15 and out.exit_code == 1
    assert len(out.flags) == 1
    f = out.flags[0]
    assert f.kind == "moved" and f.ident == base[position].spec.ident()
    qb = TERM_QBASE[term]
    tol = max(TOL_REL * qb, TOL_ABS)
    assert f.tolerance_fc == pytest.approx(tol, rel=1e-12)
    assert f.delta_fc == pytest.approx(sign * tol * PAST, rel=1e-9)
    n, s, p = SIXTEEN[position]
    assert f"node {n} state {s} {p}" in f.text
    assert (f"relative term 0.02 x {qb:g} fC" if term == "relative" else "absolute floor 0.1 fC") in f.text


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("term", ["relative", "floor"])
def test_compare_one_of_sixteen_exact_boundary_and_next_float(term, sign):
    """Binary-exact tolerances passed in (relative 0.0625 of 32 fC = 2 fC; floor 0.25 fC at
    2 fC): a move equal to the tolerance passes, the next float past it is the one flag."""
    qb0, tol_rel, tol_abs = (32.0, 0.0625, 0.25) if term == "relative" else (2.0, 0.02, 0.25)
    tol = 2.0 if term == "relative" else 0.25
    position = 6
    for q_new, ok in ((qb0 + sign * tol, True), (math.nextafter(qb0 + sign * tol, sign * INF), False)):
        base = [strike(qb0 + (0.5 * i if i != position else 0.0), n, s, p)
                for i, (n, s, p) in enumerate(SIXTEEN)]
        cur = [strike(q_new if i == position else b.qcrit_fc, n, s, p, option_set="tight_reltol")
               for i, (b, (n, s, p)) in enumerate(zip(base, SIXTEEN))]
        out = compare_strikes(base, cur, tol_rel=tol_rel, tol_abs_fc=tol_abs)
        assert out.matched == 16 and out.ok == ok
        assert [f.ident for f in out.flags] == ([] if ok else [base[position].spec.ident()])


@pytest.mark.parametrize("order", ["as_is", "reversed", "shuffled"])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_move_is_the_largest_absolute_move_in_any_order(sign, order):
    """Unequal moves: the largest |move| (1.5 fC, of either sign) against a 1.2 fC move of
    the other sign, a 50 % move of only 0.5 fC, small moves, and a strike that no longer
    upsets (skipped). A least value, or a signed greatest, names another strike."""
    base, cur = [], []
    moves = {("c", 1, "transparent"): sign * 1.5, ("a", 0, "opaque"): -sign * 1.2,
             ("d", 0, "transparent"): 0.5, ("b", 1, "opaque"): None}
    for i, (n, s, p) in enumerate(SIXTEEN):
        qb = 1.0 if (n, s, p) == ("d", 0, "transparent") else 20.0 + i
        base.append(strike(qb, n, s, p))
        m = moves.get((n, s, p), 0.01 * (i + 1) * (-1) ** i)
        cur.append(strike(0.0, n, s, p, status="no_upset_to_limit") if m is None
                   else strike(qb + m, n, s, p))
    if order == "reversed":
        base, cur = base[::-1], cur[::-1]
    elif order == "shuffled":
        random.Random(2).shuffle(base)
        random.Random(3).shuffle(cur)
    text = largest_move(base, cur)
    assert "at sky130_fd_sc_hd__dfxtp_1 c state 1 transparent" in text, text
    assert f"largest move: {sign * 1.5:+.4g} fC" in text, text


# =========================================================================== charge integral

CHARGE_REL = LIM["charge_integral_check_rel"]


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1], ids=["too_much", "too_little"])
@pytest.mark.parametrize("q", [12.0, -12.0, 0.3, -0.3])
def test_charge_check_just_past_or_inside(q, side, where):
    injected = q * (1 + side * CHARGE_REL * FACTOR[where])
    assert charge_check(q, injected, CHARGE_REL) == (where == "inside")


@pytest.mark.parametrize("q", [8.0, -8.0])
def test_charge_check_exact_boundary_and_next_float(q):
    """Binary-exact: rel 2**-7 of 8 fC is 0.0625 fC; at the limit passes, the next float fails."""
    rel = 2.0 ** -7
    for injected in (q * (1 + rel), q * (1 - rel)):
        assert charge_check(q, injected, rel)
        away = math.nextafter(injected, INF if injected > q else -INF)
        assert not charge_check(q, away, rel)


@pytest.mark.parametrize("q", [12.0, -12.0])
def test_charge_check_wrong_sign_and_nothing_applied_fail(q):
    assert not charge_check(q, -q, CHARGE_REL)
    assert not charge_check(q, -q * CHARGE_REL * 0.5, CHARGE_REL)   # small, of the other sign
    assert not charge_check(q, 0.0, CHARGE_REL)
    assert not charge_check(q, math.nan, CHARGE_REL)


# =========================================================================== pin capacitance


def grid_rec(tr, ld, clk, d_rise, d_fall, error=""):
    return {"request": {"input_transition_ns": tr, "load_pf": ld},
            "pin_charge_fc": {"CLK_active": clk, "D_rise": d_rise, "D_fall": d_fall}, "error": error}


# Unequal records, each with its own charges. The one to use: least transition (0.01 ns),
# then least load among those (0.0005 pF). Traps: a least load overall at a larger
# transition, a least transition at a larger load, a smaller transition whose run failed.
PIN_TARGET = grid_rec(0.01, 0.0005, -3.6, 2.7, -1.8)
PIN_OTHERS = [
    grid_rec(0.5, 0.05, -9.0, 8.1, -7.2),
    grid_rec(0.5, 0.0005, -5.4, 4.5, -3.3),
    grid_rec(0.01, 0.05, -4.2, 1.2, -0.9),
    grid_rec(0.1, 0.0001, -6.3, 3.9, -2.4),
    grid_rec(0.005, 0.0001, -0.6, 0.3, -0.15, error="transient stopped early"),
    grid_rec(0.1, 0.005, -2.1, 5.1, -6.0),
]


def expected_caps(rec, vdd):
    q = rec["pin_charge_fc"]
    return {"CLK": abs(q["CLK_active"]) / vdd * 1e-3,
            "D": (abs(q["D_rise"]) + abs(q["D_fall"])) / 2 / vdd * 1e-3}


def test_pin_cap_records_are_told_apart_by_their_result():
    """The case's own check: every record gives a different pair of capacitances."""
    got = {tuple(round(x, 15) for x in expected_caps(r, 1.8).values()) for r in [PIN_TARGET] + PIN_OTHERS}
    assert len(got) == 1 + len(PIN_OTHERS)


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("order", ["target_first", "target_last", "reversed", "shuffled_1", "shuffled_2"])
def test_pin_caps_take_the_least_transition_then_load(order, vdd):
    if order == "target_first":
        recs = [PIN_TARGET] + PIN_OTHERS
    elif order == "target_last":
        recs = PIN_OTHERS + [PIN_TARGET]
    elif order == "reversed":
        recs = (PIN_OTHERS[:3] + [PIN_TARGET] + PIN_OTHERS[3:])[::-1]
    else:
        recs = [PIN_TARGET] + PIN_OTHERS
        random.Random(int(order[-1])).shuffle(recs)
    assert pin_cap_point(recs) is PIN_TARGET
    caps = pin_caps_pf(recs, vdd)
    assert set(caps) == {"CLK", "D"}
    want = expected_caps(PIN_TARGET, vdd)
    assert caps["CLK"] == pytest.approx(want["CLK"], rel=1e-12)
    assert caps["D"] == pytest.approx(want["D"], rel=1e-12)
    # the formula spelled out: |CLK_active| / vdd, mean of |D_rise| and |D_fall| / vdd, fC/V -> pF
    assert caps["CLK"] == pytest.approx(3.6 / vdd * 1e-3, rel=1e-12)
    assert caps["D"] == pytest.approx(2.25 / vdd * 1e-3, rel=1e-12)


@pytest.mark.parametrize("recs", [[], [grid_rec(0.01, 0.0005, -3.6, 2.7, -1.8, error="no convergence")]],
                         ids=["no_records", "only_failed"])
def test_pin_caps_without_a_usable_record_raise(recs):
    with pytest.raises(OmenError, match="no timing point to take pin capacitance from"):
        pin_caps_pf(recs, 1.8)


# =========================================================================== worst strikes

GROUPS = list(itertools.product(CELLS, CORNERS, VIEWS))
FOUR = (("a", 0, "opaque"), ("b", 1, "opaque"), ("c", 0, "transparent"), ("d", 1, "transparent"))


def worst_case():
    """Per group, four upset strikes of unequal Qcrit (the least at a position that depends on
    the group), a no-upset strike and an error strike; each group's values are its own."""
    rs, want = [], {}
    for g, (cell, corner, view) in enumerate(GROUPS):
        qs = [10.0 + g, 4.0 + g, 7.0 + g, 12.0 + g]
        k = g % 4
        qs[1], qs[k] = qs[k], qs[1]                       # move the least to position k
        for (n, s, p), q in zip(FOUR, qs):
            rs.append(strike(q, n, s, p, cell=cell, corner=corner, view=view))
        rs.append(strike(0.0, "e", 0, "opaque", status="no_upset_to_limit", cell=cell, corner=corner, view=view))
        err = strike(0.0, "f", 1, "opaque", status="error", cell=cell, corner=corner, view=view)
        err.message = "no convergence"
        rs.append(err)
        n, s, p = FOUR[k]
        want[(cell, corner, view)] = {"cell": cell, "corner": corner, "view": view, "node": n,
                                      "state": s, "phase": p, "qcrit_fc": 4.0 + g}
    return rs, want


def ordered(rs, order):
    if order == "reversed":
        return rs[::-1]
    if order == "shuffled":
        rs = list(rs)
        random.Random(9).shuffle(rs)
    return rs


@pytest.mark.parametrize("order", ["as_is", "reversed", "shuffled"])
def test_worst_strikes_least_per_group_in_any_order(order):
    rs, want = worst_case()
    assert worst_strikes(ordered(rs, order)) == [want[k] for k in sorted(want)]


@pytest.mark.parametrize("order", ["as_is", "reversed", "shuffled"])
@pytest.mark.parametrize("change", ["new_least", "least_raised"])
@pytest.mark.parametrize("group", [0, 5, 7])
def test_worst_strikes_one_item_changes_one_group(group, change, order):
    """One strike of one group changes; only that group's entry moves, its neighbours of the
    same cell in the other view (or corner) and of the other cell in the same view stay."""
    rs, want = worst_case()
    cell, corner, view = GROUPS[group]
    mine = [r for r in rs if (r.spec.cell, r.spec.corner, r.spec.view) == (cell, corner, view)
            and r.status == "upset"]
    least = min(mine, key=lambda r: r.qcrit_fc)
    if change == "new_least":
        r = next(x for x in mine if x.qcrit_fc == 12.0 + group)     # the greatest of the group
        r.qcrit_fc = least.qcrit_fc - 0.01
        r.bracket_fc = (r.qcrit_fc * 0.998, r.qcrit_fc)
        new = r
    else:
        least.qcrit_fc = 20.0 + group
        least.bracket_fc = (least.qcrit_fc * 0.998, least.qcrit_fc)
        new = next(x for x in mine if x.qcrit_fc == 7.0 + group)    # now the least
    want[(cell, corner, view)] = {"cell": cell, "corner": corner, "view": view,
                                  "node": new.spec.node, "state": new.spec.state,
                                  "phase": new.spec.phase, "qcrit_fc": new.qcrit_fc}
    assert worst_strikes(ordered(rs, order)) == [want[k] for k in sorted(want)]
