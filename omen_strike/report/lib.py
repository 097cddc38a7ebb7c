"""Build the written Liberty from a run's stored timing and strikes.

Tables come from the run's "grid" timing points (the project's own ngspice
runs); nothing is copied from a shipped Liberty. A cell, view or arc whose deck
sanity misses its limit is left out and named in the returned list of
omissions (bench specification, section 9).
"""
from __future__ import annotations

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import config
from ..errors import OmenError
from ..kit.pdk import Kit
from ..gate import sanity_gate
from ..liberty.check import Verdict, offgrid_verdict
from ..liberty.interp import lookup_by_variable
from ..liberty.parse import read_library
from ..liberty.write import WrittenArc, WrittenCell, WrittenLibrary, write_library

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
    q = pin_cap_point(records)["pin_charge_fc"]
    clk = abs(q["CLK_active"]) / vdd * 1e-3
    d = 0.5 * (abs(q["D_rise"]) + abs(q["D_fall"])) / vdd * 1e-3
    return {"CLK": clk, "D": d}


def pin_cap_point(records: list[dict]) -> dict:
    """The grid record of least input transition, and of least load among those."""
    ok = [r for r in records if not r.get("error")]
    if not ok:
        raise OmenError("written Liberty: no timing point to take pin capacitance from")
    return min(ok, key=lambda r: (r["request"]["input_transition_ns"], r["request"]["load_pf"]))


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
            if name not in rec.get("values", {}):
                raise OmenError(f"off-grid point {req['input_transition_ns']} ns, {req['load_pf']} pF "
                                f"has no measured {name}")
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


# ---------------------------------------------------------------- which cells are written

@dataclass
class CellModel:
    """The written Liberty of one cell of a run, or why it is left out (section 9)."""
    cell: str
    corner: str
    written: bool
    left_out: str = ""             # the reason, with the measured error; "" when written
    offgrid: Verdict | None = None
    path: Path | None = None       # the written file, while it is kept


def offgrid_miss_text(v: Verdict) -> str:
    w = v.worst
    bad = [p for p in v.points if not p.ok]
    return (f"{len(bad)} of {len(v.points)} off-grid values miss; worst {w.label}: table "
            f"{w.predicted_ns:.5g} ns, direct run {w.direct_ns:.5g} ns, error "
            f"{w.error_ns * 1e3:.3f} ps, limit {w.limit_ns * 1e3:.3f} ps (max({v.rel:g} x "
            f"direct, {v.abs_ps:g} ps))")


def cell_models(run_corner: str, strikes: list, sanity: list, timing: list[dict],
                out: Path) -> list[CellModel]:
    """For each cell struck in the run: write its Liberty to `out` (a .lib file, or a folder
    for <library name>.lib) and check it against the direct runs off its grid. A cell whose
    extracted-view deck sanity misses, or whose written tables miss off the grid, is left
    out (its file removed) with the measured error (bench specification, section 9)."""
    from ..measure import Setting
    from ..sanity import grid_points, kit_liberty
    gates = sanity_gate(sanity)
    models = []
    for cell in sorted({r.spec.cell for r in strikes}):
        have = [g for g in gates if g.cell == cell and g.view == "extracted"]
        miss = [g for g in have if not g.ok]
        if not have:
            models.append(CellModel(cell, run_corner, False,
                                    "no deck sanity in the extracted view in this run"))
            continue
        if miss:
            models.append(CellModel(cell, run_corner, False, "deck sanity misses in the extracted "
                                    "view: " + "; ".join(f"{g.edge}: {g.reason}" for g in miss)))
            continue
        grid = select_timing(timing, cell, grid_points())
        _lib_path, kit_lib = kit_liberty(Setting(cell, run_corner))
        lib = build_library(cell, run_corner, grid, [r for r in strikes if r.spec.cell == cell],
                            kit_lib.header.thresholds(), Kit.from_env("sky130A"))
        path = out if out.suffix == ".lib" else out / f"{lib.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        write_library(lib, path)
        verdict = offgrid_check(select_timing(timing, cell, config.written_liberty()["offgrid"]),
                                path, cell)
        if not verdict.ok:
            path.unlink()
            models.append(CellModel(cell, run_corner, False, "written tables miss direct runs off "
                                    "the grid: " + offgrid_miss_text(verdict), verdict))
            continue
        models.append(CellModel(cell, run_corner, True, "", verdict, path))
    return models


def checked_models(run_corner: str, strikes: list, sanity: list, timing: list[dict]) -> list[CellModel]:
    """cell_models written into a temporary folder and removed: the verdicts only."""
    with tempfile.TemporaryDirectory(prefix="omen_lib_") as tmp:
        models = cell_models(run_corner, strikes, sanity, timing, Path(tmp))
    for m in models:
        m.path = None
    return models
