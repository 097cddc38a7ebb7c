"""Table lookup: bilinear inside the grid, linear extrapolation outside.

Expected values are worked out as two successive linear steps (first along
index_1 at the two bracketing index_2 points, then along index_2), which is a
different computation from the one interp.lookup makes.
"""
import json
from pathlib import Path

import pytest

from omen_strike.errors import LibertyError
from omen_strike.liberty.interp import lookup, lookup_by_variable
from omen_strike.liberty.parse import Table

CASE = json.loads((Path(__file__).parent / "cases" / "written_cell.json").read_text())["cell"]
VARS = ("input_net_transition", "total_output_net_capacitance")


def _table(values=None, i1=None, i2=None, variables=VARS):
    values = values if values is not None else CASE["tables"]["cell_rise"]
    return Table("cell_rise", "t", variables, tuple(i1 or CASE["index_1_ns"]),
                 tuple(i2 if i2 is not None else CASE["index_2_pf"]),
                 tuple(tuple(r) for r in values), 1)


T = _table()
# index_1 = (0.01, 0.1, 0.5) ns; index_2 = (0.001, 0.01, 0.05) pF
# values:   0.30 0.36 0.60 / 0.32 0.39 0.64 / 0.37 0.45 0.71 (corners 0.30, 0.60, 0.37, 0.71)


def test_corners_all_differ():
    v = T.values
    corners = {v[0][0], v[0][-1], v[-1][0], v[-1][-1]}
    assert len(corners) == 4


def test_on_grid_every_point():
    for a, x1 in enumerate(T.index_1):
        for b, x2 in enumerate(T.index_2):
            assert lookup(T, x1, x2) == pytest.approx(T.values[a][b], abs=1e-15)


def test_swapped_axis_is_caught():
    # (x1 = 0.5 ns, x2 = 0.001 pF) is the corner 0.37; with the axes swapped the
    # same cell of the grid is the corner 0.60
    assert lookup(T, 0.5, 0.001) == pytest.approx(0.37)
    assert T.values[0][2] == 0.60
    assert lookup(T, 0.001, 0.5) != pytest.approx(0.37)


def test_last_interval_of_both_axes():
    # x1 = 0.2 in [0.1, 0.5]: f = 0.25; x2 = 0.02 in [0.01, 0.05]: g = 0.25
    # along x1: at x2=0.01: 0.39 + 0.25*(0.45-0.39) = 0.405; at x2=0.05: 0.64 + 0.25*0.07 = 0.6575
    # along x2: 0.405 + 0.25*(0.6575-0.405) = 0.468125
    assert lookup(T, 0.2, 0.02) == pytest.approx(0.468125, rel=1e-12)


def test_first_interval_of_both_axes():
    # x1 = 0.055: f = 0.5 in [0.01, 0.1]; x2 = 0.0055: g = 0.5 in [0.001, 0.01]
    # at x2=0.001: 0.31; at x2=0.01: 0.375; at g=0.5: 0.3425
    assert lookup(T, 0.055, 0.0055) == pytest.approx(0.3425, rel=1e-12)


def test_last_interval_one_axis_first_other():
    # x1 = 0.3: f = 0.5 in [0.1, 0.5]; x2 = 0.0055: g = 0.5 in [0.001, 0.01]
    # at x2=0.001: (0.32+0.37)/2 = 0.345; at x2=0.01: (0.39+0.45)/2 = 0.42; at g=0.5: 0.3825
    assert lookup(T, 0.3, 0.0055) == pytest.approx(0.3825, rel=1e-12)


def test_above_x1_below_x2():
    # x1 = 0.8: f = (0.8-0.1)/0.4 = 1.75 on [0.1, 0.5]; x2 = 0.0005: g = -1/18 on [0.001, 0.01]
    # at x2=0.001: 0.32 + 1.75*0.05 = 0.4075; at x2=0.01: 0.39 + 1.75*0.06 = 0.495
    # at g: 0.4075 - (1/18)*0.0875 = 0.40263888...
    assert lookup(T, 0.8, 0.0005) == pytest.approx(0.4075 - 0.0875 / 18, rel=1e-12)


def test_below_both_axes():
    # f = g = -1/9 on the first intervals
    # at x2=0.001: 0.30 - 0.02/9; at x2=0.01: 0.36 - 0.03/9; then along x2
    r0 = 0.30 - 0.02 / 9
    r1 = 0.36 - 0.03 / 9
    assert lookup(T, 0.0, 0.0) == pytest.approx(r0 - (r1 - r0) / 9, rel=1e-12)


def test_above_both_axes():
    # x1 = 0.9: f = 2; x2 = 0.09: g = 2 on the last intervals
    # at x2=0.01: 0.39 + 2*0.06 = 0.51; at x2=0.05: 0.64 + 2*0.07 = 0.78; at g=2: 0.51 + 2*0.27 = 1.05
    assert lookup(T, 0.9, 0.09) == pytest.approx(1.05, rel=1e-12)


def test_off_grid_in_one_axis_only():
    # x1 = 0.1 on grid; x2 = 0.09: g = 2 on [0.01, 0.05]: 0.39 + 2*(0.64-0.39) = 0.89
    assert lookup(T, 0.1, 0.09) == pytest.approx(0.89, rel=1e-12)


def test_lookup_by_variable_follows_the_template():
    # the same numbers with the load on index_1 (transposed table)
    tr = _table(values=[list(r) for r in zip(*CASE["tables"]["cell_rise"])],
                i1=CASE["index_2_pf"], i2=CASE["index_1_ns"], variables=VARS[::-1])
    for x1, x2 in ((0.2, 0.02), (0.8, 0.0005), (0.0, 0.0)):
        want = lookup(T, x1, x2)
        assert lookup_by_variable(T, input_net_transition=x1, total_output_net_capacitance=x2) == want
        assert lookup_by_variable(tr, input_net_transition=x1, total_output_net_capacitance=x2) == \
            pytest.approx(want, rel=1e-12)
    with pytest.raises(LibertyError, match="variables are"):
        lookup_by_variable(T, input_net_transition=0.1)


def test_one_dimensional_and_single_point_axes():
    t1 = Table("x", "t", ("input_net_transition",), (0.1, 0.3), (), ((1.0, 2.0),), 1)
    assert lookup(t1, 0.2) == pytest.approx(1.5)
    assert lookup(t1, 0.5) == pytest.approx(3.0)
    assert lookup(t1, 0.0) == pytest.approx(0.5)
    col = _table(values=[[0.2], [0.4], [1.2]], i2=[0.01])
    assert lookup(col, 0.3, 99.0) == pytest.approx(0.8)
    row = _table(values=[[0.2, 0.4, 1.2]], i1=[0.01])
    assert lookup(row, 99.0, 0.03) == pytest.approx(0.8)


def test_malformed_tables_fail():
    with pytest.raises(LibertyError, match="needs x2"):
        lookup(T, 0.1)
    with pytest.raises(LibertyError, match="not 3x3"):
        lookup(_table(values=[[1, 2, 3], [4, 5, 6]]), 0.1, 0.01)
