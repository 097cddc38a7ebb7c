"""The product's outputs, read as a user would (`report --format json` and `report --format
lib` of the workspaces of tests/conftest.py, run as `python -m omen_strike` subprocesses by its
run_cli), and every independent run the checks compare them with. The session fixtures of
conftest.py call these."""
from __future__ import annotations

import json
import re
import time
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from conftest import CELL, run_cli

from .cells import CellCase, gate_pins, GateCase, GATES, MORE
from .common import (
    CORNER, IndependentError, kit_liberty, kit_netlist, _level, NAMES, QCRIT_MARGIN,
    SEARCH_LIMIT_FC, STRIKE_MODEL_SET, STRIKE_STOP_S, STRIKE_TMAX_S, STRIKES_PER_DECK, TABLES,
    TIMING_PER_DECK, VIEWS, WRITTEN_MODEL_SET,
)
from .decks import (
    case_strike_t0, _chunks, control_deck, CONTROL_END, control_timing_values, Copy,
    group_copies, more_timing_circuit, more_timing_run, pin_caps_pf, pincap_copy, Strike,
    strike_circuit, strike_deck, strike_from, strike_names, strike_run, strike_t0, timing_copy,
    timing_deck, timing_values,
)
from .extraction import run_magic_extraction, subckt_of, wrap_cell, wrap_cell_probed
from .latch_decks import (
    gate_circuit, gate_strike_circuit, gate_strike_run, gate_strike_t0, gate_timing_circuit,
    gate_timing_run, kit_at, pin_caps_from, pin_charge_lines, pin_charge_run,
)
from .liberty_read import (
    arc_tables, case_kit_tables, gate_kit_tables, header_thresholds, kit_cells_background,
    kit_cells_lib, liberty_header_text, parse_liberty_text, pin_capacitance_pf, _written_cap,
    written_tables_of,
)
from .ngspice_batch import ngspice_procs, RUN_LOG, run_ngspice
from .nodes import case_nodes, gate_nodes, load_nodes
from .selection import (
    case_rows, checked_strikes, extracted_rows, gate_sanity_rows, gate_summary_rows, greatest,
    least, least_per_state, more_sanity_rows, more_summary_rows, no_upset_rows, quiet_rows,
    sanity_key, strike_key, worst_row, written_points,
)


# ---------------------------------------------------------------------------------------
# The product's outputs, then every independent run of sky130_fd_sc_hd__dfxtp_1

@dataclass
class Product:
    ws: Path
    report: dict
    lib_path: Path
    lib_text: str
    lib: object


def product_of(ws: Path, out: Path, lib: bool = True) -> Product:
    """`report --format json` and (with `lib`) `report --format lib` of the workspace `ws`."""
    j = run_cli(ws, "report", "--format", "json")
    assert j.returncode == 0, j.stdout + j.stderr
    report = json.loads(j.stdout)
    if not lib:
        return Product(ws, report, None, "", None)
    lib_path = out / "written.lib"
    lp = run_cli(ws, "report", "--format", "lib", "--out", str(lib_path))
    assert lp.returncode == 0, lp.stdout + lp.stderr
    text = lib_path.read_text()
    return Product(ws, report, lib_path, text, parse_liberty_text(text, str(lib_path)))


@dataclass
class Indep:
    run_dir: Path
    nodes: dict
    extracted: Path                                  # own Magic extraction
    kit_th: dict
    kit_tables: dict
    written_th: dict
    kit_lib: object = None
    sanity: dict = field(default_factory=dict)       # (model_set, view, tr, ld) -> timing values
    written: dict = field(default_factory=dict)      # (tr, ld) -> timing values (written points)
    written_labels: dict = field(default_factory=dict)   # label -> (tr, ld)
    pin_caps: dict = field(default_factory=dict)     # pin -> pF
    pin_cap_point: tuple = ()
    strikes: dict = field(default_factory=dict)      # (strike key, label) -> Strike
    planted: dict = field(default_factory=dict)      # name -> planted Qcrit (fC) on the worst row
    checked: list = field(default_factory=list)
    quiet: list = field(default_factory=list)
    worst_row: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)      # phase -> wall seconds
    procs: int = 0
    decks: int = 0


