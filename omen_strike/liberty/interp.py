"""Table lookup for table_lookup delay models: bilinear inside, linear outside.

For each axis the interval used is the one that holds the point; a point below
the first index uses the first interval and a point at or past the last index
uses the last interval, so outside the grid the same bilinear formula
extrapolates linearly along each axis. An axis of one point contributes its
only value. This is the scheme of OpenSTA's table models for delay_model
table_lookup; tests/test_liberty_check.py compares lookup() with the delays
OpenSTA reports (report_dcalc) for a written library, on and off the grid.
"""
from __future__ import annotations

from bisect import bisect_right
from typing import Optional, Sequence

from ..errors import LibertyError


def _interval(axis: Sequence[float], x: float) -> int:
    """Index i of the interval [axis[i], axis[i+1]] used for x (0 .. len-2)."""
    i = bisect_right(axis, x) - 1
    return min(max(i, 0), len(axis) - 2)


def _fraction(axis: Sequence[float], i: int, x: float) -> float:
    lo, hi = axis[i], axis[i + 1]
    return (x - lo) / (hi - lo)


def lookup(table, x1: Optional[float] = None, x2: Optional[float] = None) -> float:
    """Value of table at index_1 = x1 and index_2 = x2 (library units).

    table is a parse.Table (or anything with index_1, index_2, values, name).
    """
    i1 = tuple(table.index_1)
    i2 = tuple(table.index_2)
    v = table.values
    name = getattr(table, "name", "table")
    if not i1 and not i2:
        if len(v) != 1 or len(v[0]) != 1:
            raise LibertyError(f"{name}: a table without indices must hold one value")
        return float(v[0][0])
    if x1 is None:
        raise LibertyError(f"{name}: a table with index_1 needs x1")
    if not i2:
        row = v[0]
        if len(row) != len(i1):
            raise LibertyError(f"{name}: {len(row)} values for {len(i1)} index_1 points")
        if len(i1) == 1:
            return float(row[0])
        a = _interval(i1, x1)
        f = _fraction(i1, a, x1)
        return (1 - f) * row[a] + f * row[a + 1]
    if x2 is None:
        raise LibertyError(f"{name}: a two-dimensional table needs x2")
    if len(v) != len(i1) or any(len(r) != len(i2) for r in v):
        raise LibertyError(f"{name}: values are not {len(i1)}x{len(i2)}")
    if len(i1) == 1 and len(i2) == 1:
        return float(v[0][0])
    if len(i1) == 1:
        b = _interval(i2, x2)
        g = _fraction(i2, b, x2)
        return (1 - g) * v[0][b] + g * v[0][b + 1]
    if len(i2) == 1:
        a = _interval(i1, x1)
        f = _fraction(i1, a, x1)
        return (1 - f) * v[a][0] + f * v[a + 1][0]
    a = _interval(i1, x1)
    b = _interval(i2, x2)
    f = _fraction(i1, a, x1)
    g = _fraction(i2, b, x2)
    return ((1 - f) * (1 - g) * v[a][b] + f * (1 - g) * v[a + 1][b]
            + (1 - f) * g * v[a][b + 1] + f * g * v[a + 1][b + 1])


def lookup_by_variable(table, **point: float) -> float:
    """Lookup by template variable names, e.g.
    lookup_by_variable(t, input_net_transition=0.05, total_output_net_capacitance=0.01),
    so that a caller never has to know which index carries which quantity."""
    variables = tuple(table.variables)
    if set(point) != set(variables):
        raise LibertyError(f"{getattr(table, 'name', 'table')}: variables are {variables}, "
                           f"got {tuple(sorted(point))}")
    xs = [point[v] for v in variables]
    return lookup(table, *xs)
