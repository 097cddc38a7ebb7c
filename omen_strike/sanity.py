"""Timing runs: deck sanity against the kit's table, the grid of the written
Liberty, and the off-grid points that check it (bench specification, 8.2, 9).

Every point is one sanity deck (decks/cell.sp) and one transient, run on the
worker pool; each result is stored as it arrives and taken from the store on
a rerun.
"""
from __future__ import annotations

import hashlib
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import config
from .decks.deck import sanity_deck
from .engine.pool import Job, run_jobs
from .liberty.parse import read_library
from .measure import Progress, Setting, view_netlist
from .kit.pdk import Kit
from .errors import LibertyError
from .gate import sanity_gate
from .results import SanityPoint
from .timing import TimingRequest, TimingResult, full_ramp_s, point_key

ARC = "CLK->Q"
DELAY = {"rise": "cell_rise", "fall": "cell_fall"}
TRANSITION = {"rise": "rise_transition", "fall": "fall_transition"}


def kit_arc(lib, cell: str, clock_pin: str, active: str):
    """The shipped timing group of the clock-to-Q arc (pin Q, related_pin = clock)."""
    c = lib.cell(cell)
    want = "rising_edge" if active == "rising" else "falling_edge"
    for t in c.pins["Q"].timings:
        if t.related_pin == clock_pin and t.timing_type == want:
            return t
    raise LibertyError(f"{cell}: no {want} timing of pin Q related to {clock_pin}")


