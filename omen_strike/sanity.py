"""Timing runs: deck sanity against the kit's table, the grid of the written
Liberty, and the off-grid points that check it (bench specification, 8.2, 9), for
each arc of a cell: the clock arc (CLK->Q, GATE->Q of a latch, CLK->GCLK of the clock
gate), a latch's data arc (D->Q) and the asynchronous arcs.

Every point is one timing deck (decks/cell.sp) and one transient. The points of one
family (same cell, corner, view, option set and arc) run in few ngspice sessions: a
family is split into at most `jobs` chunks, each loads its first point's deck once and
brings in each point's own deck by alters (engine/session.py). Each result is stored
as it arrives, under its own point's key, and taken from the store on a rerun.
"""
from __future__ import annotations

import hashlib
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import config
from .decks.deck import arc_edges, sanity_deck
from .decks.models import library_for, relative_library
from .kit.netlist import read_subckt
from .engine.pool import Job, run_jobs
from .liberty.parse import read_library
from .measure import Progress, Setting, view_netlist
from .kit.pdk import Kit
from .errors import LibertyError, OmenError
from .gate import sanity_gate
from .results import SanityPoint
from .timing import TimingRequest, TimingResult, full_ramp_s, point_key

DELAY = {"rise": "cell_rise", "fall": "cell_fall"}
TRANSITION = {"rise": "rise_transition", "fall": "fall_transition"}


def kit_timing(lib, cell: str, pin: str, related_pin: str, timing_type: str, arc: str = ""):
    """The shipped timing group of pin `pin` with this related pin and timing_type."""
    what = f"{cell}: arc {arc or f'{related_pin}->{pin}'}"
    c = lib.cell(cell)
    if pin not in c.pins:
        raise LibertyError(f"{what}: the cell has no pin {pin}")
    for t in c.pins[pin].timings:
        if t.related_pin == related_pin and t.timing_type == timing_type:
            return t
    raise LibertyError(f"{what}: no {timing_type} timing of pin {pin} related to {related_pin}")


def kit_arc(lib, cell: str, clock_pin: str, active: str):
    """The shipped timing group of the clock-to-Q arc of a flip-flop or latch (pin Q,
    related_pin = clock, the active or opening edge)."""
    want = {"rising": "rising_edge", "high": "rising_edge", "falling": "falling_edge",
            "low": "falling_edge"}.get(active)
    if want is None:
        raise LibertyError(f"{cell}: no clock-to-Q timing type for a clock active '{active}'")
    return kit_timing(lib, cell, "Q", clock_pin, want, f"{clock_pin}->Q")


def kit_async_arc(lib, cell: str, pin: str, timing_type: str):
    """The shipped timing group of an asynchronous arc to Q (related_pin = pin, timing_type
    clear or preset)."""
    return kit_timing(lib, cell, "Q", pin, timing_type, f"{pin}->Q")


@dataclass(frozen=True)
class ArcPlan:
    """An arc whose timing is measured: its name, the kit's timing group, the output edges
    measured (the tables of those edges give its points) and, for each of them in the same
    order, the edge of the input it is timed from."""
    name: str
    group: object
    edges: tuple
    input_edges: tuple

    @property
    def input_edge(self) -> str:
        """The input edge of the arc's first measured output edge."""
        return self.input_edges[0]


SENSE = {"rise": "positive_unate", "fall": "negative_unate"}   # of a combinational arc, by
                                                             # the input edge of the output rise


