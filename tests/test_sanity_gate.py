"""The deck-sanity gate (omen_strike/gate.py) and the deck-sanity points
(omen_strike/sanity.py) on synthetic points and tables.

Bench specification, section 9: the median delay error per cell, corner, arc
(and, here, edge) is at most 0.10 in the extracted view and 0.25 in the plain
view; section 8.2: the gated figure is the median of the absolute errors, the
signed median is reported beside it, and thresholds come from the Liberty's
header. tests/test_gate_limits.py holds the single-item cases just past the limit.
"""
from __future__ import annotations

import os
import random
from pathlib import Path

import pytest

from omen_strike import config
from omen_strike.errors import KitError, LibertyError
from omen_strike.liberty.parse import Table, read_library
from omen_strike.measure import Setting
from omen_strike import sanity
from omen_strike.sanity import sanity_gate, sanity_grid, sanity_points, table_at
from omen_strike.results import SanityPoint

CELL = "sky130_fd_sc_hd__dfxtp_1"
LIMITS = {"extracted": 0.10, "plain": 0.25}


def pts(errors, view="extracted", edge="rise", cell=CELL, corner="nominal", quantity="delay"):
    out = []
    for k, e in enumerate(errors):
        out.append(SanityPoint(cell=cell, corner=corner, view=view, arc="CLK->Q", edge=edge,
                               quantity=quantity, input_transition_ns=0.01 * (k + 1),
                               load_pf=0.001 * (k + 1), table_ns=0.3,
                               measured_ns=None if e is None else 0.3 * (1 + e), error=e,
                               message="" if e is not None else "transient stopped early"))
    return out


def one_row(points):
    rows = sanity_gate(points)
    assert len(rows) == 1
    return rows[0]


def test_limits_come_from_config():
    lim = config.limits()
    assert lim["deck_sanity_median_delay_error_extracted"] == LIMITS["extracted"]
    assert lim["deck_sanity_median_delay_error_plain"] == LIMITS["plain"]


@pytest.mark.parametrize("view", ["extracted", "plain"])
@pytest.mark.parametrize("sign", [1, -1])
def test_median_at_limit_each_side(view, sign):
    lim = LIMITS[view]
    inside = one_row(pts([sign * lim * (1 - 1e-6)] * 9, view))
    assert inside.ok and inside.limit == lim and inside.points == 9
    at = one_row(pts([sign * lim] * 9, view))
    assert at.ok                                   # "at most" the limit
    past = one_row(pts([sign * lim * (1 + 1e-6)] * 9, view))
    assert not past.ok and "median absolute delay error" in past.reason


def test_plain_limit_is_not_applied_to_extracted():
    assert not one_row(pts([0.2] * 9, "extracted")).ok
    assert one_row(pts([0.2] * 9, "plain")).ok


@pytest.mark.parametrize("order", ["as_is", "reversed", "shuffled"])
def test_median_not_mean_or_worst_in_any_order(order):
    # 4 points far out, 5 within: the median (5th of 9) is within
    errs = [0.05] * 5 + [0.9] * 4
    if order == "reversed":
        errs.reverse()
    elif order == "shuffled":
        random.Random(3).shuffle(errs)
    row = one_row(pts(errs))
    assert row.ok and row.median_abs_error == pytest.approx(0.05)
    # one more far out and the median moves past the limit
    errs2 = [0.05] * 4 + [0.9] * 5
    if order != "as_is":
        errs2.reverse()
    assert not one_row(pts(errs2)).ok


@pytest.mark.parametrize("order", ["as_is", "reversed"])
def test_half_plus_half_minus_thirty_percent_fails(order):
    """A table read 30 % too slow at one end and 30 % too fast at the other: the signed
    median is 0, the median of the absolute errors 0.3, and the gate (on the latter) fails."""
    errs = [-0.3, -0.3, -0.3, -0.3, 0.0, 0.3, 0.3, 0.3, 0.3]
    if order == "reversed":
        errs.reverse()
    row = one_row(pts(errs))
    assert row.signed_median_error == 0.0 and row.median_abs_error == pytest.approx(0.3)
    assert not row.ok
    assert "30.0% beyond 10%" in row.reason and "signed median +0.0%" in row.reason


def test_one_edge_fails_other_passes():
    rows = sanity_gate(pts([0.2] * 9, edge="rise") + pts([0.01] * 9, edge="fall"))
    by_edge = {r.edge: r for r in rows}
    assert set(by_edge) == {"rise", "fall"}
    assert not by_edge["rise"].ok and by_edge["fall"].ok


def test_one_failed_point_fails_its_row_only():
    bad = pts([0.0] * 8 + [None], edge="rise")
    rows = sanity_gate(bad + pts([0.0] * 9, edge="fall") + pts([0.0] * 9, view="plain"))
    assert len(rows) == 3
    failed = [r for r in rows if not r.ok]
    assert len(failed) == 1
    r = failed[0]
    assert (r.view, r.edge) == ("extracted", "rise")
    assert r.median_abs_error is None and r.signed_median_error is None
    assert "1 of 9 points failed" in r.reason and "transient stopped early" in r.reason