def run_indep(product: Product, base: Path) -> Indep:
    """Every own run of sky130_fd_sc_hd__dfxtp_1 (CELL) for the product's report and
    written Liberty (`product`), in run folders under `base`: its own extraction, the
    checked strikes and the planted ones, every deck_sanity point, the written grid
    points and the pin capacitance copy."""
    t_start = time.monotonic()
    rep = product.report
    nodes = load_nodes()

    # the kit's Liberty: its header at once, the whole file (this cell) in the background
    kit_path = kit_liberty()
    kit_text = kit_path.read_text(errors="replace")
    kit_th = header_thresholds(parse_liberty_text(liberty_header_text(kit_text, str(kit_path)),
                                                  f"{kit_path} (header)"), f"{kit_path} (header)")
    kit_thread = kit_cells_background()

    # own extraction, own wrapping
    t0 = time.monotonic()
    extracted = run_magic_extraction(base / "magic")
    t_magic = time.monotonic() - t0
    node_names = sorted(nodes)
    netdir = base / "netlists"
    netdir.mkdir()
    ext_text, probes = wrap_cell(extracted, CELL, "ind_extracted", node_names)
    (netdir / "extracted.sp").write_text(ext_text)
    plain_text, _ = wrap_cell(kit_netlist(), CELL, "ind_plain", [])
    (netdir / "plain.sp").write_text(plain_text)
    view_files = {"extracted": (netdir / "extracted.sp", "ind_extracted"),
                  "plain": (netdir / "plain.sp", "ind_plain")}

    # the written Liberty: header, checked grid points, pin capacitance point
    wlib, wpath = product.lib, str(product.lib_path)
    written_th = header_thresholds(wlib, wpath)
    labels = written_points(wlib, wpath)
    s = Indep(run_dir=base, nodes=nodes, extracted=extracted, kit_th=kit_th, kit_tables={},
              written_th=written_th, written_labels=labels, pin_cap_point=labels["least"])
    s.procs = ngspice_procs()

    # the strikes: which rows, which charges
    checked = checked_strikes(rep)
    quiet = no_upset_rows(rep)
    w = worst_row(rep)
    for r in extracted_rows(rep):
        if r.get("model_set") != STRIKE_MODEL_SET:
            raise IndependentError(f"strike {strike_key(r)}: model set {r.get('model_set')!r}, "
                                   f"the own strikes use {STRIKE_MODEL_SET!r}")
        if r["node"] not in nodes:
            raise IndependentError(f"strike {strike_key(r)}: node not in the own node list")
    other = [r for r in extracted_rows(rep) if r["node"] == w["node"] and r["phase"] == w["phase"]
             and r["state"] != w["state"] and r["status"] == "upset"]
    if len(other) != 1:
        raise IndependentError(f"report: no upset strike of {w['node']} {w['phase']} in the other state")
    ups = [r for r in extracted_rows(rep) if r["status"] == "upset"]
    s.planted = {"times2": 2 * w["qcrit_fc"], "state_swapped": other[0]["qcrit_fc"],
                 "max_for_min": greatest(ups)["qcrit_fc"]}

    def copy(r, q_fc, label):
        n = nodes[r["node"]]
        return Copy(label, r["node"], n.latch, r["state"], r["phase"], strike_t0(n, r["phase"]),
                    q_fc, n.holds(r["state"]) == 0)     # holds 0: push in; holds 1: pull out

    copies = []
    for i, r in enumerate(checked):
        copies += [copy(r, (1 - QCRIT_MARGIN) * r["qcrit_fc"], f"b{i}"),
                   copy(r, (1 + QCRIT_MARGIN) * r["qcrit_fc"], f"a{i}")]
    for i, r in enumerate(quiet):
        copies.append(copy(r, SEARCH_LIMIT_FC, f"n{i}"))
    for name, q in s.planted.items():
        copies += [copy(w, (1 - QCRIT_MARGIN) * q, f"pb_{name}"),
                   copy(w, (1 + QCRIT_MARGIN) * q, f"pa_{name}")]
    copies.append(copy(w, SEARCH_LIMIT_FC, "pn_upset_row"))

    # the timing copies: every deck_sanity point of the report, the written points, the
    # pin capacitance copy
    sanity_points = sorted({sanity_key(r) for r in rep["deck_sanity"]
                            if r.get("cell") == CELL and r.get("corner") == CORNER})
    if not sanity_points:
        raise IndependentError("report: no deck_sanity rows for this cell and corner")
    tcopies = []
    for i, (ms, view, tr, ld) in enumerate(sanity_points):
        if view not in view_files:
            raise IndependentError(f"report: deck_sanity view {view!r} is not one of {VIEWS}")
        tcopies.append(timing_copy("sanity", (ms, view, tr, ld), f"s{i}", tr, ld, kit_th, ms, view,
                                   view_files[view][1]))
    for i, (label, (tr, ld)) in enumerate(sorted(labels.items())):
        tcopies.append(timing_copy("written", (tr, ld), f"w{i}", tr, ld, written_th,
                                   WRITTEN_MODEL_SET, "extracted", view_files["extracted"][1]))
    tcopies.append(pincap_copy("p0", *labels["least"], written_th, WRITTEN_MODEL_SET, "extracted",
                               view_files["extracted"][1]))

    # the jobs, the longest first (length: copies x time points at the largest step)
    jobs = []       # (kind, copies, folder name, deck text, names, length)
    for k, part in enumerate(_chunks(copies, STRIKES_PER_DECK)):
        jobs.append(("strike", part, f"strike_{k}",
                     strike_deck(part, view_files["extracted"][0], probes, f"strike deck {k}"),
                     strike_names(part), len(part) * STRIKE_STOP_S / STRIKE_TMAX_S))
    for k, g in enumerate(group_copies(tcopies, TIMING_PER_DECK)):
        tstop, tmax = max(c.tstop for c in g), min(c.tmax for c in g)
        jobs.append(("timing", g, f"timing_{k}",
                     timing_deck(g, view_files[g[0].view][0], f"timing deck {k}"),
                     [n for c in g for n in c.names], len(g) * tstop / tmax))
    jobs.sort(key=lambda j: -j[5])

    t0 = time.monotonic()
    with ThreadPoolExecutor(s.procs) as pool:
        futures = [(j, pool.submit(run_ngspice, j[3], base / "runs" / j[2], j[4])) for j in jobs]
        for (kind, part, _, _, _, _), f in futures:
            meas = f.result()
            for c in part:
                if kind == "strike":
                    s.strikes[((c.node, c.state, c.phase), c.label)] = Strike(
                        q_fc=c.q_fc, push=c.push, state=c.state, vq=meas[f"vq{c.label}"],
                        vn=meas[f"vn{c.label}"], injected_fc=-meas[f"qi{c.label}"] * 1e15)
                elif c.kind == "sanity":
                    s.sanity[c.key] = timing_values(meas, c)
                elif c.kind == "written":
                    s.written[c.key] = timing_values(meas, c)
                else:
                    s.pin_caps = pin_caps_pf(meas, c.label)
    s.decks = len(jobs)
    s.seconds = {"magic": t_magic, "ngspice": time.monotonic() - t0}
    kit_thread.join()
    kit_lib = kit_cells_lib()       # raises here if the background reading failed
    if header_thresholds(kit_lib, str(kit_path)) != kit_th:
        raise IndependentError(f"{kit_path}: the header read alone and in the whole file differ")
    s.kit_tables = arc_tables(kit_lib, CELL, str(kit_path), "rising_edge")
    s.kit_lib = kit_lib
    s.checked, s.quiet, s.worst_row = checked, quiet, w
    s.seconds["fixture"] = time.monotonic() - t_start
    _write_summary(s, product)
    return s



