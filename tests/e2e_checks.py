"""Checks shared by the end-to-end tests of the measured cells (tests/test_flops_e2e.py,
tests/test_latches_e2e.py): the arcs of a cell, what `measure` prints per arc, the
deck-sanity summary rows of the json report, and its misses against the list of unmet figures
in both directions. Which arcs miss is not typed here: the list of unmet figures (unmet.toml)
names each deck-sanity row that misses, with its measured error."""
from __future__ import annotations

import re

from omen_strike import config
from omen_strike.unmet import load_unmet

VIEWS = ("extracted", "plain")


def arcs_of(cell: str) -> list[tuple[str, tuple]]:
    """(arc, output edges) of a cell: the clock arc and each data arc (both edges), and each
    asynchronous arc (the edge its pin makes going active)."""
    c = config.cell(cell)
    return [(c.clock_arc, ("fall", "rise"))] + [(a.arc, ("fall", "rise")) for a in c.data_arcs] \
        + [(a.arc, (a.output_edge,)) for a in c.async_arcs]


def sanity_item(view: str, cell: str, arc: str) -> str:
    return f"deck sanity, {view} view, {cell} nominal, {arc}"


def listed_items() -> set:
    return {r["item"] for r in load_unmet()}


def assert_sanity_lines(out: str, cells) -> None:
    """`measure` printed, per cell, arc, view and edge, the median absolute delay error and the
    signed median."""
    for cell in cells:
        assert f"deck sanity of {cell} at nominal" in out, cell
        for arc, edges in arcs_of(cell):
            for view in VIEWS:
                for edge in edges:
                    assert re.search(rf"^  {view}\s+{re.escape(arc)} {edge}: median absolute delay "
                                     r"error [0-9.]+% \(signed median [-+][0-9.]+%", out, re.M), \
                        (cell, arc, view, edge)


def assert_summary_per_arc(report: dict, cells) -> None:
    """One summary row per cell, view, arc and edge, each over 9 delay and 9 transition points."""
    got = {(r["cell"], r["view"], r["arc"], r["edge"]) for r in report["deck_sanity_summary"]}
    want = {(cell, view, arc, edge) for cell in cells for arc, edges in arcs_of(cell)
            for view in VIEWS for edge in edges}
    assert got == want, sorted(got ^ want)
    for r in report["deck_sanity_summary"]:
        assert r["points"] >= 9 and r["model_set"] == "continuous", r
    pts = report["deck_sanity"]
    for cell, view, arc, edge in want:
        mine = [p for p in pts if (p["cell"], p["view"], p["arc"], p["edge"]) == (cell, view, arc, edge)]
        assert len([p for p in mine if p["quantity"] == "delay"]) == 9
        assert len([p for p in mine if p["quantity"] == "transition"]) == 9


def assert_misses_listed(report: dict, cells) -> None:
    """Every summary row that misses stands on the list of unmet figures, every listed
    deck-sanity row of these cells misses in the run, and the report's own unmet rows carry
    each miss with its measured error."""
    listed = listed_items()
    missed = {sanity_item(r["view"], r["cell"], r["arc"])
              for r in report["deck_sanity_summary"] if not r["met"]}
    ours = {sanity_item(v, c, a) for c in cells for a, _e in arcs_of(c) for v in VIEWS}
    assert missed <= listed, sorted(missed - listed)
    assert (listed & ours) <= missed, sorted((listed & ours) - missed)
    rows = {u["item"]: u["reason"] for u in report["unmet"]}
    for item in missed:
        assert re.search(r"median absolute delay error [0-9.]+%", rows[item]), rows[item]


def left_out_cells(cells) -> set:
    """Cells whose clock arc misses in the extracted view, by the list of unmet figures."""
    listed = listed_items()
    return {c for c in cells if sanity_item("extracted", c, config.cell(c).clock_arc) in listed}


def stored_point(ws, cell: str, arc: str, view: str, tr_ns: float, load_pf: float,
                 purpose: str = "sanity") -> dict:
    """The timing point that a session fixture's measure stored for (cell, arc, view, input
    transition, load) at nominal, option set default: {"values", "charges"}. Tests read it
    from the fixture's store instead of measuring it again; no such point, two of them, or a
    point stored with an error fail the test."""
    import json
    import math
    import sqlite3
    from pathlib import Path
    db = Path(ws) / "results.sqlite"
    assert db.is_file(), f"{db}: no results store"
    con = sqlite3.connect(f"file:{db}?mode=ro", uri=True)
    got = []
    for (rec,) in con.execute("SELECT record FROM timing"):
        r = json.loads(rec)
        q = r["request"]
        if (q["cell"], q["arc"], q["view"], q["purpose"], q["corner"], q["option_set"]) != \
                (cell, arc, view, purpose, "nominal", "default"):
            continue
        if math.isclose(q["input_transition_ns"], tr_ns, rel_tol=1e-9) and \
                math.isclose(q["load_pf"], load_pf, rel_tol=1e-9):
            got.append(r)
    con.close()
    assert len(got) == 1, f"{db}: {len(got)} stored points {cell} {arc} {view} {purpose} " \
                          f"tr {tr_ns} ns load {load_pf} pF"
    assert not got[0].get("error"), got[0]["error"]
    return {"values": got[0]["values"], "charges": got[0]["pin_charge_fc"]}