@pytest.mark.parametrize("where", [0, 4, 8])
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_a_non_finite_error_fails_its_row_wherever_it_stands(where, bad):
    """A NaN sorts anywhere: the row must fail whether it lands first, in the middle or last."""
    errs = [0.01] * 8
    errs.insert(where, bad)
    row = one_row(pts(errs))
    assert not row.ok and row.median_abs_error is None and "1 of 9 points failed" in row.reason


def test_fewer_than_nine_points_fails():
    row = one_row(pts([0.0] * 8))
    assert not row.ok and row.median_abs_error is None and "9 needed" in row.reason
    assert one_row(pts([0.0] * 9)).ok


def test_no_points_no_rows():
    assert sanity_gate([]) == []


def test_transitions_are_not_gated():
    rows = sanity_gate(pts([0.0] * 9) + pts([5.0] * 9, quantity="transition"))
    assert len(rows) == 1 and rows[0].ok


def test_rows_per_cell_and_corner():
    rows = sanity_gate(pts([0.0] * 9) + pts([0.5] * 9, corner="signoff_slow"))
    by_corner = {r.corner: r.ok for r in rows}
    assert by_corner == {"nominal": True, "signoff_slow": False}


def test_unknown_view_raises():
    with pytest.raises(ValueError, match="nokview"):
        sanity_gate(pts([0.0] * 9, view="nokview"))


def test_missing_limit_raises(monkeypatch):
    lim = dict(config.limits())
    del lim["deck_sanity_median_delay_error_extracted"]
    monkeypatch.setattr(config, "limits", lambda: lim)
    with pytest.raises(KeyError):
        sanity_gate(pts([0.0] * 9))


# -- grid picks and table lookup ---------------------------------------------------

TR = (0.01, 0.02, 0.05, 0.1, 0.3, 0.9, 1.5)
LD = (0.0005, 0.0013, 0.0034, 0.0089, 0.0233, 0.0608, 0.1586)


def table(tr_first: bool, tr=TR, ld=LD) -> Table:
    """A table whose every value differs: value = 1000 * i_tr + i_ld (+1)."""
    val = lambda i, j: 1000.0 * (i + 1) + (j + 1)   # noqa: E731 (i along tr, j along ld)
    if tr_first:
        rows = tuple(tuple(val(i, j) for j in range(len(ld))) for i in range(len(tr)))
        return Table("cell_rise", "t", ("input_net_transition", "total_output_net_capacitance"),
                     tr, ld, rows, 1)
    rows = tuple(tuple(val(i, j) for i in range(len(tr))) for j in range(len(ld)))
    return Table("cell_rise", "t", ("total_output_net_capacitance", "input_net_transition"),
                 ld, tr, rows, 1)


@pytest.mark.parametrize("tr_first", [True, False])
def test_sanity_grid_first_middle_last(tr_first):
    grid = sanity_grid(table(tr_first))
    want_tr, want_ld = (TR[0], TR[3], TR[6]), (LD[0], LD[3], LD[6])
    assert grid == [(a, b) for a in want_tr for b in want_ld]
    assert len(grid) == 9 and len(set(grid)) == 9


@pytest.mark.parametrize("tr_first", [True, False])
def test_sanity_grid_unequal_axis_lengths(tr_first):
    tr, ld = TR[:5], LD
    grid = sanity_grid(table(tr_first, tr, ld))
    assert grid == [(a, b) for a in (tr[0], tr[2], tr[4]) for b in (LD[0], LD[3], LD[6])]


@pytest.mark.parametrize("tr_first", [True, False])
def test_table_at_both_axis_orders(tr_first):
    t = table(tr_first)
    for i, a in enumerate(TR):
        for j, b in enumerate(LD):
            assert table_at(t, a, b) == 1000.0 * (i + 1) + (j + 1)
    # the four corners all differ
    corners = {table_at(t, a, b) for a in (TR[0], TR[-1]) for b in (LD[0], LD[-1])}
    assert len(corners) == 4


def test_table_at_off_grid_fails():
    t = table(True)
    assert table_at(t, TR[1] * (1 + 1e-12), LD[0]) == 2001.0        # rounding is not off grid
    with pytest.raises(LibertyError, match="0.011 is not on its input transition index"):
        table_at(t, 0.011, LD[0])
    with pytest.raises(LibertyError, match="load index"):
        table_at(t, TR[0], LD[0] * (1 + 1e-6))