def _write_summary(s: Indep, product: Product) -> None:
    """The own figures of this run, for docs/independent-checks.md (into the run folder)."""
    rows = [r for r in product.report["deck_sanity"] if r.get("cell") == CELL]
    sanity = []
    for r in rows:
        name = NAMES[(r["edge"], r["quantity"])]
        table = s.kit_tables[name].at(r["input_transition_ns"], r["load_pf"])
        meas = s.sanity.get(sanity_key(r), {}).get(name)
        sanity.append({**{k: r[k] for k in ("model_set", "view", "edge", "quantity",
                                            "input_transition_ns", "load_pf")},
                       "own_table_ns": table, "own_measured_ns": meas,
                       "own_error": None if table is None or meas is None else (meas - table) / table,
                       "reported_measured_ns": r.get("measured_ns"), "reported_error": r.get("error")})
    tables = arc_tables(product.lib, CELL, str(product.lib_path))
    written = [{"point": k, "tr_ns": tr, "ld_pf": ld,
                **{f"own_{n}": s.written[(tr, ld)][n] for n in TABLES},
                **{f"written_{n}": tables[n].at(tr, ld) for n in TABLES}}
               for k, (tr, ld) in sorted(s.written_labels.items())]
    strikes = []
    for i, r in enumerate(s.checked):
        b, a = s.strikes[(strike_key(r), f"b{i}")], s.strikes[(strike_key(r), f"a{i}")]
        strikes.append({"row": strike_key(r), "latch": r["latch"], "qcrit_fc": r["qcrit_fc"],
                        "below": [b.q_fc, b.vq, b.upset, b.injected_fc],
                        "above": [a.q_fc, a.vq, a.upset, a.injected_fc]})
    summary = {"seconds": s.seconds, "procs": s.procs,
               "runs": sorted(RUN_LOG, key=lambda x: -x[1]),
               "pin_caps_own_pf": s.pin_caps,
               "pin_caps_written_pf": {p: pin_capacitance_pf(product.lib, CELL, p, "w") for p in ("CLK", "D")},
               "sanity": sanity, "summary": product.report.get("deck_sanity_summary"),
               "written": written, "strikes": strikes,
               "quiet": [[strike_key(r), s.strikes[(strike_key(r), f"n{i}")].vq]
                         for i, r in enumerate(s.quiet)],
               "planted": {k: [v, s.strikes[(strike_key(s.worst_row), f"pb_{k}")].upset,
                               s.strikes[(strike_key(s.worst_row), f"pa_{k}")].upset]
                           for k, v in s.planted.items()}}
    (s.run_dir / "summary.json").write_text(json.dumps(summary, indent=1, default=str))


# =======================================================================================
# The own runs of a set of cells (run_own_cells): the four more flip-flops (run_more), and
# the latches and the clock gate (run_latches)

@dataclass
class OwnRuns:
    """Every own run of a set of cells (run_own_cells)."""
    run_dir: Path
    nodes: dict = field(default_factory=dict)       # cell -> {name: Node}
    ports: dict = field(default_factory=dict)       # cell -> kit ports
    extracted: dict = field(default_factory=dict)   # cell -> own extraction
    kit: dict = field(default_factory=dict)         # cell -> {arc: {table: Table}}
    kit_th: dict = field(default_factory=dict)
    sanity: dict = field(default_factory=dict)      # (cell, arc) -> {(ms, view, tr, ld): values}
    timing_missing: list = field(default_factory=list)   # why timing runs were not made (strict=False)
    strikes: dict = field(default_factory=dict)     # (cell, label) -> Strike
    struck: dict = field(default_factory=dict)      # (cell, label) -> (report row or None, Copy)
    checked: dict = field(default_factory=dict)     # cell -> {state: report row}
    planted: dict = field(default_factory=dict)     # cell -> {name: (report row, planted fC)}
    seconds: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)        # (deck, seconds, transients)
    procs: int = 0