def cell_arcs(lib, cellspec) -> list[ArcPlan]:
    """The arcs of the cell whose timing is measured, with the kit's timing group of each
    (pin cellspec.output; decks.deck.arc_edges gives the edges):

    - the clock arc: a flip-flop's CLK->Q (CLK_N->Q), a latch's GATE->Q (the kit's group of
      the opening edge, rising_edge for a latch open while GATE is high), both output edges
      from the clock's active edge; the clock gate's CLK->GCLK (combinational), the output
      rise from the CLK rise and the fall from the CLK fall;
    - each data arc of a latch (D->Q, combinational through the open latch), each output
      edge from the D edge of the arc's timing_sense;
    - each asynchronous arc (the one output edge it makes when its pin falls).

    A combinational arc's kit group must have the timing_sense its deck measures (the
    configuration's for a data arc, positive_unate for CLK->GCLK), and every group the
    delay and transition tables of each measured edge.

    The kit's SET_B->Q preset group of dfbbn_1 also holds cell_fall and fall_transition:
    Q falls when SET_B is released while RESET_B is held active. Measuring it would need
    RESET_B active, against the test conditions of bench specification, section 5.2
    (asynchronous set and reset inactive), so only the edge the pin makes going active
    (Q rises) is measured; likewise for every asynchronous arc."""
    cell, out = cellspec.name, cellspec.output
    found = [(cellspec.clock_arc, kit_timing(lib, cell, out, cellspec.clock_pin,
                                             cellspec.clock_timing_type, cellspec.clock_arc))]
    for a in cellspec.data_arcs:
        found.append((a.arc, kit_timing(lib, cell, out, a.pin, "combinational", a.arc)))
    for a in cellspec.async_arcs:
        found.append((a.arc, kit_timing(lib, cell, out, a.pin, a.timing_type, a.arc)))
    arcs = []
    for name, g in found:
        edges = arc_edges(cellspec, name)
        if g.timing_type == "combinational":
            want = SENSE[edges["rise"]]
            if g.timing_sense != want:
                raise LibertyError(f"{cell}: arc {name}: the kit's timing group (line {g.line}) is "
                                   f"{g.timing_sense or 'of no timing_sense'}, and the deck "
                                   f"measures a {want} arc")
        for e in edges:
            for table in (DELAY[e], TRANSITION[e]):
                if table not in g.tables:
                    raise LibertyError(f"{cell}: arc {name}: the {g.timing_type} timing of pin "
                                       f"{out} related to {g.related_pin} has no {table} table")
        arcs.append(ArcPlan(name, g, tuple(edges), tuple(edges.values())))
    return arcs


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


@dataclass(frozen=True)
class TimingPoint:
    """One timing point to measure: the setting (cell, corner, option set, view), the arc,
    the input transition (ns, a Liberty index value) and load (pF), and its purpose."""
    setting: Setting
    arc: str
    input_transition_ns: float
    load_pf: float
    purpose: str = "sanity"          # "sanity" | "grid" | "offgrid"


def family_of(point: TimingPoint) -> tuple:
    s = point.setting
    return (s.cell, s.corner, s.view, s.option_set, str(s.netlist or ""), point.arc)


# Cost of a timing point in ngspice time points: the transient's length over its largest
# step, and about four time points per breakpoint of its comb (ngspice cuts its step after
# each breakpoint). Loading a deck's models costs about as much as 50000 time points (8 to
# 10 s against 3 to 5 s for a transient of 20000 points, dfxtp_1 and sdfxtp_1, 2026-12-17).
POINTS_PER_BREAKPOINT = 4
LOAD_POINTS = 50_000


def point_cost(deck) -> float:
    return deck.tran[1] / deck.tran[2] + POINTS_PER_BREAKPOINT * deck.comb_points