def test_sanity_points_library_units():
    """A library in ps and fF: indices and values scaled by the header's units."""
    ps_tr = tuple(x * 1000 for x in TR)
    ff_ld = tuple(x * 1000 for x in LD)
    t = table(True, ps_tr, ff_ld)
    tabs = {n: t for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    rec = {"request": {"input_transition_ns": TR[2], "load_pf": LD[4], "key": "k"},
           "values": {"cell_rise": 3.005 * 1.05, "cell_fall": 3.005, "rise_transition": 3.005,
                      "fall_transition": 3.005}, "error": "", "run": "r"}
    out = sanity_points([rec], tabs, Setting(CELL, "nominal"), scales=(1e-3, 1e-3))
    rise = next(p for p in out if p.edge == "rise" and p.quantity == "delay")
    assert rise.table_ns == pytest.approx(3005.0 * 1e-3)        # value 3005 ps
    assert rise.error == pytest.approx(0.05)
    # the same record read with ns/pF scales misses the index and fails
    with pytest.raises(LibertyError):
        sanity_points([rec], tabs, Setting(CELL, "nominal"))


def test_table_without_transition_axis_fails():
    t = Table("cell_rise", "t", ("related_pin_transition", "total_output_net_capacitance"),
              TR, LD, table(True).values, 7)
    with pytest.raises(LibertyError, match="input_net_transition"):
        sanity_grid(t)


def test_sanity_points_error_and_failed_record():
    tabs = {n: table(True) for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    setting = Setting(CELL, "nominal", view="plain")
    ok = {"request": {"input_transition_ns": TR[0], "load_pf": LD[0], "key": "k1"},
          "values": {"cell_rise": 1001.0 * 1.1, "cell_fall": 1001.0 * 0.8,
                     "rise_transition": 1001.0, "fall_transition": 1001.0}, "error": "", "run": "r"}
    bad = {"request": {"input_transition_ns": TR[6], "load_pf": LD[6], "key": "k2"},
           "values": {}, "error": "no crossing", "run": "r"}
    out = sanity_points([ok, bad], tabs, setting)
    assert len(out) == 8
    got = {(p.input_transition_ns, p.edge, p.quantity): p for p in out}
    assert got[(TR[0], "rise", "delay")].error == pytest.approx(0.1)
    assert got[(TR[0], "fall", "delay")].error == pytest.approx(-0.2)
    assert got[(TR[0], "rise", "transition")].error == pytest.approx(0.0)
    for edge in ("rise", "fall"):
        p = got[(TR[6], edge, "delay")]
        assert p.error is None and p.measured_ns is None and "no crossing" in p.message
    # those points then fail the gate (8 points per row as well: two reasons)
    rows = sanity_gate(out)
    assert rows and not any(r.ok for r in rows)


# -- the kit's Liberty header ----------------------------------------------------

def kit_tt_liberty() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    p = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert p.is_file(), f"kit Liberty missing: {p}"
    return p


def head_lines(n: int) -> str:
    out = []
    with open(kit_tt_liberty(), encoding="utf-8") as fh:
        for k, line in enumerate(fh):
            if k >= n:
                break
            out.append(line)
    return "".join(out)


def header_end() -> int:
    """Line count of the header: the lines before the first cell group."""
    with open(kit_tt_liberty(), encoding="utf-8") as fh:
        for k, line in enumerate(fh):
            if line.lstrip().startswith("cell ("):
                return k
    raise AssertionError("no cell group in the kit's tt Liberty")


def fake_kit(tmp_path: Path, text: str) -> Path:
    lib_dir = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    lib_dir.mkdir(parents=True)
    (lib_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(text)
    return tmp_path


def test_full_header_reads(tmp_path):
    """Control for the truncation tests: the whole header, closed, reads."""
    p = tmp_path / "head.lib"
    p.write_text(head_lines(header_end()) + "}\n")
    lib = read_library(p)
    th = lib.header.thresholds()
    assert len(th) == 9 and all(isinstance(v, float) for v in th.values())


def test_truncated_header_unclosed_fails(tmp_path):
    p = tmp_path / "cut.lib"
    p.write_text(head_lines(40))
    with pytest.raises(LibertyError, match="cut.lib"):
        read_library(p)


def test_truncated_header_closed_lacks_thresholds(tmp_path):
    """Cut before the threshold attributes, then closed: a header attribute is missing."""
    text = head_lines(header_end())
    keep = []
    for line in text.splitlines(keepends=True):
        if "output_threshold_pct" in line:
            break
        keep.append(line)
    p = tmp_path / "cut.lib"
    p.write_text("".join(keep) + "}\n")
    with pytest.raises(LibertyError, match=r"cut\.lib.*output_threshold_pct"):
        read_library(p)


def test_kit_liberty_truncated_fails(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, head_lines(120))
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__tt_025C_1v80.lib"):
        sanity.kit_liberty(Setting(CELL, "nominal"))


def test_kit_liberty_missing_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="tt_025C_1v80"):
        sanity.kit_liberty(Setting(CELL, "nominal"))