@dataclass
class More(OwnRuns):
    """The own runs of the four flip-flops (run_more)."""


@dataclass(frozen=True)
class OwnDecks:
    """How run_own_cells makes the runs of one family of cases (CellCase here)."""
    nodes: Callable             # (case) -> {name: Node}
    strike_t0: Callable         # (case, Node, phase) -> the strike instant (s)
    strike_run: Callable        # (case, node_index, Copy) -> ControlRun
    strike_circuit: Callable    # (case, ports, subckt, node_index) -> circuit lines
    kit_tables: Callable        # (kit Liberty, case, where) -> {arc: {table name: Table}}
    timing_run: Callable        # (case, arc, label, tr_ns, ld_pf, thresholds, kit tables, key) -> ControlRun
    timing_circuit: Callable    # (case, ports, subckt, arc) -> circuit lines
    plan: Callable              # (OwnRuns, case, rows, per_state, worst, other) -> strike plan


def qcrit_plan(per_state: dict, planted: dict) -> list:
    """Strikes at 0.97 x and 1.03 x of each stored state's least Qcrit (labels b<state>,
    a<state>) and of each planted figure {name: (report row, fC)} (pb_<name>, pa_<name>),
    each as (report row, node, state, phase, fC, label)."""
    plan = []
    for s, r in per_state.items():
        plan += [(r, r["node"], s, r["phase"], (1 - QCRIT_MARGIN) * r["qcrit_fc"], f"b{s}"),
                 (r, r["node"], s, r["phase"], (1 + QCRIT_MARGIN) * r["qcrit_fc"], f"a{s}")]
    for name, (r, q) in planted.items():
        plan += [(r, r["node"], r["state"], r["phase"], (1 - QCRIT_MARGIN) * q, f"pb_{name}"),
                 (r, r["node"], r["state"], r["phase"], (1 + QCRIT_MARGIN) * q, f"pa_{name}")]
    return plan


def strike_job(m: OwnRuns, decks: OwnDecks, case, plan: list) -> tuple:
    """The strike deck of `case`: the own extraction with every struck node as a port, one
    run per entry (report row or None, node, state, phase, fC, label) of `plan`; each run's
    row and Copy go into m.struck."""
    c = case.cell
    struck_nodes = sorted({p[1] for p in plan})
    node_index = {n: i for i, n in enumerate(struck_nodes)}
    wrapped = m.run_dir / "netlists" / f"{case.short}_extracted.sp"
    wrapped.parent.mkdir(exist_ok=True)
    wrapped.write_text(wrap_cell_probed(m.extracted[c], c, f"ind_{case.short}", struck_nodes, m.ports[c]))
    runs = []
    for r, node, s, ph, q, label in plan:
        n = m.nodes[c][node]
        cp = Copy(label, node, n.latch, s, ph, decks.strike_t0(case, n, ph), q, n.holds(s) == 0)
        m.struck[(c, label)] = (r, cp)
        runs.append(decks.strike_run(case, node_index, cp))
    circuit = decks.strike_circuit(case, m.ports[c], f"ind_{case.short}_probed", node_index)
    deck = control_deck(case, "Qcrit strikes (bench specification, sections 5.1 to 5.4)",
                        STRIKE_MODEL_SET, wrapped, circuit, runs)
    return (case, "strike", runs, f"{case.short}_strike", deck)


def sanity_points(rows: list[dict], cells: dict) -> tuple[dict, list, list]:
    """From deck_sanity rows of `cells`: {(cell, arc, model set): {(tr, ld)}}; a message
    per row of an arc its cell has not (left out of the points); a message per arc of
    the cells without rows."""
    points: dict[tuple, set] = {}
    others = []
    for r in rows:
        c, a = r["cell"], r.get("arc")
        if a not in cells[c].arcs:
            others.append(f"report: deck_sanity arc {a!r} is not an arc of {c}")
            continue
        points.setdefault((c, a, r["model_set"]), set()).add((r["input_transition_ns"], r["load_pf"]))
    missing = [f"report: no extracted deck_sanity rows of {case.cell} {a}"
               for case in cells.values() for a in case.arcs
               if not any(k[:2] == (case.cell, a) for k in points)]
    return points, others, missing


def timing_job(m: OwnRuns, decks: OwnDecks, case, arc: str, model_set: str, pts: set) -> tuple:
    """The timing deck of one arc of `case` and one model set: the own extraction, a run
    per point (tr, ld) of `pts`."""
    c = case.cell
    wrapped = m.run_dir / "netlists" / f"{case.short}_timing.sp"
    if not wrapped.exists():
        wrapped.write_text(wrap_cell(m.extracted[c], c, f"ind_{case.short}", [], m.ports[c])[0])
    runs = [decks.timing_run(case, arc, f"p{i}", tr, ld, m.kit_th, m.kit[c], (model_set, "extracted", tr, ld))
            for i, (tr, ld) in enumerate(sorted(pts))]
    circuit = decks.timing_circuit(case, m.ports[c], f"ind_{case.short}", arc)
    deck = control_deck(case, f"deck sanity of {arc} (bench specification, section 8.2)",
                        model_set, wrapped, circuit, runs)
    return ((case, arc), "timing", runs, f"{case.short}_{arc.split('->')[0].lower()}_{model_set}", deck)


