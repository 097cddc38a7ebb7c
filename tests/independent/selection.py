"""Which rows of the product's report (`report --format json`) and which grid points of the
written Liberty the independent checks take up."""
from __future__ import annotations

from conftest import CELL

from .cells import GATE_BY_CELL, MORE_BY_CELL
from .common import CORNER, IndependentError
from .liberty_read import arc_tables


def strike_key(row: dict) -> tuple:
    return (row["node"], row["state"], row["phase"])


def least(rows: list[dict]) -> dict:
    """The row of least qcrit_fc (ties: first in (node, state, phase) order)."""
    if not rows:
        raise IndependentError("no rows to take the least Qcrit of")
    return min(rows, key=lambda r: (r["qcrit_fc"], strike_key(r)))


def greatest(rows: list[dict]) -> dict:
    """The row of greatest qcrit_fc (ties: first in (node, state, phase) order)."""
    if not rows:
        raise IndependentError("no rows to take the greatest Qcrit of")
    return min(rows, key=lambda r: (-r["qcrit_fc"], strike_key(r)))


def sanity_key(row: dict) -> tuple:
    return (row["model_set"], row["view"], row["input_transition_ns"], row["load_pf"])


# ---------------------------------------------------------------------------------------
# sky130_fd_sc_hd__dfxtp_1 (CELL)

def extracted_rows(report: dict) -> list[dict]:
    return [r for r in report["strikes"] if r["cell"] == CELL and r["corner"] == CORNER
            and r["view"] == "extracted" and r["option_set"] == "default" and r["sample"] is None]


def worst_row(report: dict) -> dict:
    """The strike row that the report's worst entry (cell, nominal, extracted) names."""
    w = [x for x in report["worst"] if x["cell"] == CELL and x["corner"] == CORNER
         and x["view"] == "extracted"]
    if len(w) != 1:
        raise IndependentError(f"report: {len(w)} worst rows for {CELL} {CORNER} extracted")
    hit = [r for r in extracted_rows(report) if r["status"] == "upset" and strike_key(r) == strike_key(w[0])]
    if len(hit) != 1:
        raise IndependentError(f"report: worst {strike_key(w[0])} is not one upset strike")
    return hit[0]


def checked_strikes(report: dict) -> list[dict]:
    """The worst row; per (latch, stored state) the upset rows of least and greatest Qcrit;
    and the upset row of least Qcrit struck in its latch's transparent phase."""
    rows = extracted_rows(report)
    up = [r for r in rows if r["status"] == "upset"]
    w = worst_row(report)
    chosen = {strike_key(w): w}
    for latch in ("master", "slave"):
        for state in (0, 1):
            grp = [r for r in up if r["latch"] == latch and r["state"] == state]
            if not grp:
                raise IndependentError(f"report: no upset strike of the {latch} latch in state {state}")
            for r in (least(grp), greatest(grp)):
                chosen[strike_key(r)] = r
    tr = [r for r in up if r["phase"] == "transparent"]
    if not tr:
        raise IndependentError("report: no upset strike in a transparent phase")
    chosen[strike_key(least(tr))] = least(tr)
    return list(chosen.values())


def no_upset_rows(report: dict) -> list[dict]:
    """Per latch, the first (by node, state, phase) row reported as no upset to the limit."""
    rows = extracted_rows(report)
    out = []
    for latch in ("master", "slave"):
        grp = sorted((r for r in rows if r["latch"] == latch and r["status"] == "no_upset_to_limit"),
                     key=strike_key)
        if grp:
            out.append(grp[0])
    return out


def written_points(lib, where: str, table=None) -> dict:
    """Grid points of the written cell_rise table checked: the corners of least transition
    and load and of greatest transition and load, and three interior points (index
    (1, n-2), (n//2, n//2), (n-2, 1)). {label: (tr ns, ld pF)}; the 'least' one also
    gives the pin capacitance point. `table`: another written Table to take them from."""
    t = table or arc_tables(lib, CELL, where)["cell_rise"]
    n, m = len(t.tr_ns), len(t.ld_pf)
    if n < 4 or m < 4:
        raise IndependentError(f"{where}: the written table is {n} x {m}; 4 x 4 at least needed")
    ij = {"least": (0, 0), "greatest": (n - 1, m - 1), "inner_a": (1, m - 2),
          "inner_b": (n // 2, m // 2), "inner_c": (n - 2, 1)}
    return {k: (t.tr_ns[i], t.ld_pf[j]) for k, (i, j) in ij.items()}


def _sanity_rows(report: dict) -> list[dict]:
    return [r for r in report["deck_sanity"] if r.get("cell") == CELL and r.get("corner") == CORNER]


def _summary_rows(report: dict) -> list[dict]:
    return [r for r in report["deck_sanity_summary"] if r.get("cell") == CELL
            and r.get("corner") == CORNER]


# ---------------------------------------------------------------------------------------
# The four more flip-flops (and, through `cells`, the latches and the clock gate)

def case_rows(report: dict, cell: str) -> list[dict]:
    return [r for r in report["strikes"] if r["cell"] == cell and r["corner"] == CORNER
            and r["view"] == "extracted" and r["option_set"] == "default" and r["sample"] is None]


def least_per_state(rows: list[dict], cell: str) -> dict:
    """{stored state: the upset row of least Qcrit in that state}."""
    out = {}
    for state in (0, 1):
        up = [r for r in rows if r["status"] == "upset" and r["state"] == state]
        if not up:
            raise IndependentError(f"report: no upset strike of {cell} in stored state {state}")
        out[state] = least(up)
    return out


def more_sanity_rows(report: dict, view: str | None = None, cells: dict | None = None) -> list[dict]:
    """The report's deck_sanity rows of the four cells (of `cells`, if given) at CORNER (of
    `view`, if given)."""
    return _cells_rows(report["deck_sanity"], view, cells)


def more_summary_rows(report: dict, view: str | None = None, cells: dict | None = None) -> list[dict]:
    """The same for the deck_sanity_summary rows."""
    return _cells_rows(report["deck_sanity_summary"], view, cells)


def _cells_rows(rows: list[dict], view: str | None, cells: dict | None) -> list[dict]:
    cells = MORE_BY_CELL if cells is None else cells
    return [r for r in rows if r.get("cell") in cells
            and r.get("corner") == CORNER and (view is None or r.get("view") == view)]


# ---------------------------------------------------------------------------------------
# The two latches and the clock gate

def gate_sanity_rows(report: dict, view: str | None = None) -> list[dict]:
    return more_sanity_rows(report, view, GATE_BY_CELL)


def gate_summary_rows(report: dict, view: str | None = None) -> list[dict]:
    return more_summary_rows(report, view, GATE_BY_CELL)


def quiet_rows(rows: list[dict]) -> list[dict]:
    """The rows reported as no upset up to the search limit, in (node, state, phase) order."""
    return sorted((r for r in rows if r["status"] == "no_upset_to_limit"), key=strike_key)