def sanity_grid(table) -> list[tuple[float, float]]:
    """3 x 3 points of a table: first, middle and last index of each axis."""
    a1 = table.axis_of("input_net_transition")
    tr_index = table.index_1 if a1 == 1 else table.index_2
    ld_index = table.index_2 if a1 == 1 else table.index_1

    def pick(ix):
        return [ix[0], ix[len(ix) // 2], ix[-1]]
    return [(tr, ld) for tr in pick(tr_index) for ld in pick(ld_index)]


def table_at(table, tr: float, ld: float) -> float:
    """The table's own value at a grid point (no interpolation), in library units."""
    a1 = table.axis_of("input_net_transition")
    tr_ix = table.index_1 if a1 == 1 else table.index_2
    ld_ix = table.index_2 if a1 == 1 else table.index_1

    def pos(ix, x, what):
        for i, v in enumerate(ix):
            if math.isclose(v, x, rel_tol=1e-9, abs_tol=0.0):
                return i
        raise LibertyError(f"table {table.name} (line {table.line}): {x} is not on its {what} index")
    i_tr, i_ld = pos(tr_ix, tr, "input transition"), pos(ld_ix, ld, "load")
    return table.values[i_tr][i_ld] if a1 == 1 else table.values[i_ld][i_tr]


def unit_scales(header) -> tuple[float, float]:
    """(library time unit in ns, library capacitance unit in pF), from the Liberty header."""
    return header.time_unit_s / 1e-9, header.cap_unit_f / 1e-12


@dataclass
class TimingRun:
    run_id: str
    results: list = field(default_factory=list)     # TimingResult (as dicts)
    computed: int = 0
    cached: int = 0


def run_timing(store, run_id: str, setting: Setting, points: list[tuple[float, float]],
               thresholds: dict, purpose: str, workspace: Path, jobs: int,
               use_cache: bool = True, log=print) -> list[dict]:
    """Measure CLK->Q at each (input transition ns, load pF) point; store each result."""
    kit = Kit.from_env("sky130A")
    workspace = Path(workspace).resolve()     # the workers chdir into their run folders
    cellspec = config.cell(setting.cell)
    corner = config.corner(setting.corner)
    opts = config.option_set(setting.option_set)
    netlist = view_netlist(kit, setting, workspace, log=lambda *a: None)
    todo, done = [], []
    for tr, ld in points:
        req = TimingRequest(setting.cell, setting.corner, setting.view, setting.option_set,
                            tr, ld, dict(thresholds), purpose=purpose)
        ramp = full_ramp_s(tr, thresholds, "rise" if cellspec.active == "rising" else "fall")
        tag = hashlib.sha256(f"{setting}|{tr}|{ld}|{ramp}".encode()).hexdigest()[:12]
        deck_dir = workspace / "decks" / f"timing-{setting.cell}-{setting.corner}-{setting.view}-{tag}"
        deck = sanity_deck(kit.name, cellspec, corner, opts, setting.view, kit.model_lib,
                           netlist, ramp, ld, deck_dir)
        req.key = point_key(deck.key, req)
        hit = store.get_timing(req.key) if use_cache else None
        if hit is not None:
            store.link_timing(run_id, req.key)
            done.append(hit)
        else:
            todo.append(Job("sanity", deck, [req], run_id, str(workspace / "runs" / run_id)))
    progress = Progress(len(todo))

    def on_result(kind, req, res: TimingResult):
        rec = {"request": asdict(req), "values": res.values, "pin_charge_fc": res.pin_charge_fc,
               "error": res.error, "run": run_id}
        store.put_timing(run_id, req.key, rec)
        done.append(rec)
        v = res.values
        progress.step(f"{purpose} {setting.view} tr {req.input_transition_ns:g} ns load "
                      f"{req.load_pf:g} pF: " + (f"rise {v['cell_rise']:.4f} fall {v['cell_fall']:.4f} ns"
                                                if v else res.error))

    def on_fail(kind, req, message):
        res = TimingResult(request=req, error=message.strip() or "unknown failure")
        on_result(kind, req, res)

    if todo:
        log(f"{purpose}, {setting.view} view: {len(todo)} timing points to run, "
            f"{len(done)} taken from the cache")
    run_jobs(todo, jobs, on_result, on_fail)
    order = {(tr, ld): i for i, (tr, ld) in enumerate(points)}
    done.sort(key=lambda r: order.get((r["request"]["input_transition_ns"], r["request"]["load_pf"]), 0))
    return done


_KIT_LIBS: dict = {}


def kit_liberty(setting: Setting):
    """(path, parsed Library) of the kit's Liberty of the setting's corner. A parse (about
    3 s for a corner of sky130_fd_sc_hd) is kept for the process and used again while the
    file's path, size and modification time are those it was read with."""
    kit = Kit.from_env("sky130A")
    corner = config.corner(setting.corner)
    path = kit.liberty(corner.liberty_corner)
    st = Path(path).stat()
    key = (str(Path(path).resolve()), st.st_size, st.st_mtime_ns)
    if key not in _KIT_LIBS:
        _KIT_LIBS[key] = read_library(path)
    return path, _KIT_LIBS[key]


def sanity_points(records: list[dict], arc_tables: dict, setting: Setting,
                  scales: tuple[float, float] = (1.0, 1.0)) -> list[SanityPoint]:
    """SanityPoints (delay and transition, rise and fall) from timing records.
    scales: (library time unit in ns, library capacitance unit in pF)."""
    st, sc = scales
    out = []
    for rec in records:
        req = rec["request"]
        tr, ld = req["input_transition_ns"], req["load_pf"]
        for edge in ("rise", "fall"):
            for quantity, names in (("delay", DELAY), ("transition", TRANSITION)):
                name = names[edge]
                table = table_at(arc_tables[name], tr / st, ld / sc) * st
                meas = rec["values"].get(name) if not rec.get("error") else None
                err = None if meas is None else (meas - table) / table
                out.append(SanityPoint(
                    cell=setting.cell, corner=setting.corner, view=setting.view, arc=ARC, edge=edge,
                    quantity=quantity, input_transition_ns=tr, load_pf=ld, table_ns=table,
                    measured_ns=meas, error=err, run=rec.get("run", ""),
                    cache_key=f"{req['key']}:{name}", message=rec.get("error") or "",
                    option_set=setting.option_set))
    return out


def grid_points() -> list[tuple[float, float]]:
    """(input transition ns, load pF) of the written Liberty's grid (config/liberty.toml)."""
    wl = config.written_liberty()
    return [(a, b) for a in wl["input_transition_ns"] for b in wl["load_pf"]]


def timing_for_cell(store, run_id: str, cell: str, corner: str, option_set: str,
                    workspace: Path, jobs: int, log=print):
    """Deck sanity in both views at 9 points of the kit's table, then the written
    Liberty's grid and off-grid points (extracted view). Returns (kit Liberty path,
    gate rows)."""
    lib_path, lib = kit_liberty(Setting(cell, corner))
    cellspec = config.cell(cell)
    arc = kit_arc(lib, cell, cellspec.clock_pin, cellspec.active)
    th = lib.header.thresholds()
    st, sc = unit_scales(lib.header)
    pts = [(tr * st, ld * sc) for tr, ld in sanity_grid(arc.tables["cell_rise"])]
    gate_rows = []
    for view in ("extracted", "plain"):
        s = Setting(cell, corner, option_set, view)
        recs = run_timing(store, run_id, s, pts, th, "sanity", workspace, jobs, log=log)
        sp = sanity_points(recs, arc.tables, s, (st, sc))
        for p in sp:
            if store.get_sanity(p.cache_key) is not None:
                store.link(run_id, "sanity", p.cache_key)   # from the cache: keeps its run
            else:
                store.put_sanity(run_id, p)
        gate_rows += sanity_gate(sp)
    s = Setting(cell, corner, option_set, "extracted")
    run_timing(store, run_id, s, grid_points(), th, "grid", workspace, jobs, log=log)
    run_timing(store, run_id, s, config.written_liberty()["offgrid"], th, "offgrid",
               workspace, jobs, log=log)
    return lib_path, gate_rows