def run_own_cells(cls, rep: dict, base: Path, cases: tuple, decks: OwnDecks, strikes: bool = True,
                  timing: bool = True, strict: bool = True) -> OwnRuns:
    """Every own run of `cases` for the report `rep`, in run folders under `base`, as a
    `cls` (an OwnRuns): per case its own extraction and node list, its report strikes
    (each of the own model set and of a node of the own list, a stored state without an
    upset raises) and one strike deck of the runs `decks.plan` lists; then, in the same
    pool of ngspice processes, one timing deck per cell, arc and model set of the report's
    extracted deck_sanity rows, a run per point. Strike and timing decks both, except in
    development runs (`strikes`, `timing`). `strict`: a deck_sanity row of an arc its cell
    has not, or (with `timing`) an arc without rows, raises; else the first is left to the
    row checks and the second goes into m.timing_missing."""
    t_start = time.monotonic()
    kit_thread = kit_cells_background()
    m = cls(run_dir=base, procs=ngspice_procs())
    kit_path = kit_liberty()
    kit_text = kit_path.read_text(errors="replace")
    m.kit_th = header_thresholds(parse_liberty_text(liberty_header_text(kit_text, str(kit_path)),
                                                    f"{kit_path} (header)"), f"{kit_path} (header)")
    cells = {case.cell: case for case in cases}

    # own extractions, node lists, strike decks
    t0 = time.monotonic()
    strike_jobs = []
    for case in cases:
        c = case.cell
        m.nodes[c] = decks.nodes(case)
        m.ports[c] = subckt_of(kit_netlist(), c)[0]
        m.extracted[c] = run_magic_extraction(base / "magic" / case.short, c)
        rows = case_rows(rep, c)
        for r in rows:
            if r.get("model_set") != STRIKE_MODEL_SET:
                raise IndependentError(f"{c} strike {strike_key(r)}: model set {r.get('model_set')!r}, "
                                       f"the own strikes use {STRIKE_MODEL_SET!r}")
            if r["node"] not in m.nodes[c]:
                raise IndependentError(f"{c} strike {strike_key(r)}: node not in the own node list")
        per_state = least_per_state(rows, c)
        worst = least(list(per_state.values()))
        m.checked[c] = per_state
        job = strike_job(m, decks, case, decks.plan(m, case, rows, per_state, worst,
                                                    per_state[1 - worst["state"]]))
        if strikes:
            strike_jobs.append(job)
    t_prep = time.monotonic() - t0

    def go(job):
        _, _, runs, folder, deck = job
        t = time.monotonic()
        meas = run_ngspice(deck, base / "runs" / folder, [n for r in runs for n in r.names],
                           end_mark=CONTROL_END)
        return meas, time.monotonic() - t

    t0 = time.monotonic()
    with ThreadPoolExecutor(m.procs) as pool:
        futures = [(j, pool.submit(go, j)) for j in strike_jobs]
        # the kit's tables are needed for the timing runs' waits and steps
        kit_thread.join()
        kit_lib = kit_cells_lib()
        if header_thresholds(kit_lib, str(kit_path)) != m.kit_th:
            raise IndependentError(f"{kit_path}: the header read alone and in the whole file differ")
        for case in cases:
            m.kit[case.cell] = decks.kit_tables(kit_lib, case, str(kit_path))
        points, others, missing = sanity_points(more_sanity_rows(rep, "extracted", cells), cells)
        if not strict:
            m.timing_missing += missing
        elif others:
            raise IndependentError(others[0])
        elif timing and missing:
            raise IndependentError(missing[0])
        timing_jobs = [timing_job(m, decks, cells[c], a, ms, pts)
                       for (c, a, ms), pts in sorted(points.items() if timing else ())]
        timing_jobs.sort(key=lambda j: -sum(r.points for r in j[2]))
        futures += [(j, pool.submit(go, j)) for j in timing_jobs]
        for (who, kind, runs, folder, _), fut in futures:
            meas, secs = fut.result()
            m.runs.append((folder, secs, len(runs)))
            for r in runs:
                if kind == "strike":
                    m.strikes[(who.cell, r.label)] = strike_from(meas, r.meta["copy"])
                else:
                    case, a = who
                    m.sanity.setdefault((case.cell, a), {})[r.key] = control_timing_values(meas, r)
    m.seconds = {"prepare": t_prep, "ngspice": time.monotonic() - t0,
                 "fixture": time.monotonic() - t_start,
                 "ngspice_summed": sum(s for _, s, _ in m.runs)}
    return m


