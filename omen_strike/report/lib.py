"""Build the written Liberty from a run's stored timing and strikes.

Tables come from the run's "grid" timing points (the project's own ngspice
runs); nothing is copied from a shipped Liberty. A cell, view or arc whose deck
sanity misses its limit is left out and named in the returned list of
omissions (bench specification, section 9).
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import config
from ..errors import OmenError
from ..kit.pdk import Kit
from ..liberty.check import offgrid_verdict
from ..liberty.interp import lookup_by_variable
from ..liberty.parse import read_library
from ..liberty.write import WrittenArc, WrittenCell, WrittenLibrary

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def cell_area_um2(kit: Kit, cell: str) -> float:
    """Area from the kit's LEF (SIZE w BY h), the cell's footprint."""
    lef = kit.root / "libs.ref" / kit.library / "lef" / f"{kit.library}.lef"
    text = lef.read_text(errors="replace")
    m = re.search(rf"MACRO {re.escape(cell)}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise OmenError(f"{lef}: no SIZE for MACRO {cell}")
    return float(m.group(1)) * float(m.group(2))


def grid_tables(records: list[dict]) -> dict:
    """{table name: (index_1 ns, index_2 pF, values[i1][i2] ns)} from grid timing records."""
    trs = sorted({r["request"]["input_transition_ns"] for r in records})
    lds = sorted({r["request"]["load_pf"] for r in records})
    at = {(r["request"]["input_transition_ns"], r["request"]["load_pf"]): r for r in records}
    missing = [(a, b) for a in trs for b in lds if (a, b) not in at]
    if missing:
        raise OmenError(f"written Liberty: grid points without a result: {missing}")
    failed = [(a, b) for (a, b), r in at.items() if r.get("error")]
    if failed:
        raise OmenError(f"written Liberty: grid points whose run failed: {failed}: "
                        f"{at[failed[0]]['error'][:200]}")
    return {name: (trs, lds, [[at[(a, b)]["values"][name] for b in lds] for a in trs])
            for name in TABLES}


def pin_caps_pf(records: list[dict], vdd: float) -> dict:
    """Input pin capacitance from the charge each source gave over its edge, at the
    grid point of least input transition and load (C = Q / vdd)."""
    ok = [r for r in records if not r.get("error")]
    if not ok:
        raise OmenError("written Liberty: no timing point to take pin capacitance from")
    r = min(ok, key=lambda r: (r["request"]["input_transition_ns"], r["request"]["load_pf"]))
    q = r["pin_charge_fc"]
    clk = abs(q["CLK_active"]) / vdd * 1e-3
    d = 0.5 * (abs(q["D_rise"]) + abs(q["D_fall"])) / vdd * 1e-3
    return {"CLK": clk, "D": d}


def build_library(cell: str, corner_name: str, grid_records: list[dict], strikes: list,
                  thresholds: dict, kit: Kit) -> WrittenLibrary:
    corner = config.corner(corner_name)
    cellspec = config.cell(cell)
    tables = grid_tables(grid_records)
    pins = pin_caps_pf(grid_records, corner.vdd_v)
    qcrit = {}
    for r in strikes:
        s = r.spec
        if s.cell != cell or r.status == "error":
            continue
        k = f"{s.latch}:{s.node.replace('#', '')}:{s.state}:{s.phase}"
        qcrit[k] = r.qcrit_fc if r.status == "upset" else None
    arc = WrittenArc(related_pin=cellspec.clock_pin, pin="Q",
                     timing_type="rising_edge" if cellspec.active == "rising" else "falling_edge",
                     timing_sense="non_unate", tables=tables)
    wc = WrittenCell(name=cell, area=cell_area_um2(kit, cell), pins=pins,
                     clock_pin=cellspec.clock_pin, data_pin="D", output_pin="Q", arcs=(arc,),
                     ff=(cellspec.clock_pin if cellspec.active == "rising" else f"!{cellspec.clock_pin}", "D"),
                     qcrit=qcrit, qcrit_corner=corner_name)
    p = config.pulse()
    return WrittenLibrary(name=f"omen_strike_{corner.liberty_corner}", corner=corner_name,
                          vdd_v=corner.vdd_v, temp_c=corner.temp_c, thresholds=thresholds,
                          cells=(wc,), tau_rise_ps=p.tau_rise_ps, tau_fall_ps=p.tau_fall_ps,
                          comment="written by omen-strike from its own ngspice runs")


def select_timing(timing: list[dict], cell: str, points, view: str = "extracted") -> list[dict]:
    """The run's timing records of a cell and view at the given (transition, load) points."""
    want = {(float(a), float(b)) for a, b in points}
    out = {}
    for t in timing:
        q = t["request"]
        pt = (q["input_transition_ns"], q["load_pf"])
        if q["cell"] == cell and q["view"] == view and pt in want:
            out[pt] = t
    return [out[p] for p in sorted(out)]


def offgrid_check(timing: list[dict], lib_text_path: Path, cell: str):
    """Tables of the written Liberty (read back) against direct runs off their grid."""
    lib = read_library(lib_text_path)
    timings = lib.cell(cell).pins["Q"].timings
    if len(timings) != 1:
        raise OmenError(f"{lib_text_path}: cell {cell} pin Q has {len(timings)} timing groups, "
                        "the off-grid check knows one (CLK->Q)")
    arc = timings[0]
    pts = []
    for rec in timing:
        req = rec["request"]
        if rec.get("error"):
            raise OmenError(f"off-grid point {req['input_transition_ns']} ns, {req['load_pf']} pF "
                            f"did not run: {rec['error'][:200]}")
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            pred = lookup_by_variable(arc.tables[name],
                                      input_net_transition=req["input_transition_ns"],
                                      total_output_net_capacitance=req["load_pf"])
            pts.append((f"{name} at {req['input_transition_ns']} ns, {req['load_pf']} pF",
                        pred, rec["values"][name]))
    if len(pts) < 12:
        raise OmenError(f"off-grid check: {len(pts) // 4} points measured, at least 3 needed")
    lim = config.limits()
    return offgrid_verdict(pts, lim["written_model_worst_error_rel"],
                           lim["written_model_worst_error_abs_ps"])