def chunk_counts(family_costs: list[float], sizes: list[int], jobs: int) -> list[int]:
    """How many chunks (sessions) each family is split into: at most `jobs` and at most its
    points. A family is split when it alone would be more than a third of a worker's share
    of all the work (the pool hands the largest jobs out first, so that a job of that size
    at the end idles the other workers little); with few families, as for one cell, each is
    split into `jobs` chunks so that every worker has work."""
    jobs = max(1, jobs)
    total = sum(c + LOAD_POINTS for c in family_costs)
    share = total / jobs / 3
    out = []
    for c, n in zip(family_costs, sizes):
        k = max(1, -(-int(c + LOAD_POINTS) // int(max(share, 1))))
        if len(family_costs) < jobs:
            k = jobs
        out.append(max(1, min(jobs, n, k)))
    return out


def chunks(costs: list[float], jobs: int) -> list[list[int]]:
    """Split the indices of one family's points into at most `jobs` chunks (every worker gets
    work when the family has as many points), balanced by cost (the largest first, each to
    the chunk of least total so far). Each chunk keeps its points in their given order."""
    n = min(max(1, jobs), len(costs))
    out, total = [[] for _ in range(n)], [0.0] * n
    for i in sorted(range(len(costs)), key=lambda k: -costs[k]):
        k = min(range(n), key=lambda c: total[c])
        out[k].append(i)
        total[k] += costs[i]
    return [sorted(c) for c in out if c]


def run_timing(store, run_id: str, points: list[TimingPoint], thresholds: dict,
               workspace: Path, jobs: int, use_cache: bool = True, log=print) -> list[dict]:
    """Measure each point; store each result as it arrives. Returns one record per point, in
    the order of `points` (points with the same key, such as a grid point that is also a
    deck-sanity point, share one run and one record)."""
    kit = Kit.from_env("sky130A")
    workspace = Path(workspace).resolve()     # the workers chdir into their run folders
    netlists: dict = {}
    recs: dict[str, dict] = {}                # key -> record
    keys: list[str] = []
    todo: dict[tuple, dict] = {}              # family -> {key: (req, deck)}
    hits: dict[tuple, int] = {}
    for pt in points:
        s = pt.setting
        cellspec = config.cell(s.cell)
        corner = config.corner(s.corner)
        opts = config.option_set(s.option_set)
        nk = (s.cell, s.view, str(s.netlist or ""), corner.model_section)
        if nk not in netlists:
            path = view_netlist(kit, s, workspace, log=lambda *a: None)
            netlists[nk] = (path, library_for(kit.model_lib, corner.model_section, workspace,
                                              read_subckt(path, s.cell)))
        netlist, models = netlists[nk]
        tr, ld = pt.input_transition_ns, pt.load_pf
        req = TimingRequest(s.cell, s.corner, s.view, s.option_set, tr, ld, dict(thresholds),
                            purpose=pt.purpose, arc=pt.arc)
        # the full ramp of each input edge the arc is timed from, from that edge's thresholds
        ramps = {e: full_ramp_s(tr, thresholds, e)
                 for e in dict.fromkeys(arc_edges(cellspec, pt.arc).values())}
        ramp_tag = "|".join(str(r) for r in ramps.values())
        tag = hashlib.sha256(f"{s}|{pt.arc}|{tr}|{ld}|{ramp_tag}".encode()).hexdigest()[:12]
        deck_dir = workspace / "decks" / f"timing-{s.cell}-{s.corner}-{s.view}-{tag}"
        deck = sanity_deck(kit.name, cellspec, corner, opts, s.view,
                           relative_library(models, deck_dir), netlist, ramps, ld, deck_dir,
                           arc=pt.arc)
        req.key = point_key(deck.key, req)
        keys.append(req.key)
        fam = family_of(pt)
        if req.key in recs or any(req.key in f for f in todo.values()):
            continue
        hit = store.get_timing(req.key) if use_cache else None
        if hit is not None:
            store.link_timing(run_id, req.key)
            recs[req.key] = hit
            hits[fam] = hits.get(fam, 0) + 1
        else:
            todo.setdefault(fam, {})[req.key] = (req, deck)
    job_list = []
    runs_dir = str(workspace / "runs" / run_id)
    fams = list(todo)
    costs = {f: [point_cost(deck) for _req, deck in todo[f].values()] for f in fams}
    counts = chunk_counts([sum(costs[f]) for f in fams], [len(todo[f]) for f in fams], jobs)
    for fam, k in zip(fams, counts):
        its = list(todo[fam].values())
        parts = chunks(costs[fam], k)
        for idx in parts:
            part = [its[i] for i in idx]
            job_list.append((LOAD_POINTS + sum(costs[fam][i] for i in idx),
                             Job("sanity", part[0][1], part, run_id, runs_dir)))
        log(f"timing, {fam[2]} view: {len(its)} timing points to run, {hits.get(fam, 0)} "
            f"taken from the cache\n  ({fam[0]} {fam[5]}, in {len(parts)} ngspice "
            f"session{'' if len(parts) == 1 else 's'})")
    job_list.sort(key=lambda x: -x[0])        # the longest jobs first
    progress = Progress(sum(len(v) for v in todo.values()))

    def on_result(kind, req, res: TimingResult):
        rec = {"request": asdict(req), "values": res.values, "pin_charge_fc": res.pin_charge_fc,
               "error": res.error, "run": run_id}
        store.put_timing(run_id, req.key, rec)
        recs[req.key] = rec
        v = res.values
        text = " ".join(f"{k} {x:.4f}" for k, x in v.items() if k.startswith("cell_"))
        progress.step(f"{req.cell} {req.arc} {req.purpose} {req.view} tr "
                      f"{req.input_transition_ns:g} ns load {req.load_pf:g} pF: "
                      + (f"{text} ns" if v and not res.error
                         else (res.error.splitlines() or ["no value"])[0][:200]))

    def on_fail(kind, req, message):
        res = TimingResult(request=req, error=message.strip() or "unknown failure")
        on_result(kind, req, res)

    run_jobs([j for _c, j in job_list], jobs, on_result, on_fail)
    missing = [k for k in keys if k not in recs]
    if missing:
        raise OmenError(f"timing: {len(missing)} points came back without a record")
    return [recs[k] for k in keys]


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
                  scales: tuple[float, float] = (1.0, 1.0), arc: str | None = None,
                  edges: tuple = ("rise", "fall")) -> list[SanityPoint]:
    """SanityPoints (delay and transition of each of the arc's Q edges) from timing records.
    scales: (library time unit in ns, library capacitance unit in pF). arc: the arc's name
    (default: the record's request["arc"], else the cell's clock arc)."""
    st, sc = scales
    out = []
    for rec in records:
        req = rec["request"]
        name_of_arc = arc or req.get("arc") or config.cell(setting.cell).clock_arc
        tr, ld = req["input_transition_ns"], req["load_pf"]
        for edge in edges:
            for quantity, names in (("delay", DELAY), ("transition", TRANSITION)):
                name = names[edge]
                table = table_at(arc_tables[name], tr / st, ld / sc) * st
                meas = rec["values"].get(name) if not rec.get("error") else None
                err = None if meas is None else (meas - table) / table
                out.append(SanityPoint(
                    cell=setting.cell, corner=setting.corner, view=setting.view,
                    arc=name_of_arc, edge=edge,
                    quantity=quantity, input_transition_ns=tr, load_pf=ld, table_ns=table,
                    measured_ns=meas, error=err, run=rec.get("run", ""),
                    cache_key=f"{req['key']}:{name}", message=rec.get("error") or "",
                    option_set=setting.option_set))
    return out


def grid_points() -> list[tuple[float, float]]:
    """(input transition ns, load pF) of the written Liberty's grid (config/liberty.toml)."""
    wl = config.written_liberty()
    return [(a, b) for a in wl["input_transition_ns"] for b in wl["load_pf"]]


def timing_plan(lib, cell: str, corner: str, option_set: str) -> list[TimingPoint]:
    """Every timing point of a cell: for each arc, 9 points of the kit's table of the arc
    (3 x 3, the table of its first measured Q edge) in the extracted and the plain view,
    then the written Liberty's grid and its off-grid points in the extracted view."""
    cellspec = config.cell(cell)
    st, sc = unit_scales(lib.header)
    wl = config.written_liberty()
    out = []
    for a in cell_arcs(lib, cellspec):
        table = a.group.tables[DELAY[a.edges[0]]]
        pts = [(tr * st, ld * sc) for tr, ld in sanity_grid(table)]
        for view in ("extracted", "plain"):
            s = Setting(cell, corner, option_set, view)
            out += [TimingPoint(s, a.name, tr, ld, "sanity") for tr, ld in pts]
        s = Setting(cell, corner, option_set, "extracted")
        out += [TimingPoint(s, a.name, tr, ld, "grid") for tr, ld in grid_points()]
        out += [TimingPoint(s, a.name, float(tr), float(ld), "offgrid") for tr, ld in wl["offgrid"]]
    return out


def timing_for_cells(store, run_id: str, cells: list[str], corner: str, option_set: str,
                     workspace: Path, jobs: int, log=print) -> dict:
    """For each arc of each cell: deck sanity in both views at 9 points of the kit's table,
    then the written Liberty's grid and off-grid points (extracted view). All points of all
    the cells share one pool of `jobs` workers. Returns {cell: (kit Liberty path, gate rows)}."""
    plans, libs = {}, {}
    for cell in cells:
        libs[cell] = kit_liberty(Setting(cell, corner))
        plans[cell] = timing_plan(libs[cell][1], cell, corner, option_set)
    every = [p for cell in cells for p in plans[cell]]
    th = {cell: libs[cell][1].header.thresholds() for cell in cells}
    if any(t != th[cells[0]] for t in th.values()):
        raise LibertyError(f"the kit Liberty of {corner} gives other thresholds for other cells")
    recs = run_timing(store, run_id, every, th[cells[0]], workspace, jobs, log=log) if every else []
    by_point = list(zip(every, recs))
    out = {}
    for cell in cells:
        lib_path, lib = libs[cell]
        st, sc = unit_scales(lib.header)
        gate_rows = []
        for a in cell_arcs(lib, config.cell(cell)):
            for view in ("extracted", "plain"):
                s = Setting(cell, corner, option_set, view)
                mine = [r for p, r in by_point if p.setting.cell == cell and p.arc == a.name
                        and p.purpose == "sanity" and p.setting.view == view]
                sp = sanity_points(mine, a.group.tables, s, (st, sc), arc=a.name, edges=a.edges)
                for p in sp:
                    if store.get_sanity(p.cache_key) is not None:
                        store.link(run_id, "sanity", p.cache_key)   # from the cache: keeps its run
                    else:
                        store.put_sanity(run_id, p)
                gate_rows += sanity_gate(sp)
        out[cell] = (lib_path, gate_rows)
    return out


def timing_for_cell(store, run_id: str, cell: str, corner: str, option_set: str,
                    workspace: Path, jobs: int, log=print):
    """For each arc of the cell: deck sanity in both views at 9 points of the kit's table,
    then the written Liberty's grid and off-grid points (extracted view). Returns (kit
    Liberty path, gate rows)."""
    return timing_for_cells(store, run_id, [cell], corner, option_set, workspace, jobs,
                            log=log)[cell]