def more_plan(m: OwnRuns, case: CellCase, rows: list[dict], per_state: dict, worst: dict,
              other: dict) -> list:
    """Strikes of the least Qcrit of each stored state and of two planted figures: the
    worst row's times 2 and the other state's least halved (qcrit_plan)."""
    m.planted[case.cell] = {"times2": (worst, 2 * worst["qcrit_fc"]), "half": (other, 0.5 * other["qcrit_fc"])}
    return qcrit_plan(per_state, m.planted[case.cell])


MORE_DECKS = OwnDecks(case_nodes, case_strike_t0, strike_run, strike_circuit, case_kit_tables,
                      more_timing_run, more_timing_circuit, more_plan)


def run_more(rep: dict, base: Path, strikes: bool = True, timing: bool = True) -> More:
    """Every own run of the four cells for the report `rep`, in run folders under `base`
    (strikes and timing both, except in development runs)."""
    m = run_own_cells(More, rep, base, MORE, MORE_DECKS, strikes, timing)
    _write_more_summary(m, rep)
    return m


def write_own_summary(m: OwnRuns, sanity_rows: list[dict], summary_rows: list[dict], strike_entry,
                      **extra) -> None:
    """The own figures of a run of run_own_cells, for docs/independent-checks.md
    (summary.json in its run folder): per deck_sanity row of `sanity_rows` the own table
    value and measurement beside the reported ones, per strike `strike_entry(report row or
    None, Copy)` and the own readings, `extra`, and `summary_rows`."""
    sanity = []
    for r in sanity_rows:
        c, a = r["cell"], r.get("arc")
        name = NAMES.get((r.get("edge"), r.get("quantity")))
        t = m.kit.get(c, {}).get(a, {}).get(name)
        table = t.at(r["input_transition_ns"], r["load_pf"]) if t else None
        meas = m.sanity.get((c, a), {}).get(sanity_key(r), {}).get(name)
        sanity.append({"cell": c, "arc": a, "edge": r.get("edge"), "quantity": r.get("quantity"),
                       "tr": r["input_transition_ns"], "ld": r["load_pf"], "own_table_ns": table,
                       "own_measured_ns": meas, "reported_measured_ns": r.get("measured_ns"),
                       "own_error": None if table is None or meas is None else (meas - table) / table,
                       "reported_error": r.get("error")})
    strikes = []
    for (c, label), st in sorted(m.strikes.items()):
        r, cp = m.struck[(c, label)]
        strikes.append({"cell": c, "label": label, **strike_entry(r, cp), "set_fc": st.q_fc,
                        "vq": st.vq, "vn": st.vn, "upset": st.upset, "injected_fc": st.injected_fc})
    out = {"seconds": m.seconds, "procs": m.procs, "runs": sorted(m.runs, key=lambda x: -x[1]),
           **extra, "sanity": sanity, "strikes": strikes, "summary": summary_rows}
    (m.run_dir / "summary.json").write_text(json.dumps(out, indent=1, default=str))


def _write_more_summary(m: More, rep: dict) -> None:
    write_own_summary(m, more_sanity_rows(rep, "extracted"), more_summary_rows(rep),
                      lambda r, cp: {"row": strike_key(r), "latch": r["latch"], "reported_fc": r["qcrit_fc"]})


def own_strike(m: OwnRuns, cell: str, label: str) -> Strike:
    return m.strikes[(cell, label)]


# ---------------------------------------------------------------------------------------
# The two latches and the clock gate: every own run

@dataclass
class Lat(OwnRuns):
    """The own runs of the three cells (run_latches); timing_missing says why timing runs
    could not be made."""
    quiet: dict = field(default_factory=dict)       # cell -> [report rows, no upset to the limit]
    worst: dict = field(default_factory=dict)       # cell -> the least-Qcrit upset row
    refs: dict = field(default_factory=dict)        # cell -> {(state, phase): label}


def report_json(ws: Path, *args: str) -> dict:
    p = run_cli(ws, "report", "--format", "json", *args)
    if p.returncode != 0:
        raise IndependentError(f"`report --format json {' '.join(args)}` of {ws} exited "
                               f"{p.returncode}: {p.stderr.strip()[-2000:]}")
    return json.loads(p.stdout)


def gate_report(ws: Path, out: Path) -> Product:
    """`report --format json` of the workspace (its latest measure run). A cell of the three
    with no deck_sanity rows there (a latest run of strikes only) takes its deck_sanity and
    deck_sanity_summary rows from `report --format json --run R` of the run R that made its
    strikes (each strike row names it)."""
    base = product_of(ws, out, lib=False)
    rep = base.report
    fetched: dict = {}
    for gc in GATES:
        c = gc.cell
        if any(r.get("cell") == c for r in rep["deck_sanity"]):
            continue
        for run in sorted({r.get("run") for r in case_rows(rep, c)}, key=str):
            if not isinstance(run, str) or not run:
                raise IndependentError(f"report: a strike row of {c} names no run ({run!r})")
            if run not in fetched:
                fetched[run] = report_json(ws, "--run", run)
            for key in ("deck_sanity", "deck_sanity_summary"):
                rep[key] += [r for r in fetched[run][key] if r.get("cell") == c]
    return base


PLANTS = ("times2", "swap_worst", "swap_other", "max_for_min")


def gate_plan(m: Lat, gc: GateCase, rows: list[dict], per_state: dict, worst: dict,
              other: dict) -> list:
    """The strikes of one cell (run_own_cells): the least Qcrit of each stored state and
    four planted figures (the worst times 2, the two states' least swapped, the greatest
    upset Qcrit for the least) at 0.97 x and 1.03 x; every row of no upset up to the limit
    at 200 fC, and the worst row at 200 fC; per stored state and phase a run with no
    charge."""
    c = gc.cell
    ups = [r for r in rows if r["status"] == "upset"]
    m.worst[c], m.quiet[c] = worst, quiet_rows(rows)
    m.planted[c] = {"times2": (worst, 2 * worst["qcrit_fc"]),
                    "swap_worst": (worst, other["qcrit_fc"]),
                    "swap_other": (other, worst["qcrit_fc"]),
                    "max_for_min": (worst, greatest(ups)["qcrit_fc"])}
    plan = qcrit_plan(per_state, m.planted[c])     # (row or None, node, state, phase, fC, label)
    for i, r in enumerate(m.quiet[c]):
        plan.append((r, r["node"], r["state"], r["phase"], SEARCH_LIMIT_FC, f"n{i}"))
    plan.append((worst, worst["node"], worst["state"], worst["phase"], SEARCH_LIMIT_FC, "pn_worst"))
    m.refs[c] = {}
    for s in (0, 1):
        for ph in ("opaque", "transparent"):
            m.refs[c][(s, ph)] = f"z{s}{ph[0]}"
            plan.append((None, worst["node"], s, ph, 0.0, f"z{s}{ph[0]}"))
    return plan


GATE_DECKS = OwnDecks(gate_nodes, gate_strike_t0, gate_strike_run, gate_strike_circuit,
                      gate_kit_tables, gate_timing_run, gate_timing_circuit, gate_plan)


def run_latches(rep: dict, base: Path) -> Lat:
    """Every own run of the three cells for the report `rep`, in run folders under `base`
    (run_own_cells). The timing runs need the report's extracted deck_sanity rows of every
    arc; without them they are not made and Lat.timing_missing says why (each timing test
    then fails); a row of an arc the cell has not is left to the row checks."""
    m = run_own_cells(Lat, rep, base, GATES, GATE_DECKS, strict=False)
    _write_lat_summary(m, rep)
    return m


def _write_lat_summary(m: Lat, rep: dict) -> None:
    """The own figures of this run, for docs/independent-checks.md (into the run folder)."""
    def entry(r, cp):
        return {"row": None if r is None else strike_key(r), "node": cp.node, "state": cp.state,
                "phase": cp.phase, "reported_fc": None if r is None else r["qcrit_fc"],
                "status": None if r is None else r["status"]}
    write_own_summary(m, gate_sanity_rows(rep, "extracted"), gate_summary_rows(rep), entry,
                      timing_missing=m.timing_missing)


def need_timing(m: Lat) -> None:
    """The timing checks cannot be made without the report's rows of every arc: fail."""
    if m.timing_missing:
        raise IndependentError("; ".join(m.timing_missing))


# ---------------------------------------------------------------------------------------
# The written Liberty of the three cells: `report --format lib --run R` of the
# `latches` workspace, R the eight-cell run (the first line of eight.out names it)

def eight_run(ws: Path) -> str:
    """The run id of the eight-cell run: the first line of <workspace>/eight.out."""
    f = Path(ws) / "eight.out"
    if not f.is_file():
        raise IndependentError(f"{f}: missing (the eight-cell run's output)")
    m = re.match(r"run (\S+?):", f.read_text())
    if not m:
        raise IndependentError(f"{f}: its first line names no run")
    return m.group(1)


def written_lib(ws: Path, out: Path, run: str) -> Product:
    lib_path = out / "written_latches.lib"
    p = run_cli(ws, "report", "--format", "lib", "--run", run, "--out", str(lib_path))
    # exit 1: a cell left out of the written Liberty (listed in its comment); the three
    # cells must be in it (written_cells_problems)
    if p.returncode not in (0, 1) or not lib_path.is_file():
        raise IndependentError(f"`report --format lib --run {run}` exited {p.returncode}: "
                               f"{p.stderr.strip()[-2000:]}")
    text = lib_path.read_text()
    return Product(ws, {}, lib_path, text, parse_liberty_text(text, str(lib_path)))


@dataclass
class Written:
    """The own runs at grid points of the written tables of the three cells."""
    run_dir: Path
    product: Product
    run: str
    th: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)      # cell -> {label: (tr, ld)}
    own: dict = field(default_factory=dict)         # (cell, arc) -> {(tr, ld): values}
    levels: dict = field(default_factory=dict)      # (cell, arc) -> {(tr, ld): {qa, qb, qz}}
    pin_caps: dict = field(default_factory=dict)    # cell -> {pin: pF}
    seconds: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)


def run_written(product: Product, run: str, lat: Lat, base: Path) -> Written:
    """Own runs at five grid points of each written arc's cell_rise table (written_points:
    both corners, three inside), at the written header's thresholds, with the decks of the
    deck-sanity runs (gate_timing_run, gate_timing_circuit); at the least point the charge
    of each driven pin's source (pin capacitance). One deck per cell and arc."""
    t_start = time.monotonic()
    w = Written(run_dir=base, product=product, run=run)
    lib, where = product.lib, str(product.lib_path)
    w.th = header_thresholds(lib, where)
    jobs = []
    for gc in GATES:
        c = gc.cell
        tabs = written_tables_of(lib, gc, where)
        first = tabs[gc.arcs[0]]["cell_rise"]
        w.points[c] = written_points(lib, where, first)
        for spec in gc.arc_specs:
            t = tabs[spec.arc][spec.tables[0]]
            if (t.tr_ns, t.ld_pf) != (first.tr_ns, first.ld_pf):
                raise IndependentError(f"{where}: {c} {spec.arc} has another grid than {gc.arcs[0]}")
            pts = sorted(set(w.points[c].values()))
            kit = {a: kit_at(lat.kit[c][a], pts) for a in gc.arcs}
            runs, extra = [], {}
            least_run = None
            for i, (tr, ld) in enumerate(pts):
                r = gate_timing_run(gc, spec.arc, f"w{i}", tr, ld, w.th, kit, (tr, ld))
                if (tr, ld) == w.points[c]["least"]:
                    lines = pin_charge_lines(gc, spec, r, tr, w.th)
                    r.block += "\n" + "\n".join(x[0] for x in lines.values())
                    r.names = r.names + list(lines)
                    extra = {n: (pin, edge) for n, (_, pin, edge) in lines.items()}
                    least_run = r
                runs.append(r)
            tr, ld = w.points[c]["least"]
            charge_run = pin_charge_run(gc, spec, runs[-1], tr, ld, w.th, least_run.meta["tmax"])
            if charge_run is not None:      # last: it keeps the sources of the run before it
                k = charge_run.label
                extra.update({f"cpf_{k}": (charge_run.meta["pin"], "fall"),
                              f"cpr_{k}": (charge_run.meta["pin"], "rise")})
                runs.append(charge_run)
            wrapped = lat.run_dir / "netlists" / f"{gc.short}_timing.sp"
            circuit = (gate_circuit(gc, lat.ports[c], f"ind_{gc.short}", "comb", pin=spec.related, held_pwl=True)
                       if spec.kind == "comb" else gate_timing_circuit(gc, lat.ports[c], f"ind_{gc.short}", spec.arc))
            deck = control_deck(gc, f"written tables of {spec.arc} (bench specification, section 8.2)",
                                STRIKE_MODEL_SET, wrapped, circuit, runs)
            jobs.append((gc, spec, runs, extra, f"{gc.short}_{spec.related.lower()}_written", deck))
    jobs.sort(key=lambda j: -sum(r.points for r in j[2]))

    def go(job):
        t = time.monotonic()
        meas = run_ngspice(job[5], base / "runs" / job[4], [n for r in job[2] for n in r.names],
                           end_mark=CONTROL_END)
        return meas, time.monotonic() - t
    with ThreadPoolExecutor(ngspice_procs()) as pool:
        futs = [(j, pool.submit(go, j)) for j in jobs]
        charges: dict = {}
        for (gc, spec, runs, extra, folder, _), f in futs:
            meas, secs = f.result()
            w.runs.append((folder, secs, len(runs)))
            for r in runs:
                if r.kind == "charge":
                    q = meas[f"qz_{r.label}"]
                    if _level(q) != r.meta["out_level"]:
                        raise IndependentError(f"{gc.cell} pin charge run {r.label}: {gc.output if gc.family == 'clock gate' else 'Q'} "
                                               f"{q:.4f} V at the end, not {r.meta['out_level']}")
                    continue
                w.own.setdefault((gc.cell, spec.arc), {})[r.key] = control_timing_values(meas, r)
                w.levels.setdefault((gc.cell, spec.arc), {})[r.key] = {
                    q: meas[f"{q}_{r.label}"] for q in ("qa", "qb", "qz") if f"{q}_{r.label}" in meas}
            for n, (pin, edge) in extra.items():
                charges.setdefault(gc.cell, {})[(pin, edge)] = meas[n]
    for c, ch in charges.items():
        w.pin_caps[c] = pin_caps_from(ch)
    w.seconds = {"fixture": time.monotonic() - t_start,
                 "ngspice_summed": sum(s for _, s, _ in w.runs)}
    (base / "summary.json").write_text(json.dumps(
        {"run": run, "seconds": w.seconds, "runs": w.runs, "points": w.points,
         "own": {f"{c} {a}": {str(k): v for k, v in d.items()} for (c, a), d in w.own.items()},
         "written": {f"{gc.cell} {a}": {str(p): {n: t.at(*p) for n, t in tabs.items()}
                                        for p in w.own[(gc.cell, a)]}
                     for gc in GATES for a, tabs in written_tables_of(lib, gc, where).items()},
         "pin_caps_own_pf": w.pin_caps,
         "pin_caps_written_pf": {gc.cell: {p: _written_cap(lib, gc.cell, p) for p in gate_pins(gc)}
                                 for gc in GATES}}, indent=1, default=str))
    return w


@dataclass
class WrittenLib:
    product: Product
    run: str
