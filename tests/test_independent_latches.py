"""Independent cross-checks of the two latches and the clock gate.

sky130_fd_sc_hd__dlxtp_1 (latch, transparent while GATE is high), dlrtp_2 (the same with
an asynchronous reset RESET_B) and dlclkp_1 (integrated clock gate: its latch is
transparent while CLK is low, GCLK = CLK and the latched enable), bench specification,
section 2, at corner nominal, extracted view, continuous model set.

"Independent" as in tests/test_independent.py, whose helpers this module uses: nothing
here goes through the product's code path and nothing is imported from omen_strike. The
module makes its own Magic extraction of each cell (tests/cases/independent/
extract_cell.tcl), reads its own storage-node lists (tests/cases/independent/
<cell>_storage_nodes.toml, labelled by reading the kit netlist), reads the kit's tt
Liberty with liberty-parser, and runs the ngspice executable in batch mode (one run
folder and one thread per process) on decks written for these tests
(tests/cases/independent/: control_head.sp with latch_strike_run.sp, clock_arc_run.sp,
async_arc_run.sp, comb_arc_run.sp and
pin_charge_run.sp).

Its own reading of bench specification, sections 5.2 and 5.4 (the instants are in
gate_strike_times): a 4 ns clock (GATE of a latch, CLK of the clock gate) of duty 0.5
with 50 ps linear ramps, low at the start, whose 50 % crossings rise at 2, 6, 10 ns and
fall at 4, 8 ns; the stored value on D (latches) or GATE (the clock gate: the latched
enable; GATE at 1 makes GCLK pulse); RESET_B at 1; 2 fF on the output. A latch is
initialised by its transparent phase 2..4 ns, struck in the middle of the opaque phase
4..6 ns and read where GATE starts to rise at its end (5.975 ns), or struck in the middle
of the transparent phase 6..8 ns and read at the end of the opaque phase that follows it
(9.975 ns). The clock gate is initialised by its transparent phase 0..2 ns, struck in the
middle of the CLK-high phase 2..4 ns and read on GCLK where CLK starts to fall at its end
(3.975 ns), or struck in the middle of the CLK-low phase 4..6 ns and read on GCLK in the
middle of the next CLK-high phase (7 ns).

What is compared, from `report --format json` of the `latches` workspace of
tests/conftest.py (each cell's deck-sanity rows from the run that measured it, see
gate_report): per cell and stored state the least Qcrit (own strikes at 0.97 x and
1.03 x of it), every strike reported as "no upset up to 200 fC" (an own strike at
200 fC), each cell's worst entry, and every extracted-view deck-sanity row and summary row
of each arc: GATE->Q and D->Q rise and fall (latches; D->Q through the open latch, GATE
held high), RESET_B->Q fall (dlrtp_2, clear), CLK->GCLK rise and fall (dlclkp_1, GATE
at 1). From `report --format lib --run R` of the same workspace (R the eight-cell run):
the three cells' tables at five grid points, pin capacitances, latch and clock-gating
groups, arc types and senses, Qcrit attributes, header and other entries (section 5 of
this module). Each comparison is shown to reject planted figures and to give exactly one
problem when one item of several is wrong. docs/independent-checks.md lists each check, its
tolerance and what one run gave.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from conftest import LATCHES, run_cli
from test_independent import (
    CONTROL_END, CORNER, NAMES, SEARCH_LIMIT_FC, STRIKE_MODEL_SET, STRIKE_TMAX_S, SUPPLIES,
    TABLES, TAU_F, TAU_R, THRESHOLDS, TIMING_EDGE_FACTORS, TIMING_REL, TWO_EDGE_MEAS, VDD,
    AsyncArc, CellCase, ControlRun, Copy, IndependentError, KitCellNames, Node, OwnDecks,
    OwnRuns, Product, Strike, agree, agree_but_listed_undecided, assert_new_problems,
    async_arc_run, case_circuit, case_rows, case_text, check_arc_rows_moved,
    check_coverage_planted, check_least_qcrit, check_node_levels, check_node_list_garbled,
    check_node_list_planted, check_nodes_in_netlists, check_own_extractions,
    check_summary_planted, check_synthetic_summary_gates, check_times2_and_edges_planted,
    check_worst_planted, clock_arc_run, control_deck, control_timing_values, fill,
    full_ramp_s, _g, greatest, group_one, kit_cells_lib, kit_netlist, listed_undecided,
    max_for_min_rows, more_coverage_problems, more_own_errors, more_sanity_problems,
    more_sanity_rows, more_summary_problems, more_summary_rows, no_upset_problems, one,
    one_sanity_row_wrong, own_qcrit_problems, own_strike, parse_control_meas, pin_sources,
    plain, product_of, _pwl, q_arc, qcrit_plan, qcrit_problems, read_nodes, read_table,
    report_node_list_problems, run_own_cells, settle_s, step_s, strike_circuit, strike_key,
    strike_values, subckt_of, synthetic_rows, _table, two_edge_levels, _v, with_measured,
    worst_problems, write_own_summary, PIN_CAP_REL, SAME_REL, Table, header_problems,
    header_thresholds, kit_liberty, liberty_header_text, other_entry_problems, parse_liberty_text,
    pin_cap_problems, qcrit_attr, qcrit_attr_problems, rel_err, run_ngspice, written_points,
    written_timing_problems, _in_cell, _reparse, _swap, ngspice_procs,
)
import time
from concurrent.futures import ThreadPoolExecutor


# ---------------------------------------------------------------------------------------
# The cells, as this module reads bench specification, sections 2 and 5.2, and the kit's
# Liberty (written here, not read from the product's configuration)

@dataclass(frozen=True)
class GateArc:
    """An arc to the cell's output: `related` moves, the output follows."""
    related: str
    output: str
    timing_type: str        # the kit's timing group: rising_edge, combinational or clear
    kind: str               # the own run: "enable" (clock_arc_run.sp), "comb"
                            # (comb_arc_run.sp) or "async" (async_arc_run.sp)
    tables: tuple = TABLES

    @property
    def arc(self) -> str:
        return f"{self.related}->{self.output}"


@dataclass(frozen=True)
class GateCase(KitCellNames):
    """A latch or the clock gate: its enable pin (`clock_pin`) and the level at which its
    loop is transparent, the pin that carries the stored value, the sampled output, the
    pins tied for bench specification, section 5.2, and its arcs."""
    cell: str
    family: str                 # "latch" | "clock gate"
    clock_pin: str
    transparent_while: int      # the clock pin's level at which the loop is written
    data_pin: str               # D of a latch; GATE of the clock gate (the enable)
    output: str
    arc_specs: tuple
    ties: tuple = ()

    @property
    def arcs(self) -> tuple:
        return tuple(a.arc for a in self.arc_specs)

    def arc_spec(self, arc: str) -> GateArc:
        for a in self.arc_specs:
            if a.arc == arc:
                return a
        raise IndependentError(f"{self.cell}: no arc {arc!r} (arcs: {', '.join(self.arcs)})")

    def arc_tables_wanted(self, arc: str) -> tuple:
        return self.arc_spec(arc).tables

    def cell_case(self) -> CellCase:
        """The latch as tests/test_independent.py's CellCase (the enable's rising edge as the
        clock edge that opens it), for its GATE->Q and asynchronous runs."""
        if self.family != "latch" or self.transparent_while != 1 or self.data_pin != "D" \
                or self.output != "Q":
            raise IndependentError(f"{self.cell}: only a latch open while its enable is high "
                                   "with D and Q runs the clock-arc and asynchronous decks")
        return CellCase(self.cell, self.clock_pin, "rising", ties=self.ties,
                        async_arcs=tuple(AsyncArc(a.related, a.timing_type, "fall")
                                         for a in self.arc_specs if a.kind == "async"))


CLEAR_TABLES = (NAMES[("fall", "delay")], NAMES[("fall", "transition")])
GATES = (
    GateCase("sky130_fd_sc_hd__dlxtp_1", "latch", "GATE", 1, "D", "Q",
             (GateArc("GATE", "Q", "rising_edge", "enable"), GateArc("D", "Q", "combinational", "comb"))),
    GateCase("sky130_fd_sc_hd__dlrtp_2", "latch", "GATE", 1, "D", "Q",
             (GateArc("GATE", "Q", "rising_edge", "enable"), GateArc("D", "Q", "combinational", "comb"),
              GateArc("RESET_B", "Q", "clear", "async", CLEAR_TABLES)),
             ties=(("RESET_B", 1),)),
    GateCase("sky130_fd_sc_hd__dlclkp_1", "clock gate", "CLK", 0, "GATE", "GCLK",
             (GateArc("CLK", "GCLK", "combinational", "comb"),)),
)
GATE_BY_CELL = {c.cell: c for c in GATES}
OUTPUT_LOAD_F = 2e-15               # bench specification, section 5.2

# Strikes (bench specification, sections 5.2 to 5.4): the clock source below has 50 %
# crossings rising at 2, 6, 10 ns and falling at 4, 8 ns (50 ps linear ramps).
PERIOD_S, HALF_S, RAMP_S = 4e-9, 2e-9, 50e-12
STRIKE_CLOCK = f"PULSE(0 {_g(VDD)} 1.975n 50p 50p 1.95n 4n)"
STRIKE_STOP_AFTER_S = 50e-12        # each strike's transient ends 50 ps after its reading
# Combinational runs: the driven pin first makes an initialising pulse (50 ps ramps, rising
# at 0.2 ns, falling 0.5 ns later), then stays low for at least half a clock period of
# section 5.2 (and until the output has settled) before its measured rising edge. Runs of
# 2026-12-17 (own decks, dlclkp_1 CLK->GCLK at 0.01 ns, 0.0005 pF): starting the rising
# edge from the operating point instead gave a rise delay 0.7 % longer (92.95 ps against
# 92.28 ps with the pulse 2 ns before; 92.12 ps at 0.5 ns, 92.36 ps at 4 ns): the NAND's
# inner node (a_1042_47#) sits higher at the operating point than after a CLK-high phase.
# The same pulse on D makes the latches' D->Q rise delays 0.1 % to 0.8 % shorter than with
# D rising from the operating point (docs/independent-checks.md, "Found").
COMB_INIT_S = 0.2e-9
COMB_INIT_HIGH_S = 0.5e-9
COMB_LOW_S = HALF_S


def clock_level(t: float) -> float:
    """The strike clock's voltage at t (the PULSE of STRIKE_CLOCK)."""
    if t < 1.975e-9:
        return 0.0
    x = (t - 1.975e-9) % PERIOD_S
    if x < RAMP_S:
        return VDD * x / RAMP_S
    if x < RAMP_S + 1.95e-9:
        return VDD
    if x < 2 * RAMP_S + 1.95e-9:
        return VDD * (1 - (x - RAMP_S - 1.95e-9) / RAMP_S)
    return 0.0


def gate_strike_times(case: GateCase, node: Node, phase: str) -> tuple[float, float]:
    """(t0, sampling instant) of a strike at `node` in its loop's `phase` (bench
    specification, section 5.4, as this module reads it). The clock's phases run between
    its 50 % crossings: [0, 2] ns low, [2, 4] high, [4, 6] low, [6, 8] high, [8, 10] low.

    - latch (transparent while the clock is high): [2, 4] initialises it; opaque strike in
      the middle of [4, 6], read where the clock starts to rise at its end (6 ns - half a
      ramp); transparent strike in the middle of [6, 8], read at the end of the opaque
      phase that follows it (10 ns - half a ramp).
    - clock gate (transparent while CLK is low): [0, 2] initialises it; opaque strike in
      the middle of [2, 4], GCLK read where CLK starts to fall at its end (4 ns - half a
      ramp); transparent strike in the middle of [4, 6], GCLK read in the middle of the
      next CLK-high phase [6, 8] (7 ns)."""
    if node.opaque_while_clk != 1 - case.transparent_while:
        raise IndependentError(f"{case.cell}: node {node.name} is opaque while {case.clock_pin} "
                               f"is {node.opaque_while_clk}; the cell's loop is transparent while "
                               f"it is {case.transparent_while}")
    return gate_phase_times(case, phase)


def gate_phase_times(case: GateCase, phase: str) -> tuple[float, float]:
    """(t0, sampling instant) of a strike in the cell's loop's `phase` (gate_strike_times)."""
    if case.family == "latch" and case.transparent_while == 1:
        times = {"opaque": (2.5 * HALF_S, 3 * HALF_S - RAMP_S / 2),
                 "transparent": (3.5 * HALF_S, 5 * HALF_S - RAMP_S / 2)}
    elif case.family == "clock gate" and case.transparent_while == 0:
        times = {"opaque": (1.5 * HALF_S, 2 * HALF_S - RAMP_S / 2),
                 "transparent": (2.5 * HALF_S, 3.5 * HALF_S)}
    else:
        raise IndependentError(f"{case.cell}: no strike instants for a {case.family} transparent "
                               f"while {case.clock_pin} is {case.transparent_while}")
    if phase not in times:
        raise IndependentError(f"strike phase {phase!r} is not opaque or transparent")
    return times[phase]


SAMPLE_RULES = {
    ("latch", "opaque"): "the end of the opaque phase in which the strike lands (where the "
                         "enable starts to open the latch again)",
    ("latch", "transparent"): "the end of the opaque phase that follows the transparent phase "
                              "of the strike (where the enable starts to open the latch again)",
    ("clock gate", "opaque"): "GCLK where CLK starts to fall at the end of the CLK-high phase of "
                              "the strike",
    ("clock gate", "transparent"): "GCLK in the middle of the CLK-high phase after the CLK-low "
                                   "phase of the strike",
}


# ---------------------------------------------------------------------------------------
# Node lists

def load_gate_nodes(path: Path, case: GateCase) -> dict:
    """{name: Node} from the node list of a latch or the clock gate: the two nodes of its
    one loop (latch "latch"), opaque at the level of the clock pin opposite to the one at
    which the cell is transparent, partners of each other, of opposite levels."""
    def entry_problem(i, node, nodes):
        if node.latch != "latch" or node.level not in ("Q", "not Q") or node.name in nodes:
            return (f"node {i} ({node}) is not a node of the cell's one loop (latch \"latch\") "
                    "with a level and a new name")
        if node.opaque_while_clk != 1 - case.transparent_while:
            return (f"node {node.name} opaque while {case.clock_pin} is {node.opaque_while_clk}; "
                    f"the loop is opaque while it is {1 - case.transparent_while}")
        return None
    return read_nodes(path, lambda d: d.get("cell") == case.cell and d.get("clock_pin") == case.clock_pin
                      and d.get("transparent_while") == case.transparent_while,
                      f"{case.cell}, transparent while {case.clock_pin} is {case.transparent_while}",
                      entry_problem, 2, "a latch loop", "the loop")


def gate_nodes(case: GateCase, path: Path | None = None) -> dict:
    return load_gate_nodes(path or case.node_file, case)


# ---------------------------------------------------------------------------------------
# The kit's tables

def _attr(group, name: str):
    vals = group.get_attributes(name)
    return plain(vals[0]) if vals else None


def gate_kit_tables(lib, case: GateCase, where: str) -> dict:
    """{arc: {table name: Table}} of the kit's Liberty for every arc of the case: the
    timing group of the arc's output related to its pin, of its timing type."""
    out = {}
    for a in case.arc_specs:
        g = q_arc(lib, case.cell, where, a.related, a.timing_type, pin=a.output)
        out[a.arc] = {n: read_table(lib, g, n, f"{where} cell {case.cell} {a.arc} {n}") for n in a.tables}
    return out


# ---------------------------------------------------------------------------------------
# Circuits and runs

def gate_sources(case: GateCase, ports: list[str], family: str, pin: str | None = None,
                 held_pwl: bool = False) -> list[str]:
    """Sources of every input port. family "strike": the clock pin the strike clock, the
    data pin DC (each run sets the stored value), ties DC. family "comb": `pin` a PWL
    (each run sets it), the other of the clock and data pins held at vdd (a latch's GATE
    open; the clock gate's GATE at 1; with `held_pwl` a PWL at vdd that a later run of the
    deck may alter), ties DC."""
    missing = [p for p in (case.clock_pin, case.data_pin, case.output) if p not in ports]
    if missing:
        raise IndependentError(f"{case.cell}: kit ports {' '.join(ports)} lack {' '.join(missing)}")
    if family == "comb" and pin not in (case.clock_pin, case.data_pin):
        raise IndependentError(f"{case.cell}: a combinational run drives the clock or data pin, "
                               f"not {pin!r}")
    if family not in ("strike", "comb"):
        raise IndependentError(f"{case.cell}: no sources for run family {family!r}")

    def source(p, net):
        if family == "strike" and p == case.clock_pin:
            return f"V{net} {net} 0 {STRIKE_CLOCK}"
        if family == "strike" and p == case.data_pin:
            return f"V{net} {net} 0 0"
        if family == "comb" and p == pin:
            return f"V{net} {net} 0 PWL(0 0 1 0)"
        if family == "comb" and p in (case.clock_pin, case.data_pin):
            return f"V{net} {net} 0 PWL(0 {_g(VDD)} 1 {_g(VDD)})" if held_pwl else f"V{net} {net} 0 {_g(VDD)}"
        return None
    return pin_sources(case, ports, (case.output,), source)


def gate_circuit(case: GateCase, ports: list[str], subckt: str, family: str,
                 pin: str | None = None, extra_ports: list[str] = (), held_pwl: bool = False) -> str:
    lines = gate_sources(case, ports, family, pin, held_pwl)
    lines.append(" ".join(["X1", *(p.lower() for p in ports), *extra_ports, subckt]))
    lines.append(f"CL {case.output.lower()} 0 {_g(OUTPUT_LOAD_F)}")
    return "\n".join(lines)


def gate_strike_circuit(case: GateCase, ports: list[str], subckt: str, node_index: dict) -> str:
    return strike_circuit(case, ports, subckt, node_index, gate_circuit)


def gate_strike_run(case: GateCase, node_index: dict, c: Copy) -> ControlRun:
    """latch_strike_run.sp: one strike (every strike source set: the struck one to its
    amplitude, the others to 0), the output read at the cell's sampling instant."""
    t0, t_sample = gate_phase_times(case, c.phase)
    if not math.isclose(t0, c.t0, rel_tol=1e-12):
        raise IndependentError(f"{case.cell} {c.label}: t0 {c.t0} is not the {c.phase} strike "
                               f"instant {t0}")
    tstop = t_sample + STRIKE_STOP_AFTER_S
    v = {**strike_values(node_index, c), "DATA_PIN": case.data_pin, "DATA_NET": case.data_pin.lower(),
         "OUTPUT": case.output, "OUTPUT_NET": case.output.lower(), "T_SAMPLE": _g(t_sample),
         "SAMPLE_RULE": SAMPLE_RULES[(case.family, c.phase)], "TSTOP": _g(tstop)}
    block = fill(case_text("latch_strike_run.sp"), v, f"latch_strike_run.sp ({case.short} {c.label})")
    return ControlRun("strike", c.label, block, [f"{n}_{c.label}" for n in ("vn", "vq", "qi")],
                      tstop / STRIKE_TMAX_S, (c.node, c.state, c.phase), {"copy": c, "t_sample": t_sample})


def comb_arc_run(case: GateCase, arc: GateArc, label: str, tr_ns: float, ld_pf: float, th: dict,
                 kit: dict, key: tuple) -> ControlRun:
    """comb_arc_run.sp for one point of a combinational arc: after an initialising pulse
    of the pin (50 ps ramps) and at least half a clock period low, the pin rises with the
    table's ramp (the output rises), then, the output settled, falls with it (the output
    falls). Waits and largest step as for the four flip-flops (settle_s, step_s)."""
    rr, rf = full_ramp_s(tr_ns, th, "rise"), full_ramp_s(tr_ns, th, "fall")
    s = settle_s(case, kit, [arc.arc], tr_ns, ld_pf)
    f = RAMP_S
    ti0, ti1 = COMB_INIT_S, COMB_INIT_S + COMB_INIT_HIGH_S
    ta0 = ti1 + f + max(s, COMB_LOW_S)
    tb0 = ta0 + rr + s
    tstop = tb0 + rf + s
    held = {"latch": f"{case.clock_pin} held at {_g(VDD)} V (the latch open)",
            "clock gate": f"{case.data_pin} held at {_g(VDD)} V (the enable at 1)"}[case.family]
    ties = "; ".join(f"{p} at {_g(VDD * v)} V" for p, v in case.ties)
    tmax = step_s(kit[arc.arc], tr_ns, ld_pf)
    v = {"K": label, "ARC": arc.arc, "TR_NS": _g(tr_ns), "RAMP_RISE": _g(rr), "RAMP_FALL": _g(rf),
         "LOAD_F": _g(ld_pf * 1e-12), "HELD": held + (f"; {ties}" if ties else "") + ".",
         "PIN": arc.related, "PIN_NET": arc.related.lower(), "OUTPUT": arc.output,
         "OUTPUT_NET": arc.output.lower(), "T_INIT": _g(ti0), "TA0": _g(ta0), "TB0": _g(tb0),
         "PIN_PWL": _pwl([(0, 0.0), (ti0, 0.0), (ti0 + f, VDD), (ti1, VDD), (ti1 + f, 0.0), (ta0, 0.0),
                          (ta0 + rr, VDD), (tb0, VDD), (tb0 + rf, 0.0)]),
         "TSTOP": _g(tstop), "T_END": _g(tstop - 1e-12), "TMAX": _g(tmax),
         "V_IN_RISE": _v(th, "input_threshold_pct_rise"), "V_IN_FALL": _v(th, "input_threshold_pct_fall"),
         **two_edge_levels(th)}
    block = fill(case_text("comb_arc_run.sp"), v, f"comb_arc_run.sp ({case.short} {label})")
    names = [f"{n}_{label}" for n in TWO_EDGE_MEAS]
    # read as a clock-arc run: the output low before edge A, high before edge B, low at the end
    return ControlRun("clock", label, block, names, tstop / tmax, key,
                      {"th": th, "tstop": tstop, "tmax": tmax, "ta0": ta0, "tb0": tb0, "arc": arc})


# ---------------------------------------------------------------------------------------
# Which report rows are checked

def gate_sanity_rows(report: dict, view: str | None = None) -> list[dict]:
    return more_sanity_rows(report, view, GATE_BY_CELL)


def gate_summary_rows(report: dict, view: str | None = None) -> list[dict]:
    return more_summary_rows(report, view, GATE_BY_CELL)


def quiet_rows(rows: list[dict]) -> list[dict]:
    """The rows reported as no upset up to the search limit, in (node, state, phase) order."""
    return sorted((r for r in rows if r["status"] == "no_upset_to_limit"), key=strike_key)


def sanity_problems(rows, own, kit, rel=TIMING_REL):
    return more_sanity_problems(rows, own, kit, rel, cells=GATE_BY_CELL)


def coverage_problems(rows, kit):
    return more_coverage_problems(rows, kit, cells=GATE_BY_CELL)


def own_errors(rows, own, kit):
    return more_own_errors(rows, own, kit, cells=GATE_BY_CELL)


def summary_problems(summary, rows, errs, rel=TIMING_REL):
    return more_summary_problems(summary, rows, errs, rel, cells=GATE_BY_CELL)


# ---------------------------------------------------------------------------------------
# The fixture: every own run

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


@pytest.fixture(scope="module")
def lat_product(latches, tmp_path_factory) -> Product:
    """The report of the `latches` workspace of tests/conftest.py (gate_report)."""
    return gate_report(latches, tmp_path_factory.mktemp("independent-latches-product"))


@pytest.fixture(scope="module")
def lat(lat_product, tmp_path_factory) -> Lat:
    return run_latches(lat_product.report, tmp_path_factory.mktemp("independent-latches").resolve())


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


def gate_strike_t0(gc: GateCase, node: Node, phase: str) -> float:
    return gate_strike_times(gc, node, phase)[0]


def gate_timing_run(gc: GateCase, arc: str, label: str, tr_ns: float, ld_pf: float, th: dict,
                    kit: dict, key: tuple) -> ControlRun:
    """The run of one point of an arc: GATE->Q by clock_arc_run.sp and RESET_B->Q by
    async_arc_run.sp (the latch as a CellCase), a combinational arc by comb_arc_run.sp."""
    spec = gc.arc_spec(arc)
    if spec.kind == "enable":
        return clock_arc_run(gc.cell_case(), label, tr_ns, ld_pf, th, kit, key)
    if spec.kind == "async":
        return async_arc_run(gc.cell_case(), AsyncArc(spec.related, spec.timing_type, "fall"),
                             label, tr_ns, ld_pf, th, kit, key)
    return comb_arc_run(gc, spec, label, tr_ns, ld_pf, th, kit, key)


def gate_timing_circuit(gc: GateCase, ports: list[str], subckt: str, arc: str) -> str:
    spec = gc.arc_spec(arc)
    if spec.kind == "enable":
        return case_circuit(gc.cell_case(), ports, subckt, "clock")
    if spec.kind == "async":
        return case_circuit(gc.cell_case(), ports, subckt, "async", pin=spec.related)
    return gate_circuit(gc, ports, subckt, "comb", pin=spec.related)


GATE_DECKS = OwnDecks(gate_nodes, gate_strike_t0, gate_strike_run, gate_strike_circuit,
                      gate_kit_tables, gate_timing_run, gate_timing_circuit, gate_plan)


def run_latches(rep: dict, base: Path) -> Lat:
    """Every own run of the three cells for the report `rep`, in run folders under `base`
    (run_own_cells). The timing runs need the report's extracted deck_sanity rows of every
    arc; without them they are not made and Lat.timing_missing says why (each timing test
    then fails); a row of an arc the cell has not is left to the row checks."""
    m = run_own_cells(Lat, rep, base, GATES, GATE_DECKS, strict=False)
    _write_summary(m, rep)
    return m


def _write_summary(m: Lat, rep: dict) -> None:
    """The own figures of this run, for docs/independent-checks.md (into the run folder)."""
    def entry(r, cp):
        return {"row": None if r is None else strike_key(r), "node": cp.node, "state": cp.state,
                "phase": cp.phase, "reported_fc": None if r is None else r["qcrit_fc"],
                "status": None if r is None else r["status"]}
    write_own_summary(m, gate_sanity_rows(rep, "extracted"), gate_summary_rows(rep), entry,
                      timing_missing=m.timing_missing)


REF_RAIL_FRACTION = 0.05            # the output with no charge: within 5 % of vdd of its rail
REF_CHARGE_FC = 1e-3                # and at most this much charge seen going in


def reference_problems(what: str, state: int, s: Strike) -> list[str]:
    """A transient with no charge: the output at the sampling instant is the stored value
    (within REF_RAIL_FRACTION of vdd of its rail) and no charge went in. One problem."""
    out = []
    ok = s.vq > (1 - REF_RAIL_FRACTION) * VDD if state == 1 else s.vq < REF_RAIL_FRACTION * VDD
    if not (math.isfinite(s.vq) and ok):
        out.append(f"output {s.vq:.4f} V with no charge, the stored value is {state}")
    if s.q_fc != 0 or not abs(s.injected_fc) <= REF_CHARGE_FC:
        out.append(f"{s.injected_fc:.4g} fC went in with {s.q_fc:g} fC set (none wanted)")
    return [f"{what}: " + "; ".join(out)] if out else []


def need_timing(m: Lat) -> None:
    """The timing checks cannot be made without the report's rows of every arc: fail."""
    if m.timing_missing:
        raise IndependentError("; ".join(m.timing_missing))


def gate_qcrit_problems(m: Lat, replace: dict | None = None) -> list[str]:
    """own_qcrit_problems of the three cells (a cell has one loop: the problems name no
    latch)."""
    return own_qcrit_problems(m, GATE_BY_CELL, replace, name_latch=False)


def gate_no_upset_problems(m: Lat, replace: dict | None = None) -> list[str]:
    """Every row reported as no upset up to 200 fC against its own strike at 200 fC;
    `replace` {(cell, label): (status, strike label)} plants a row's status or strike."""
    out = []
    for c in GATE_BY_CELL:
        for i, r in enumerate(m.quiet[c]):
            status, label = (replace or {}).get((c, f"n{i}"), (r["status"], f"n{i}"))
            out += no_upset_problems(f"{c} {r['node']} state {r['state']} {r['phase']}", status,
                                     own_strike(m, c, label))
    return out


# ---------------------------------------------------------------------------------------
# 1. Extraction, node lists, the strikes' node levels and the observation instants

def test_latch_extractions_have_the_parasitics(lat):
    """Each own Magic run (the module's script, the kit's layout copied into its folder)
    wrote a netlist with the kit's ports and number of devices, ad/as/pd/ps on every
    device, wiring capacitors and no resistors (bench specification, section 8.1)."""
    check_own_extractions(lat.extracted)
    assert set(lat.extracted) == set(GATE_BY_CELL) == set(LATCHES)


def test_latch_node_lists_in_kit_netlist_and_extraction(lat):
    check_nodes_in_netlists(lat)


def test_latch_report_strikes_use_the_node_lists(lat_product, lat):
    """Per cell, the report strikes both nodes of the own list in both stored states and
    both phases, once each, with latch "latch" (bench specification, section 5.3)."""
    agree(report_node_list_problems(lat_product.report, lat.nodes))


def test_latch_node_list_problems_planted(lat_product, lat):
    """Rows labelled master, one row gone, one row twice, a row of another cell's list."""
    for c in lat.nodes:
        assert len(case_rows(lat_product.report, c)) == 8, c
    check_node_list_planted(lat_product.report, lat.nodes, lambda r: dict(r, latch="master"),
                            GATES[0].cell, GATES[2].cell)


def test_latch_node_levels_follow_the_node_lists(lat):
    """At the strike instant every struck node sits at the level its node list gives it
    for the stored state, so each strike pushes into a 0 or pulls out of a 1."""
    n_per_cell = {c: 4 + 2 * len(PLANTS) + len(lat.quiet[c]) + 1 + 4 for c in GATE_BY_CELL}
    assert len(lat.strikes) == sum(n_per_cell.values())
    check_node_levels(lat)


def test_latch_output_with_no_charge_is_the_stored_state(lat):
    """A run with no charge, per cell, stored state and phase: the output at the sampling
    instant is the stored value (within 5 % of vdd of its rail), the value an upset is
    judged against (bench specification, section 5.4), and no charge went in."""
    problems = []
    for c in GATE_BY_CELL:
        assert set(lat.refs[c]) == {(s, ph) for s in (0, 1) for ph in ("opaque", "transparent")}
        for (s, ph), label in sorted(lat.refs[c].items()):
            problems += reference_problems(f"{c} state {s} {ph}", s, own_strike(lat, c, label))
    agree(problems)


def test_reference_gate_edges():
    """The no-charge check just inside and just outside 5 % of vdd of each rail and of
    0.001 fC of charge, and with a charge set or a reading not a number."""
    lo_in, lo_out = 0.999 * REF_RAIL_FRACTION * VDD, 1.001 * REF_RAIL_FRACTION * VDD

    def s(vq, inj=0.0, q=0.0):
        return Strike(q_fc=q, push=False, state=0, vq=vq, vn=0.0, injected_fc=inj)
    assert reference_problems("x", 0, s(lo_in)) == [] and reference_problems("x", 1, s(VDD - lo_in)) == []
    assert len(reference_problems("x", 0, s(lo_out))) == 1
    assert len(reference_problems("x", 1, s(VDD - lo_out))) == 1
    assert len(reference_problems("x", 1, s(lo_in))) == 1            # the other state's value
    for inj, ok in ((0.999 * REF_CHARGE_FC, True), (-0.999 * REF_CHARGE_FC, True),
                    (1.001 * REF_CHARGE_FC, False), (-1.001 * REF_CHARGE_FC, False),
                    (float("nan"), False)):
        assert (reference_problems("x", 0, s(0.0, inj)) == []) is ok, inj
    assert len(reference_problems("x", 0, s(0.0, q=1.0))) == 1
    assert len(reference_problems("x", 0, s(float("nan")))) == 1


# ---------------------------------------------------------------------------------------
# 2. Qcrit, the rows of no upset up to 200 fC, the worst entries

def test_latch_qcrit_least_per_state_agree(lat):
    """Per cell and stored state, the report's least Qcrit: no upset at 0.97 x, upset at
    1.03 x (own extraction, node list and decks), the injected charge within 0.5 %."""
    check_least_qcrit(lat, gate_qcrit_problems)


def test_latch_qcrit_planted_rejected(lat):
    """Per cell: the least Qcrit times 2, the two stored states' least Qcrit swapped, the
    greatest upset Qcrit given for the least: each rejected (own strikes at 0.97 x and
    1.03 x of the planted figure); each planted among the 6 checked rows of the three
    cells gives exactly one problem more (the swap: one per row), naming the row."""
    base = gate_qcrit_problems(lat)
    for c in GATE_BY_CELL:
        pl = lat.planted[c]
        for name, want in (("times2", "too high"), ("swap_worst", "too high"),
                           ("swap_other", "too low"), ("max_for_min", "too high")):
            r, q = pl[name]
            p = qcrit_problems(name, q, own_strike(lat, c, f"pb_{name}"), own_strike(lat, c, f"pa_{name}"))
            assert len(p) == 1 and want in p[0], (c, name, q, p)
            got = gate_qcrit_problems(lat, replace={(c, r["state"]): (q, f"pb_{name}", f"pa_{name}")})
            new = [x for x in got if x not in base]
            assert len(got) == len(base) + 1 and len(new) == 1, (c, name, got)
            assert new[0].startswith(f"{c} {r['node']} state {r['state']}"), new
        (w, qw), (o, qo) = pl["swap_worst"], pl["swap_other"]
        got = gate_qcrit_problems(lat, replace={(c, w["state"]): (qw, "pb_swap_worst", "pa_swap_worst"),
                                                (c, o["state"]): (qo, "pb_swap_other", "pa_swap_other")})
        assert len(got) == len(base) + 2, (c, got)


def test_latch_no_upset_rows_agree(lat):
    """Every strike reported as no upset up to 200 fC: an own strike at 200 fC does not
    upset (bench specification, section 5.5), with the charge within 0.5 %."""
    assert sum(len(v) for v in lat.quiet.values()) > 0, "the report has no such row to check"
    agree(gate_no_upset_problems(lat))


def test_latch_no_upset_planted_rejected(lat):
    """The claim "no upset up to 200 fC" planted on each cell's least-Qcrit row (its own
    strike at 200 fC upsets) is rejected, alone and in place of a real row among all
    (exactly one problem more, naming the row); a real row given status upset is
    rejected."""
    base = gate_no_upset_problems(lat)
    for c in GATE_BY_CELL:
        w = lat.worst[c]
        p = no_upset_problems("planted", "no_upset_to_limit", own_strike(lat, c, "pn_worst"))
        assert len(p) == 1 and "although reported as no upset" in p[0], (c, p)
        if not lat.quiet[c]:
            continue
        got = gate_no_upset_problems(lat, replace={(c, "n0"): ("no_upset_to_limit", "pn_worst")})
        new = [x for x in got if x not in base]
        assert len(got) == len(base) + 1 and len(new) == 1 and c in new[0], (c, got)
        got = gate_no_upset_problems(lat, replace={(c, "n0"): ("upset", "n0")})
        assert len(got) == len(base) + 1, (c, w, got)


def test_latch_worst_is_least(lat_product):
    """Each cell's worst entry is its upset strike of least Qcrit; planted worst entries
    (a cell's greatest Qcrit, another cell's worst) are rejected."""
    rep = lat_product.report
    strikes = [r for r in rep["strikes"] if r["cell"] in GATE_BY_CELL]
    worst = [w for w in rep["worst"] if w["cell"] in GATE_BY_CELL]
    assert {w["cell"] for w in worst if w["view"] == "extracted"} == set(GATE_BY_CELL)
    agree(worst_problems(strikes, worst))
    check_worst_planted(rep, strikes, worst, GATE_BY_CELL, GATES[0].cell, GATES[2].cell)


# ---------------------------------------------------------------------------------------
# 3. Deck sanity of every arc

def test_latch_deck_sanity_coverage(lat_product, lat):
    """Per cell and arc (GATE->Q, D->Q; RESET_B->Q of dlrtp_2; CLK->GCLK of dlclkp_1): 3 x 3
    points with the kit table's corners per view, a row per table of the arc (four, two
    for RESET_B->Q), both views."""
    need_timing(lat)
    agree(coverage_problems(gate_sanity_rows(lat_product.report), lat.kit))
    assert set(lat.sanity) == {(c.cell, a) for c in GATES for a in c.arcs}
    assert sum(len(v) for v in lat.sanity.values()) == 9 * sum(len(c.arcs) for c in GATES)


def test_latch_deck_sanity_rows_agree(lat_product, lat):
    """Every extracted-view deck_sanity row of the three cells: table_ns against the kit's
    table of its arc, measured_ns against the own run at that point (1 %), error against
    both."""
    need_timing(lat)
    rows = gate_sanity_rows(lat_product.report, "extracted")
    assert len(rows) == sum(len(GATE_BY_CELL[c].arc_tables_wanted(a)) * len(pts)
                            for (c, a), pts in lat.sanity.items())
    agree(sanity_problems(rows, lat.sanity, lat.kit))


def test_latch_deck_sanity_summary_agrees(lat_product, lat):
    """Each extracted-view summary row of the three cells (per cell, arc and edge: 11 rows)
    re-derived from the own figures: its points, medians, limit and verdict. A row whose
    only problem is an undecided verdict stands on the list of unmet figures by name (as
    for the four flip-flops); any other problem fails, and so does a listed row of these
    cells that is decided now."""
    need_timing(lat)
    rows = gate_sanity_rows(lat_product.report, "extracted")
    errs = own_errors(rows, lat.sanity, lat.kit)
    summary = gate_summary_rows(lat_product.report, "extracted")
    assert len(summary) == sum(len(v) for v in errs.values()) == 11
    agree_but_listed_undecided(summary_problems(summary, rows, errs),
                               {i for i in listed_undecided() if any(c in i for c in GATE_BY_CELL)})


def test_latch_deck_sanity_planted_rejected(lat_product, lat):
    """Planted in the three cells' extracted rows: every measured_ns, table_ns or error
    times 2; rise and fall swapped; the greatest input transition's rows given for the
    least; the D->Q rows given to GATE->Q and the other way; the RESET_B->Q rows given to
    D->Q; a row dropped, an arc's rows removed (coverage); one row's measured_ns, table_ns
    or error wrong among all (exactly one problem more, naming cell, arc and point)."""
    need_timing(lat)
    rows = gate_sanity_rows(lat_product.report, "extracted")

    def problems(rs):
        return sanity_problems(rs, lat.sanity, lat.kit)
    base = problems(rows)
    check_times2_and_edges_planted(rows, problems)
    max_for_min, n_moved = max_for_min_rows(rows)
    assert_new_problems(problems, max_for_min, base, n_moved)
    swap = {"D->Q": "GATE->Q", "GATE->Q": "D->Q"}
    assert_new_problems(problems, [dict(r, arc=swap.get(r["arc"], r["arc"])) for r in rows], base,
                        sum(1 for r in rows if r["arc"] in swap))
    check_arc_rows_moved(rows, base, problems, "RESET_B->Q", "D->Q")
    check_coverage_planted(gate_sanity_rows(lat_product.report), lambda rs: coverage_problems(rs, lat.kit),
                           ("CLK->GCLK", "D->Q"))
    one_sanity_row_wrong(rows, base, problems)


def test_latch_deck_sanity_summary_planted_rejected(lat_product, lat):
    """Summary medians doubled, a median replaced by its rows' least absolute error,
    verdicts flipped, a row missing, one signed median wrong (exactly one problem more),
    rise and fall swapped."""
    need_timing(lat)
    rows = gate_sanity_rows(lat_product.report, "extracted")
    errs = own_errors(rows, lat.sanity, lat.kit)
    summary = gate_summary_rows(lat_product.report, "extracted")

    def least_err(s):
        return min(abs(r["error"]) for r in rows if (r["cell"], r["arc"], r["model_set"], r["edge"]) ==
                   (s["cell"], s["arc"], s["model_set"], s["edge"]) and r["quantity"] == "delay")
    least_for_median = [dict(s, median_abs_error=least_err(s)) for s in summary]
    assert len(summary_problems(least_for_median, rows, errs)) == len(summary)
    check_summary_planted(summary, lambda s: summary_problems(s, rows, errs))


# ---------------------------------------------------------------------------------------
# 4. Conditions, decks and gates without the product's report

def test_latch_cases_match_kit():
    """GateCase against the kit: every input pin of the kit netlist has a source in the
    strike and combinational circuits; the kit's Liberty has each arc with its timing type
    and the tables wanted; the latch group's enable (GATE: transparent while high), data_in
    D and clear (!RESET_B, dlrtp_2); the clock gate's latch_posedge cell (its latch
    transparent while CLK is low) with GATE the enable pin and GCLK = CLK * M0; the node
    lists name the same pin and level."""
    kit = kit_cells_lib()
    for gc in GATES:
        ports, _ = subckt_of(kit_netlist(), gc.cell)
        n_inputs = len(ports) - len(SUPPLIES) - 1
        assert len(gate_sources(gc, ports, "strike")) == n_inputs, gc.cell
        for a in gc.arc_specs:
            if a.kind == "comb":
                assert len(gate_sources(gc, ports, "comb", a.related)) == n_inputs, (gc.cell, a)
        tables = gate_kit_tables(kit, gc, "kit")
        assert set(tables) == set(gc.arcs)
        for a in gc.arc_specs:
            assert tuple(tables[a.arc]) == a.tables
        cell = group_one(kit, "cell", gc.cell, "kit")
        if gc.family == "latch":
            latch = group_one(cell, "latch", None, "kit")
            assert one(latch, "enable", "kit").replace(" ", "") == ("GATE" if gc.transparent_while else "!GATE")
            assert one(latch, "data_in", "kit") == gc.data_pin
            clear = [a.related for a in gc.arc_specs if a.kind == "async"]
            assert (_attr(latch, "clear") or "").replace(" ", "") == "".join(f"!{p}" for p in clear)
            assert set(gc.ties) == {(p, 1) for p in clear}
        else:
            assert one(cell, "clock_gating_integrated_cell", "kit") == "latch_posedge"
            assert gc.transparent_while == 0
            gate = group_one(cell, "pin", gc.data_pin, "kit")
            assert one(gate, "clock_gate_enable_pin", "kit") == "true"
            clk = group_one(cell, "pin", gc.clock_pin, "kit")
            assert one(clk, "clock_gate_clock_pin", "kit") == "true"
            out = group_one(cell, "pin", gc.output, "kit")
            assert one(out, "state_function", "kit").replace(" ", "") == f"({gc.clock_pin}*M0)"
        assert len(gate_nodes(gc)) == 2
    d = GATE_BY_CELL["sky130_fd_sc_hd__dlxtp_1"]
    with pytest.raises(IndependentError, match="0 timing groups related to RESET_B of clear"):
        gate_kit_tables(kit, GateCase(d.cell, "latch", "GATE", 1, "D", "Q",
                                      (GateArc("RESET_B", "Q", "clear", "async", CLEAR_TABLES),)), "kit")
    with pytest.raises(IndependentError, match="related to D of rising_edge"):
        gate_kit_tables(kit, GateCase(d.cell, "latch", "GATE", 1, "D", "Q",
                                      (GateArc("D", "Q", "rising_edge", "enable"),)), "kit")
    with pytest.raises(IndependentError, match="no source for input pin RESET_B"):
        gate_sources(GateCase("sky130_fd_sc_hd__dlrtp_2", "latch", "GATE", 1, "D", "Q", ()),
                     subckt_of(kit_netlist(), "sky130_fd_sc_hd__dlrtp_2")[0], "strike")


def test_latch_node_lists_garbled(tmp_path):
    gc = GATE_BY_CELL["sky130_fd_sc_hd__dlclkp_1"]
    good = gc.node_file.read_text()
    assert set(gate_nodes(gc)) == {"a_476_413#", "a_642_307#"}
    for c in GATES:
        assert {n.latch for n in gate_nodes(c).values()} == {"latch"}
    cases = {
        "level": (good.replace("transparent_while = 0", "transparent_while = 1"), "not the node list of"),
        "clock": (good.replace('clock_pin = "CLK"', 'clock_pin = "GATE"'), "not the node list of"),
        "opaque": (good.replace("opaque_while_clk = 1", "opaque_while_clk = 0"), "opaque while CLK is 0"),
        "master": (good.replace('latch = "latch"', 'latch = "master"', 1), "one loop"),
        "partner": (good.replace('partner = "a_642_307#"', 'partner = "a_476_413#"'), "partner"),
        "same level": (good.replace('level = "not Q"', 'level = "Q"'), "partner"),
        "third": (good + '\n[[node]]\nname = "a_27_47#"\nlatch = "latch"\nopaque_while_clk = 1\n'
                  'partner = "a_642_307#"\nlevel = "Q"\n', "3 nodes"),
        "no level": (good.replace('level = "Q"\n', ""), "lacks level"),
        "not toml": (good.replace("cell =", "cell"), "not TOML"),
    }
    check_node_list_garbled(good, cases, lambda p: gate_nodes(gc, p), tmp_path)


def test_latch_strike_instants():
    """The strike instants are mid-phase at the loop's level, and each sampling instant is
    the one of bench specification, section 5.4: a latch where its enable starts to open
    it at the end of the opaque phase of the strike or of the one after; the clock gate
    where CLK starts to fall after a CLK-high strike, and mid-way through the next
    CLK-high phase after a CLK-low strike."""
    eps, tiny = 1e-12, 1e-6

    def at(t, v):
        return abs(clock_level(t) - v) < tiny
    for gc in GATES:
        nodes = gate_nodes(gc)
        for n in nodes.values():
            for ph in ("opaque", "transparent"):
                t0, ts = gate_strike_times(gc, n, ph)
                v = VDD * (gc.transparent_while if ph == "transparent" else 1 - gc.transparent_while)
                assert at(t0, v), (gc.cell, ph)
                # mid-phase: the clock at that level from one ramp after the phase's start to
                # one ramp before its end, and at the other level a ramp outside those
                assert at(t0 - HALF_S / 2 + 2 * RAMP_S, v) and at(t0 + HALF_S / 2 - 2 * RAMP_S, v)
                assert at(t0 - HALF_S / 2 - 2 * RAMP_S, VDD - v) and at(t0 + HALF_S / 2 + 2 * RAMP_S, VDD - v)
                if gc.family == "latch":
                    # opaque (enable low) at the reading, the enable starting to rise there
                    assert at(ts, 0.0) and clock_level(ts + eps) > 0.01, (gc.cell, ph)
                    assert ts - t0 == pytest.approx(HALF_S / 2 if ph == "opaque" else 3 * HALF_S / 2,
                                                    abs=RAMP_S)
                elif ph == "opaque":
                    assert at(ts, VDD) and clock_level(ts + eps) < VDD - 0.01
                    assert ts - t0 == pytest.approx(HALF_S / 2 - RAMP_S / 2)
                else:
                    assert at(ts, VDD) and ts - t0 == pytest.approx(HALF_S)
        with pytest.raises(IndependentError, match="not opaque or transparent"):
            gate_strike_times(gc, next(iter(nodes.values())), "hold")
    for gc, node, want in ((GATES[0], "a_560_47#", [5e-9, 5.975e-9, 7e-9, 9.975e-9]),
                           (GATES[1], "a_711_307#", [5e-9, 5.975e-9, 7e-9, 9.975e-9]),
                           (GATES[2], "a_642_307#", [3e-9, 3.975e-9, 5e-9, 7e-9])):
        got = [t for p in ("opaque", "transparent") for t in gate_strike_times(gc, gate_nodes(gc)[node], p)]
        assert got == pytest.approx(want, rel=1e-12), (gc.cell, got)
    with pytest.raises(IndependentError, match="is opaque while"):
        gate_strike_times(GATES[2], gate_nodes(GATES[0])["a_560_47#"], "opaque")


def test_latch_decks_fill():
    """The strike and combinational runs fill every placeholder: the stored value on D or
    GATE, the output read at the sampling instant, 2 fF on the output; a comb run drives
    its pin with the table's ramps and holds the other pin at vdd; the two-edge and
    asynchronous runs of the latches fill too; a point off the kit's grid raises."""
    tr, ld = [0.01, 0.1, 1.5], [0.0005, 0.01, 0.1]
    th = {n: 50.0 for n in THRESHOLDS}
    th.update(slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
              slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
              slew_derate_from_library=1.0)
    icg, dlr = GATE_BY_CELL["sky130_fd_sc_hd__dlclkp_1"], GATE_BY_CELL["sky130_fd_sc_hd__dlrtp_2"]
    nodes = gate_nodes(icg)
    n = nodes["a_642_307#"]
    t0, _ = gate_strike_times(icg, n, "transparent")
    cp = Copy("b0", n.name, n.latch, 1, "transparent", t0, 10.0, n.holds(1) == 0)
    sr = gate_strike_run(icg, {"a_476_413#": 0, n.name: 1}, cp)
    assert not re.findall(r"\{\{\w+\}\}", sr.block)
    assert "alter vgate dc = 1.8" in sr.block and "FIND v(gclk) AT=7e-09" in sr.block
    assert "alter @i0[exp] = [ 0 0 " in sr.block
    assert f"alter @i1[exp] = [ 0 {-10e-15 / (TAU_F - TAU_R):.9g} 5e-09 5p 5e-09 50p ]" in sr.block
    assert "tran 1p 7.05e-09 0 1p" in sr.block
    ports = subckt_of(kit_netlist(), icg.cell)[0]
    circ = gate_strike_circuit(icg, ports, "c", {"a_476_413#": 0, n.name: 1})
    assert "Vclk clk 0 PULSE(0 1.8 1.975n 50p 50p 1.95n 4n)" in circ and "Vgate gate 0 0" in circ
    assert "CL gclk 0 2e-15" in circ and "VS1 sn1 m1 0" in circ
    with pytest.raises(IndependentError, match="is not the transparent strike instant"):
        gate_strike_run(icg, {n.name: 0}, Copy("x", n.name, n.latch, 1, "transparent", 3e-9, 1.0, False))
    kit = {a.arc: {name: _table(tr, ld, (lambda x, y: 0.3) if name.startswith("cell") else (lambda x, y: 0.05))
                   for name in a.tables} for gc in (icg, dlr) for a in gc.arc_specs}
    run = comb_arc_run(icg, icg.arc_spec("CLK->GCLK"), "p0", 0.1, 0.01, th, kit, ())
    assert not re.findall(r"\{\{\w+\}\}", run.block)
    assert "alter @vclk[pwl] = [ 0 0 2e-10 0 2.5e-10 1.8 7e-10 1.8 7.5e-10 0 2.75e-09 0 2.91666667e-09 1.8" \
        in run.block
    assert "TARG v(gclk)" in run.block and "GATE held at 1.8 V (the enable at 1)" in run.block
    circ = gate_circuit(icg, ports, "c", "comb", pin="CLK")
    assert "Vclk clk 0 PWL(0 0 1 0)" in circ and "Vgate gate 0 1.8" in circ
    dports = subckt_of(kit_netlist(), dlr.cell)[0]
    circ = gate_circuit(dlr, dports, "c", "comb", pin="D")
    assert "Vd d 0 PWL(0 0 1 0)" in circ and "Vgate gate 0 1.8" in circ and "Vreset_b reset_b 0 1.8" in circ
    runs = [comb_arc_run(dlr, dlr.arc_spec("D->Q"), "p0", 1.5, 0.1, th, kit, ()),
            clock_arc_run(dlr.cell_case(), "p1", 0.01, 0.0005, th, kit, ()),
            async_arc_run(dlr.cell_case(), AsyncArc("RESET_B", "clear", "fall"), "p2", 0.1, 0.01, th, kit, ())]
    assert "GATE held at 1.8 V (the latch open); RESET_B at 1.8 V." in runs[0].block
    assert "alter @vgate[pwl]" in runs[1].block and "RISE=1 TD=" in runs[1].block
    assert "alter @vreset_b[pwl]" in runs[2].block
    deck = control_deck(dlr, "t", "continuous", Path("w.sp"), case_circuit(dlr.cell_case(), dports, "c", "clock"), runs)
    assert not re.findall(r"\{\{\w+\}\}", deck) and CONTROL_END in deck
    with pytest.raises(IndependentError, match="not on the kit's table grid"):
        comb_arc_run(dlr, dlr.arc_spec("D->Q"), "p0", 0.2, 0.1, th, kit, ())
    with pytest.raises(IndependentError, match="drives the clock or data pin"):
        gate_circuit(dlr, dports, "c", "comb", pin="RESET_B")
    with pytest.raises(IndependentError, match="only a latch"):
        icg.cell_case()


def test_latch_comb_run_levels():
    """A combinational run's output must be settled low before its rising edge, high
    before its falling edge and low at the end (within 1 % of vdd): just outside fails."""
    th = {n: 50.0 for n in THRESHOLDS}
    th.update(slew_derate_from_library=1.0)
    run = ControlRun("clock", "p0", "", [], 1.0, (), {"th": th})
    base = {"drise_p0": 3e-10, "dfall_p0": 2e-10, "trise_p0": 2e-11, "tfall_p0": 3e-11,
            "qa_p0": 0.0, "qb_p0": VDD, "qz_p0": 0.0}
    assert control_timing_values(base, run)["cell_fall"] == pytest.approx(0.2)
    for name, bad in (("qa_p0", 0.0181), ("qb_p0", VDD - 0.0181), ("qz_p0", 0.0181)):
        with pytest.raises(IndependentError, match="not settled"):
            control_timing_values(dict(base, **{name: bad}), run)


def test_latch_sanity_gates_at_their_limits():
    """Synthetic rows of dlrtp_2 (GATE->Q, D->Q, RESET_B->Q) and dlclkp_1 (CLK->GCLK): rows
    just inside and just outside the 1 % timing tolerance; a row of an arc the cell has
    not; D->Q rows given to GATE->Q; coverage with a row too few; the summary rows."""
    tr, ld = [0.01, 0.1, 1.5], [0.001, 0.01, 0.1]
    dlr, icg = GATE_BY_CELL["sky130_fd_sc_hd__dlrtp_2"], GATE_BY_CELL["sky130_fd_sc_hd__dlclkp_1"]
    kit, own, rows = {}, {}, []
    for gc in (dlr, icg):
        kit[gc.cell] = {}
        for j, spec in enumerate(gc.arc_specs):
            tabs = {n: _table(tr, ld, lambda a, b, k=k, j=j: 0.2 + 0.1 * j + a + 3 * b + 0.01 * k)
                    for k, n in enumerate(spec.tables)}
            kit[gc.cell][spec.arc] = tabs
            own[(gc.cell, spec.arc)], arc_rows = synthetic_rows(gc.cell, spec.arc, tabs, tr, ld,
                                                                (("extracted", 1.03), ("plain", 0.8)))
            rows += arc_rows
    full = {**kit, GATES[0].cell: {}}
    assert sanity_problems(rows, own, full) == []
    cov = coverage_problems(rows, full)
    assert len(cov) == 2 and all(GATES[0].cell in p for p in cov), cov     # dlxtp_1 has no rows
    k = next(i for i, r in enumerate(rows) if r["arc"] == "RESET_B->Q")
    kd = next(i for i, r in enumerate(rows) if r["arc"] == "CLK->GCLK")
    for idx in (k, kd):
        for f, ok in TIMING_EDGE_FACTORS:
            got = sanity_problems([with_measured(r, f) if i == idx else r for i, r in enumerate(rows)], own, full)
            assert (got == []) is ok, (idx, f, got)
            assert ok or len(got) == 1
    got = sanity_problems(rows + [dict(rows[kd], cell=dlr.cell)], own, full)
    assert len(got) == 1 and "not an arc of the checked cells" in got[0], got
    got = sanity_problems(rows + [dict(rows[k], edge="rise")], own, full)
    assert len(got) == 1 and "has no cell_rise table" in got[0], got
    to_gate = [dict(r, arc="GATE->Q") if r["arc"] == "D->Q" and r["view"] == "extracted" else r for r in rows]
    n_d = sum(1 for r in rows if r["arc"] == "D->Q" and r["view"] == "extracted")
    assert len(sanity_problems(to_gate, own, full)) == n_d
    assert coverage_problems([r for i, r in enumerate(rows) if i != k], full) != cov
    ext = [r for r in rows if r["view"] == "extracted"]
    errs = own_errors(ext, own, full)
    check_synthetic_summary_gates(errs, lambda s: summary_problems(s, ext, errs), 7)


def test_latch_strike_output_garbled():
    """A strike deck's output without its end line, with a failed measurement or a missing
    reading fails (parse_control_meas, as for the four flip-flops)."""
    ok = f"vn_b0 = 1.79e+00\nvq_b0 = 1.0e-03\nqi_b0 = 8.5e-15\n{CONTROL_END}\n"
    names = ["vn_b0", "vq_b0", "qi_b0"]
    assert parse_control_meas(ok, names, "d", CONTROL_END)["vq_b0"] == 1e-3
    with pytest.raises(IndependentError, match="did not reach its end"):
        parse_control_meas(ok.replace(CONTROL_END, ""), names, "d", CONTROL_END)
    with pytest.raises(IndependentError, match="missing: vq_b0"):
        parse_control_meas(ok.replace("vq_b0 = 1.0e-03\n", ""), names, "d", CONTROL_END)
    with pytest.raises(IndependentError, match="failed"):
        parse_control_meas(" meas tran vq_b0 find v(q) at=5.975e-09 failed!\n" + ok, names, "d", CONTROL_END)


def test_latch_report_garbled(tmp_path):
    """A report whose strikes of a cell use another model set, name a node not in the own
    list, or hold no upset in one stored state stops the own runs with an error naming it
    (before any ngspice run); rows of an arc missing leave the timing checks failing."""
    gc = GATES[0]
    rows = [{"cell": gc.cell, "corner": CORNER, "view": "extracted", "option_set": "default",
             "sample": None, "model_set": STRIKE_MODEL_SET, "node": n, "latch": "latch", "state": s,
             "phase": ph, "qcrit_fc": 10.0 + s if ph == "opaque" else None,
             "status": "upset" if ph == "opaque" else "no_upset_to_limit"}
            for n in gate_nodes(gc) for s in (0, 1) for ph in ("opaque", "transparent")]
    for k, (planted, msg) in enumerate((
            ([dict(rows[0], model_set="discrete")] + rows[1:], "model set 'discrete'"),
            ([dict(rows[0], node="a_27_47#")] + rows[1:], "node not in the own node list"),
            ([r for r in rows if r["state"] == 0], "no upset strike of .* in stored state 1"))):
        rep = {"strikes": planted, "deck_sanity": [], "deck_sanity_summary": []}
        with pytest.raises(IndependentError, match=msg):
            run_latches(rep, tmp_path / f"r{k}")
        assert not (tmp_path / f"r{k}" / "runs").exists()
    with pytest.raises(IndependentError, match="no extracted deck_sanity rows of x GATE->Q"):
        need_timing(Lat(run_dir=tmp_path, timing_missing=["report: no extracted deck_sanity rows of x GATE->Q"]))
    need_timing(Lat(run_dir=tmp_path))


def test_gate_report_takes_rows_from_the_cells_run(monkeypatch, tmp_path):
    """A cell without deck-sanity rows in the latest run's report takes them (and its
    summary rows) from the report of the run that made its strikes, once per run; a cell
    with rows keeps its own; a strike row naming no run fails."""
    import test_independent_latches as mod
    a, b, c = (g.cell for g in GATES)

    def strike(cell, run):
        return {"cell": cell, "corner": CORNER, "view": "extracted", "option_set": "default",
                "sample": None, "run": run}
    latest = {"strikes": [strike(a, "R0"), strike(b, "R1"), strike(c, "R1")],
              "deck_sanity": [{"cell": a, "tag": "latest"}], "deck_sanity_summary": [{"cell": a, "tag": "latest"}]}
    r1 = {"deck_sanity": [{"cell": x, "tag": "R1"} for x in (a, b, c, "other")],
          "deck_sanity_summary": [{"cell": x, "tag": "R1"} for x in (b, c)]}
    asked = []
    monkeypatch.setattr(mod, "product_of", lambda ws, out, lib=True: Product(ws, json.loads(json.dumps(latest)), None, "", None))
    monkeypatch.setattr(mod, "report_json", lambda ws, *args: asked.append(args) or r1)
    got = gate_report(tmp_path, tmp_path).report
    assert asked == [("--run", "R1")]
    assert [(r["cell"], r["tag"]) for r in got["deck_sanity"]] == [(a, "latest"), (b, "R1"), (c, "R1")]
    assert [(r["cell"], r["tag"]) for r in got["deck_sanity_summary"]] == [(a, "latest"), (b, "R1"), (c, "R1")]
    latest["strikes"][2]["run"] = None
    with pytest.raises(IndependentError, match="names no run"):
        gate_report(tmp_path, tmp_path)


# ---------------------------------------------------------------------------------------
# 5. The written Liberty of the three cells: `report --format lib --run R` of the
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


def kit_at(kit_arc: dict, points) -> dict:
    """The kit's tables of an arc on a grid holding `points` (tr, ld): each value
    interpolated bilinearly between the kit's grid points around it (for the waits and the
    largest step of a run off the kit's grid only; no figure is taken from it)."""
    trs = sorted({a for a, _ in points})
    lds = sorted({b for _, b in points})

    def interp(t: Table, a: float, b: float) -> float:
        def bracket(xs, x):
            if not xs[0] * (1 - SAME_REL) <= x <= xs[-1] * (1 + SAME_REL):
                raise IndependentError(f"{x} is outside the kit's index {xs[0]}..{xs[-1]}")
            i = max(0, min(len(xs) - 2, max(k for k, v in enumerate(xs) if v <= x * (1 + SAME_REL))))
            return i, (x - xs[i]) / (xs[i + 1] - xs[i])
        i, u = bracket(t.tr_ns, a)
        j, w = bracket(t.ld_pf, b)
        v = t.values
        return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j] + (1 - u) * w * v[i][j + 1]
                + u * w * v[i + 1][j + 1])
    return {n: Table(n, trs, lds, [[interp(t, a, b) for b in lds] for a in trs]) for n, t in kit_arc.items()}


PIN_LEAD_S, PIN_TAIL_S, DATA_TAIL_S = 5e-12, 0.1e-9, 0.3e-9


def pin_charge_lines(gc: GateCase, arc: GateArc, run: ControlRun, tr_ns: float, th: dict) -> dict:
    """`meas ... INTEG` lines for the charge each driven pin's source gives over its edges
    in `run` (a window from 5 ps before the ramp to 0.1 ns after it for the clock and the
    asynchronous pin, 0.3 ns for D): {name: (line, pin, edge)}."""
    k, m = run.label, run.meta
    out = {}

    def add(name, pin, edge, t0, ramp, tail):
        src = f"v{pin.lower()}"
        out[f"{name}_{k}"] = (f"meas tran {name}_{k} INTEG i({src}) FROM={_g(t0 - PIN_LEAD_S)} "
                              f"TO={_g(t0 + ramp + tail)}", pin, edge)
    if arc.kind == "enable":
        add("cga", arc.related, "rise", m["ta0"], full_ramp_s(tr_ns, th, "rise"), PIN_TAIL_S)
    elif arc.kind == "async":
        pass                # pin_charge_run: the pin falls and rises in a run of its own
    elif arc.related == gc.clock_pin:
        add("cga", arc.related, "rise", m["ta0"], full_ramp_s(tr_ns, th, "rise"), PIN_TAIL_S)
    else:
        add("cdr", arc.related, "rise", m["ta0"], full_ramp_s(tr_ns, th, "rise"), DATA_TAIL_S)
        add("cdf", arc.related, "fall", m["tb0"], full_ramp_s(tr_ns, th, "fall"), DATA_TAIL_S)
    return out


def pin_charge_run(gc: GateCase, arc: GateArc, run: ControlRun, tr_ns: float, ld_pf: float,
                   th: dict, tmax: float) -> ControlRun | None:
    """pin_charge_run.sp at the point (tr_ns, ld_pf), the last run of a deck of an arc
    (`run` the run before it, whose sources it keeps), for a pin whose two edges the
    timing runs do not make: RESET_B (after the RESET_B->Q run: Q set to 1 by the GATE pulse;
    RESET_B falls with the table's ramp where that run's fell, rises 1 ns after it, window
    to 0.1 ns after each ramp) and the clock gate's GATE (after the CLK->GCLK run, CLK low
    at its end: GATE falls and rises 1 ns apart with the 50 ps ramps of bench specification,
    section 5.2, window to 0.3 ns after each; GCLK stays low). None for other arcs."""
    m = run.meta
    if arc.kind == "async":
        pin, rf, rr, tf0, tail = arc.related, full_ramp_s(tr_ns, th, "fall"), full_ramp_s(tr_ns, th, "rise"), m["tp0"], PIN_TAIL_S
        held = f"D at {_g(VDD)} V, Q set to 1 by the GATE pulse, GATE low after it"
        out_level = 0
    elif gc.family == "clock gate" and arc.related == gc.clock_pin:
        pin, rf, rr, tf0, tail = gc.data_pin, RAMP_S, RAMP_S, m["tstop"], DATA_TAIL_S
        held = f"{gc.clock_pin} low after its pulses"
        out_level = 0
    else:
        return None
    tr0 = tf0 + rf + 1e-9
    tstop = tr0 + rr + 0.5e-9
    k = "c" + run.label
    v = {"K": k, "PIN": pin, "PIN_NET": pin.lower(), "RAMP_FALL": _g(rf), "RAMP_RISE": _g(rr),
         "TF0": _g(tf0), "TR0": _g(tr0), "HELD": held, "TAIL": _g(tail), "OUTPUT": arc.output,
         "OUTPUT_NET": arc.output.lower(),
         "PIN_PWL": _pwl([(0, VDD), (tf0, VDD), (tf0 + rf, 0.0), (tr0, 0.0), (tr0 + rr, VDD)]),
         "LOAD_F": _g(ld_pf * 1e-12), "TSTOP": _g(tstop), "TMAX": _g(tmax), "T_END": _g(tstop - 1e-12),
         "F_FROM": _g(tf0 - PIN_LEAD_S), "F_TO": _g(tf0 + rf + tail),
         "R_FROM": _g(tr0 - PIN_LEAD_S), "R_TO": _g(tr0 + rr + tail)}
    block = fill(case_text("pin_charge_run.sp"), v, f"pin_charge_run.sp ({gc.short} {k})")
    return ControlRun("charge", k, block, [f"{n}_{k}" for n in ("cpf", "cpr", "qz")], tstop / tmax,
                      (), {"pin": pin, "out_level": out_level})


def pin_caps_from(charges: dict) -> dict:
    """{pin: pF} from {(pin, edge): charge (C)}: a rising edge draws charge from its source
    (a negative integral), a falling one gives it back; C = |charge| / vdd, the mean over
    a pin's edges. A wrong sign raises."""
    by: dict = {}
    for (pin, edge), q in charges.items():
        if not math.isfinite(q) or (q < 0) != (edge == "rise") or q == 0:
            raise IndependentError(f"pin {pin} {edge} edge charge {q:.4g} C: wrong sign")
        by.setdefault(pin, []).append(abs(q) / VDD * 1e12)
    return {pin: sum(v) / len(v) for pin, v in by.items()}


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


def written_tables_of(lib, gc: GateCase, where: str) -> dict:
    """{arc: {table: Table}} of the written cell (each arc's group by related pin and timing
    type, as the kit's)."""
    return gate_kit_tables(lib, gc, where)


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


def _written_cap(lib, cell, pin):
    try:
        return float(one(group_one(group_one(lib, "cell", cell, "w"), "pin", pin, "w"), "capacitance", "w"))
    except IndependentError as exc:
        return str(exc)


def gate_pins(gc: GateCase) -> tuple:
    """The input pins whose capacitance the own runs measure: each arc's driven pin (GATE,
    D, RESET_B; CLK of the clock gate) and the clock gate's GATE."""
    pins = [a.related for a in gc.arc_specs] + [gc.clock_pin, gc.data_pin]
    return tuple(dict.fromkeys(pins))


@dataclass
class WrittenLib:
    product: Product
    run: str


@pytest.fixture(scope="module")
def lat_lib(latches, tmp_path_factory) -> WrittenLib:
    """`report --format lib --run R` of the `latches` workspace, R the eight-cell run."""
    run = eight_run(latches)
    return WrittenLib(written_lib(latches, tmp_path_factory.mktemp("independent-latches-lib"), run), run)


@pytest.fixture(scope="module")
def lat_written(lat_lib, lat, tmp_path_factory) -> Written:
    return run_written(lat_lib.product, lat_lib.run, lat,
                       tmp_path_factory.mktemp("independent-latches-written").resolve())


def kit_header() -> dict:
    path = kit_liberty()
    text = path.read_text(errors="replace")
    return header_thresholds(parse_liberty_text(liberty_header_text(text, str(path)), f"{path} (header)"),
                             f"{path} (header)")


def gate_written_timing_problems(lib, where: str, own: dict, cells=None) -> list[str]:
    """written_timing_problems of every arc of the three cells (of `cells`) against the
    own runs {(cell, arc): {(tr, ld): values}}."""
    out = []
    for gc in GATES:
        if cells is not None and gc.cell not in cells:
            continue
        for spec in gc.arc_specs:
            out += written_timing_problems(lib, where, own.get((gc.cell, spec.arc), {}), cell=gc.cell,
                                           related=spec.related, pin=spec.output,
                                           timing_type=spec.timing_type, names=spec.tables)
    return out


def gate_pin_cap_problems(lib, where: str, caps: dict) -> list[str]:
    out = []
    for gc in GATES:
        out += pin_cap_problems(lib, where, caps.get(gc.cell, {}), cell=gc.cell, pins=gate_pins(gc))
    return out


# -- sequential entries ---------------------------------------------------------------------

def _level(v: float) -> int | None:
    return 0 if v < 0.2 * VDD else 1 if v > 0.8 * VDD else None


def eval_function(expr: str, values: dict, where: str) -> int:
    """A Liberty boolean function of pin names (!, ', *, &, +, |, parentheses) at `values`."""
    e = re.sub(r"([A-Za-z_][A-Za-z0-9_]*)'", r"!\1", expr.replace(" ", ""))
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!*&+|()]", e)
    if "".join(toks) != e:
        raise IndependentError(f"{where}: function {expr!r} not read")
    py = []
    for t in toks:
        if t in "*&":
            py.append(" and ")
        elif t in "+|":
            py.append(" or ")
        elif t == "!":
            py.append(" not ")
        elif t in "()":
            py.append(t)
        else:
            if t not in values or values[t] is None:
                raise IndependentError(f"{where}: function {expr!r}: {t} has no value")
            py.append(str(int(values[t])))
    try:
        return int(bool(eval("".join(py), {"__builtins__": {}})))
    except SyntaxError:
        raise IndependentError(f"{where}: function {expr!r} not read") from None


def statetable_next(inputs: list[str], table: str, values: dict, state, where: str):
    """The next internal state of a one-state statetable for input `values` and the
    current `state` (None: unknown); None when the rows leave it unknown."""
    rows = [r.strip() for r in table.split(",") if r.strip()]
    for row in rows:
        parts = [p.split() for p in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise IndependentError(f"{where}: statetable row {row!r} not read")
        ok = all(x == "-" or (x in "LH" and values[n] == (x == "H")) for x, n in zip(parts[0], inputs))
        cur = parts[1][0]
        ok = ok and (cur == "-" or (state is not None and (cur == "H") == bool(state)))
        if ok:
            nxt = parts[2][0]
            if nxt == "N":
                return state
            if nxt in "LH":
                return int(nxt == "H")
            return None
    return None


def latch_sequential_problems(lib, where: str, gc: GateCase, w: Written) -> list[str]:
    """A latch's written latch group (enable, data_in, clear), Q's function and each arc's
    timing_type and timing_sense against the own runs at the least point: Q held while
    GATE is low (D already high before edge A of the GATE->Q run, Q still low there), Q
    following D while GATE is high (the D->Q run: Q rises with D and falls with it), Q
    rising and falling after rising GATE edges (GATE->Q), Q falling with RESET_B falling
    while GATE is low (RESET_B->Q)."""
    c = gc.cell
    out = []
    try:
        cell = group_one(lib, "cell", c, where)
        latch = group_one(cell, "latch", None, f"{where} cell {c}")
        enable = str(one(latch, "enable", f"{where} {c} latch")).replace(" ", "")
        data_in = str(one(latch, "data_in", f"{where} {c} latch")).replace(" ", "")
        clear = _attr(latch, "clear")
        func = str(one(group_one(cell, "pin", "Q", where), "function", f"{where} {c} pin Q")).replace(" ", "")
    except IndependentError as exc:
        return [str(exc)]
    least = w.points[c]["least"]
    g = w.levels[(c, "GATE->Q")][least]
    d = w.own[(c, "D->Q")][least]
    # GATE->Q: D = 1 while GATE low before edge A, Q low there; Q rises after the GATE rise
    # (enable GATE, active high); D->Q with GATE high: Q rises with D (data_in D)
    want_enable = "GATE" if _level(g["qa"]) == 0 and w.own[(c, "GATE->Q")][least]["cell_rise"] > 0 else None
    want_data = "D" if d["cell_rise"] > 0 and d["cell_fall"] > 0 else None
    why = []
    if enable != want_enable:
        why.append(f"enable {enable!r}; the run shows Q held while GATE is low and following D "
                   f"after GATE rises ({want_enable!r})")
    if data_in != want_data:
        why.append(f"data_in {data_in!r}; the run shows Q rising with D and falling with it "
                   f"while GATE is high ({want_data!r})")
    resets = [a for a in gc.arc_specs if a.kind == "async"]
    want_clear = "".join(f"!{a.related}" for a in resets) or None
    if resets:
        r = w.own[(c, resets[0].arc)][least]
        if not r["cell_fall"] > 0:
            want_clear = None
    got_clear = None if clear is None else str(clear).replace(" ", "")
    if got_clear != want_clear:
        why.append(f"clear {got_clear!r}; the runs give {want_clear!r}")
    if why:
        out.append(f"{c}: latch group: " + "; ".join(why))
    if not latch.args or func != str(plain(latch.args[0])):
        out.append(f"{c}: pin Q function {func!r} is not the latch state "
                   f"{plain(latch.args[0]) if latch.args else None!r}")
    out += arc_type_problems(lib, where, gc, w)
    return out


WANT_TYPES = {"enable": ("rising_edge", "non_unate"), "comb": ("combinational", "positive_unate"),
              "async": ("clear", "positive_unate")}


def arc_type_problems(lib, where: str, gc: GateCase, w: Written) -> list[str]:
    """Each written arc's timing_type and timing_sense against the own run at the least
    point: the enable arc (Q rises after one rising GATE edge and falls after another:
    rising_edge, non_unate); a combinational arc (the output rises with the pin's rise and
    falls with its fall: positive_unate); RESET_B (Q falls as RESET_B falls: clear,
    positive_unate)."""
    out = []
    c = gc.cell
    least = w.points[c]["least"]
    for spec in gc.arc_specs:
        try:
            arcs = [t for t in group_one(group_one(lib, "cell", c, where), "pin", spec.output, where).get_groups("timing")
                    if _attr(t, "related_pin") == spec.related]
            if len(arcs) != 1:
                raise IndependentError(f"{where}: {c} {spec.arc}: {len(arcs)} timing groups, expected 1")
            ttype, tsense = _attr(arcs[0], "timing_type"), _attr(arcs[0], "timing_sense")
        except IndependentError as exc:
            out.append(str(exc))
            continue
        v = w.own[(c, spec.arc)][least]
        seen = all(v.get(n, 0) > 0 for n in spec.tables)
        want = WANT_TYPES[spec.kind] if seen else (None, None)
        if (ttype, tsense) != want:
            out.append(f"{c} {spec.arc}: timing_type {ttype!r}, timing_sense {tsense!r}; the run "
                       f"gives {want}")
    return out


def clock_gate_problems(lib, where: str, gc: GateCase, w: Written, refs: dict) -> list[str]:
    """The clock gate's statetable, GCLK's state_function, clock_gating_integrated_cell and
    the arc's types against the own runs: the CLK->GCLK run at the least point (GATE at 1:
    GCLK low while CLK is low, high after CLK rises, low after it falls) and the runs with
    no charge (refs {(state, phase): output V}: GATE held at the state, GCLK read while CLK
    is high), each stepped through the written statetable (CLK low, then high)."""
    c = gc.cell
    out = []
    try:
        cell = group_one(lib, "cell", c, where)
        st = group_one(cell, "statetable", None, f"{where} cell {c}")
        inputs = str(plain(st.args[0])).split() if st.args else []
        states = str(plain(st.args[1])).split() if len(st.args) > 1 else []
        table = str(one(st, "table", f"{where} {c} statetable"))
        gpin = group_one(cell, "pin", gc.output, where)
        sf = str(one(gpin, "state_function", f"{where} {c} pin {gc.output}"))
        icg = str(one(cell, "clock_gating_integrated_cell", f"{where} {c}"))
    except IndependentError as exc:
        return [str(exc)]
    if sorted(inputs) != sorted([gc.clock_pin, gc.data_pin]) or len(states) != 1:
        return [f"{c}: statetable ({inputs}, {states}) is not of CLK and GATE with one state"]
    if icg != "latch_posedge":
        out.append(f"{c}: clock_gating_integrated_cell {icg!r}: the runs show GCLK following the "
                   "rising CLK with a latch open while CLK is low (latch_posedge)")

    def step(seq, what, observed):
        m0 = None
        for (clk, gate), want in zip(seq, observed):
            vals = {gc.clock_pin: clk, gc.data_pin: gate}
            try:
                m0 = statetable_next(inputs, table, vals, m0, f"{where} {c}")
                got = eval_function(sf, {**vals, states[0]: m0}, f"{where} {c}")
            except IndependentError as exc:
                return [f"{c} {what}: {exc}"]
            if want is not None and got != want:
                return [f"{c} {what}: at CLK {clk}, GATE {gate} the written statetable and "
                        f"state_function give {gc.output} {got}, the run shows {want}"]
        return []
    least = w.points[c]["least"]
    lv = w.levels[(c, "CLK->GCLK")][least]
    obs = [_level(lv["qa"]), _level(lv["qb"]), _level(lv["qz"])]
    logic = []
    if None in obs:
        logic.append(f"{c}: GCLK levels {lv} are not logic levels")
    else:
        logic += step([(0, 1), (1, 1), (0, 1)], "CLK->GCLK run (GATE at 1)", obs)
    if len(refs) != 4:
        logic.append(f"{c}: {len(refs)} no-charge runs, 4 wanted")
    for (s, ph), v in sorted(refs.items()):
        lvl = _level(v)
        if lvl is None:
            logic.append(f"{c}: no-charge run state {s} {ph}: GCLK {v:.3f} V is not a logic level")
            continue
        logic += step([(0, s), (1, s), (0, s), (1, s)], f"no-charge run, GATE at {s}, {ph}",
                      [None, None, None, lvl])
    if logic:       # the statetable and state_function are one item: one problem
        out.append(f"{c}: statetable {table!r} with state_function {sf!r}: " + "; ".join(logic))
    out += arc_type_problems(lib, where, gc, w)
    return out


def gate_sequential_problems(lib, where: str, w: Written, lat: Lat) -> list[str]:
    out = []
    for gc in GATES:
        if gc.family == "latch":
            out += latch_sequential_problems(lib, where, gc, w)
        else:
            refs = {k: own_strike(lat, gc.cell, label).vq for k, label in lat.refs[gc.cell].items()}
            out += clock_gate_problems(lib, where, gc, w, refs)
    return out


def written_cells_problems(lib, where: str) -> list[str]:
    out = []
    for gc in GATES:
        try:
            group_one(lib, "cell", gc.cell, where)
        except IndependentError as exc:
            out.append(str(exc))
    return out


def _gq(w):
    """(the written library, its path) of a Written or WrittenLib."""
    return w.product.lib, str(w.product.lib_path)


def test_latch_written_cells_and_header(lat_lib):
    """The three cells are in the written Liberty of the eight-cell run; its header's units
    readable and thresholds the kit's (the own runs use the written header's: test
    test_latch_written_runs_use_the_written_header)."""
    lib, where = _gq(lat_lib)
    agree(written_cells_problems(lib, where))
    agree(header_problems(lib, where, kit_header()))


def test_latch_written_cells_and_header_planted(lat_lib):
    """A cell's group renamed (one problem), the derating times 2 (one problem), the rise
    slew thresholds swapped (two)."""
    text = lat_lib.product.lib_text
    gc = GATES[1]
    gone = text.replace(f'cell ("{gc.cell}")', 'cell ("nokit_cell")')
    got = written_cells_problems(_reparse(gone, "gone"), "gone")
    assert len(got) == 1 and gc.cell in got[0], got
    kit = kit_header()
    t2 = text.replace("slew_derate_from_library : 1.0;", "slew_derate_from_library : 2.0;")
    sw = text.replace("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 80.0;X")
    sw = sw.replace("slew_upper_threshold_pct_rise : 80.0;", "slew_upper_threshold_pct_rise : 20.0;")
    sw = sw.replace("80.0;X", "80.0;")
    for name, planted, n in (("derate x 2", t2, 1), ("rise slew thresholds swapped", sw, 2)):
        assert planted != text, name
        assert len(header_problems(_reparse(planted, name), name, kit)) == n, name


def test_latch_written_runs_use_the_written_header(lat_written, lat):
    assert lat_written.th == lat.kit_th == kit_header()


def test_latch_written_grid_points_agree(lat_written):
    """Five points of each written arc's tables (both corners, three inside) against own
    runs at the written header's thresholds, 1 %."""
    lib, where = _gq(lat_written)
    for gc in GATES:
        assert len(set(lat_written.points[gc.cell].values())) == 5
    assert len(lat_written.own) == 6
    agree(gate_written_timing_problems(lib, where, lat_written.own))


def test_latch_written_grid_planted_rejected(lat_written):
    """Planted: every value times 2, rise and fall swapped, the load index reversed (the
    greatest load's values read for the least), one value doubled (exactly one problem
    more, naming it)."""
    w = lat_written
    text = w.product.lib_text
    lib, where = _gq(w)
    base = gate_written_timing_problems(lib, where, w.own)
    n = sum(len(v) * len(GATE_BY_CELL[c].arc_spec(a).tables) for (c, a), v in w.own.items())
    s0 = min(_cell_starts(text))

    def double(m):
        return re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda k: repr(2 * float(k.group(0))), m.group(0))
    doubled = text[:s0] + re.sub(r"values \(.*?\);", double, text[s0:], flags=re.S)
    assert len(gate_written_timing_problems(_reparse(doubled, "x2"), "x2", w.own)) == n
    swapped = _swap(_swap(text, "cell_rise (", "cell_fall ("), "rise_transition (", "fall_transition (")
    # RESET_B->Q has only fall tables: swapped it has none (one problem for the arc)
    assert len(gate_written_timing_problems(_reparse(swapped, "sw"), "sw", w.own)) >= n // 2
    t = written_tables_of(lib, GATES[0], where)["GATE->Q"]["cell_rise"]
    old = "index_2 (\"" + ", ".join(f"{x:g}" for x in t.ld_pf) + "\");"
    new = "index_2 (\"" + ", ".join(f"{x:g}" for x in reversed(t.ld_pf)) + "\");"
    assert old in text
    rev = _reparse(text.replace(old, new), "rev")
    assert len(gate_written_timing_problems(rev, "rev", w.own)) >= n // 2
    gc = GATES[2]
    tr, ld = w.points[gc.cell]["inner_b"]
    v = written_tables_of(lib, gc, where)["CLK->GCLK"]["cell_fall"].at(tr, ld)
    assert rel_err("x", v, w.own[(gc.cell, "CLK->GCLK")][(tr, ld)]["cell_fall"], TIMING_REL) is None
    one_lib = _reparse(_in_cell(text, repr(v), repr(2 * v), gc.cell), "one")
    got = gate_written_timing_problems(one_lib, "one", w.own)
    new_p = [x for x in got if x not in base]
    assert len(got) == len(base) + 1 and len(new_p) == 1
    assert f"{gc.cell} CLK->GCLK cell_fall at {tr} ns, {ld} pF" in new_p[0]


def _cell_starts(text: str) -> list[int]:
    return [m.start() for m in re.finditer(r"^\s*cell \(", text, re.M)]


def test_latch_written_pin_caps_agree(lat_written):
    """The capacitance of GATE and D (latches), RESET_B (dlrtp_2), CLK and GATE (dlclkp_1)
    against the charge each pin's source gave over its edges in the own runs at the least
    point / vdd (GATE's and CLK's rising edge; the mean of D's, RESET_B's and the clock
    gate's GATE's rising and falling edges), 2 %."""
    lib, where = _gq(lat_written)
    assert {c: set(v) for c, v in lat_written.pin_caps.items()} == {gc.cell: set(gate_pins(gc)) for gc in GATES}
    agree(gate_pin_cap_problems(lib, where, lat_written.pin_caps))


def test_latch_written_pin_caps_planted_rejected(lat_written):
    """Planted: the capacitance unit times 2 (every pin), D's value doubled in one cell
    (exactly one problem more), the clock gate's CLK and GATE values swapped (two more)."""
    w = lat_written
    text = w.product.lib_text
    lib, where = _gq(w)
    n = sum(len(gate_pins(gc)) for gc in GATES)
    unit2 = _reparse(text.replace('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (2, "pf");'), "u2")
    assert len(gate_pin_cap_problems(unit2, "u2", w.pin_caps)) == n
    base = gate_pin_cap_problems(lib, where, w.pin_caps)
    gc = GATES[0]
    cap = _written_cap(lib, gc.cell, "D")
    one_lib = _reparse(_in_cell(text, f"capacitance : {cap!r};", f"capacitance : {2 * cap!r};", gc.cell), "d2")
    got = gate_pin_cap_problems(one_lib, "d2", w.pin_caps)
    assert len(got) == len(base) + 1 and sum(f"{gc.cell} pin D " in x for x in got) == 1, got
    # the clock gate's CLK and GATE values swapped (they differ by more than twice 2 %)
    icg = GATES[2]
    ck, ga = _written_cap(lib, icg.cell, "CLK"), _written_cap(lib, icg.cell, "GATE")
    assert abs(ck - ga) / min(ck, ga) > 2 * PIN_CAP_REL
    blk = slice(*_span(text, icg.cell))
    sw = text[:blk.start] + _swap(text[blk], f"capacitance : {ck!r};", f"capacitance : {ga!r};") + text[blk.stop:]
    got = gate_pin_cap_problems(_reparse(sw, "sw"), "sw", w.pin_caps)
    assert len(got) == len(base) + 2, got


def test_latch_written_sequential_agrees(lat_written, lat):
    """The latch groups (enable GATE, data_in D, clear !RESET_B of dlrtp_2), Q's function,
    the clock gate's statetable and state_function stepped through the own runs, and each
    arc's timing_type and timing_sense against the own runs' edge directions."""
    lib, where = _gq(lat_written)
    agree(gate_sequential_problems(lib, where, lat_written, lat))


def test_latch_written_sequential_planted_rejected(lat_written, lat):
    """Planted: enable and data_in swapped; enable !GATE; the clear removed; the statetable
    row 'L H : - : H' changed to L; the hold row 'H - : - : N' changed to L; state_function
    CLK + M0; GATE->Q falling_edge; D->Q negative_unate; CLK->GCLK non_unate. Each is
    rejected, and one of them among the three cells gives exactly one problem more."""
    w = lat_written
    text = w.product.lib_text
    lib, where = _gq(w)
    base = gate_sequential_problems(lib, where, w, lat)
    x, r, g = (c.cell for c in GATES)
    planted = {
        "enable/data_in swapped": (x, [('enable : "GATE";', 'enable : "D";'),
                                       ('data_in : "D";', 'data_in : "GATE";')]),
        "enable !GATE": (r, [('enable : "GATE";', 'enable : "!GATE";')]),
        "no clear": (r, [('\n            clear : "!RESET_B";', '')]),
        "statetable row": (g, [("L H : - : H", "L H : - : L")]),
        "hold row": (g, [("H - : - : N", "H - : - : L")]),
        "state_function": (g, [('state_function : "(CLK*M0)";', 'state_function : "(CLK+M0)";')]),
        "falling_edge": (x, [('timing_type : "rising_edge";', 'timing_type : "falling_edge";')]),
        "negative_unate": (r, [('related_pin : "D";\n                timing_type : "combinational";\n'
                                '                timing_sense : "positive_unate";',
                                'related_pin : "D";\n                timing_type : "combinational";\n'
                                '                timing_sense : "negative_unate";')]),
        "non_unate": (g, [('timing_sense : "positive_unate";', 'timing_sense : "non_unate";')]),
    }
    for name, (cell, swaps) in planted.items():
        t = text
        for a, b in swaps:
            t = _in_cell(t, a, b, cell)
        got = gate_sequential_problems(_reparse(t, name), name, w, lat)
        new = [p for p in got if p not in base]
        assert len(got) == len(base) + 1 and len(new) == 1 and cell in new[0], (name, got)


def test_latch_written_qcrit_attributes_equal_report(lat_lib):
    """omen_qcrit_* of each cell against `report --format json --run R` of the same run."""
    lib, where = _gq(lat_lib)
    rep = report_json(lat_lib.product.ws, "--run", lat_lib.run)
    problems = []
    for gc in GATES:
        problems += qcrit_attr_problems(lib, where, rep, gc.cell)
    agree(problems)


def test_latch_written_qcrit_planted_rejected(lat_lib):
    """omen_qcrit_min_fc times 2 and the greatest for the least (rejected); one node's
    figure doubled among the three cells (exactly one problem)."""
    w = lat_lib
    text = w.product.lib_text
    rep = report_json(w.product.ws, "--run", w.run)
    gc = GATES[1]
    qmin, nodes, _ = qcrit_attr(w.product.lib, "w", gc.cell)
    vals = [v for v in nodes.values() if v is not None]
    m = re.search(r"omen_qcrit_min_fc : ([^;]+);", text[slice(*_span(text, gc.cell))])
    for name, planted in (("x2", f"omen_qcrit_min_fc : {2 * qmin!r};"),
                          ("max for min", f"omen_qcrit_min_fc : {max(vals)!r};")):
        t = _in_cell(text, m.group(0), planted, gc.cell)
        assert len(qcrit_attr_problems(_reparse(t, name), name, rep, gc.cell)) >= 1, name
    k, v = next((k, v) for k, v in nodes.items() if v is not None and v > qmin)
    t = _in_cell(text, f"{k}={v!r}", f"{k}={2 * v!r}", gc.cell)
    probs = [p for c in GATES for p in qcrit_attr_problems(_reparse(t, "one"), "one", rep, c.cell)]
    assert len(probs) == 1 and gc.cell in probs[0], probs


def _span(text: str, cell: str) -> tuple:
    from test_independent import _cell_span
    return _cell_span(text, cell)


def test_latch_written_other_entries(lat_lib):
    """nom_voltage, nom_temperature, operating conditions, voltage_unit, the pulse time
    constants, each cell's area, its pins' direction and its clock pin's clock flag, against
    the runs' conditions and the kit's Liberty."""
    lib, where = _gq(lat_lib)
    kit = kit_cells_lib()
    problems = []
    for gc in GATES:
        pins = tuple(dict.fromkeys((gc.clock_pin, gc.data_pin, *gate_pins(gc), gc.output)))
        problems += other_entry_problems(lib, where, kit, gc.cell, pins, gc.clock_pin)
    agree(problems)


def test_latch_written_other_entries_planted_rejected(lat_lib):
    """A cell's area times 2, D given as an output: one problem each."""
    w = lat_lib
    text = w.product.lib_text
    kit = kit_cells_lib()
    gc = GATES[0]
    pins = (gc.clock_pin, gc.data_pin, gc.output)
    area = one(group_one(w.product.lib, "cell", gc.cell, "w"), "area", "w")
    for name, (a, b) in {"area x 2": (f"area : {area!r};", f"area : {2 * float(area)!r};"),
                         "D as output": ('pin ("D") {\n            direction : "input";',
                                         'pin ("D") {\n            direction : "output";')}.items():
        got = other_entry_problems(_reparse(_in_cell(text, a, b, gc.cell), name), name, kit, gc.cell, pins, gc.clock_pin)
        assert len(got) == 1, (name, got)


def test_eight_run_garbled(tmp_path):
    with pytest.raises(IndependentError, match="missing"):
        eight_run(tmp_path)
    (tmp_path / "eight.out").write_text("no run here\n")
    with pytest.raises(IndependentError, match="names no run"):
        eight_run(tmp_path)
    (tmp_path / "eight.out").write_text("run 2026X-abc: 72 strikes run\n")
    assert eight_run(tmp_path) == "2026X-abc"


def test_statetable_and_function_readers():
    """The statetable stepper and function reader on the kit's clock-gate table, and on
    garbled input."""
    tab = "L L : - : L,L H : - : H,H - : - : N"
    ins = ["CLK", "GATE"]
    assert statetable_next(ins, tab, {"CLK": 0, "GATE": 1}, None, "x") == 1
    assert statetable_next(ins, tab, {"CLK": 1, "GATE": 0}, 1, "x") == 1
    assert statetable_next(ins, tab, {"CLK": 1, "GATE": 0}, None, "x") is None
    assert eval_function("(CLK*M0)", {"CLK": 1, "M0": 1}, "x") == 1
    assert eval_function("!CLK + M0'", {"CLK": 1, "M0": 1}, "x") == 0
    with pytest.raises(IndependentError, match="not read"):
        statetable_next(ins, "L L - L", {"CLK": 0, "GATE": 0}, None, "x")
    with pytest.raises(IndependentError, match="not read"):
        eval_function("CLK ^^ M0", {"CLK": 1, "M0": 1}, "x")
    with pytest.raises(IndependentError, match="no value"):
        eval_function("CLK*M0", {"CLK": 1, "M0": None}, "x")


def test_pin_caps_from_signs():
    assert pin_caps_from({("D", "rise"): -1.8e-15, ("D", "fall"): 3.6e-15})["D"] == pytest.approx(1.5e-3)
    with pytest.raises(IndependentError, match="wrong sign"):
        pin_caps_from({("D", "rise"): 1.8e-15})
    with pytest.raises(IndependentError, match="wrong sign"):
        pin_caps_from({("D", "fall"): float("nan")})


def test_pin_charge_run_fills():
    """pin_charge_run.sp for RESET_B (after a RESET_B->Q run) and the clock gate's GATE
    (after a CLK->GCLK run): every placeholder filled, the pin falls then rises 1 ns later,
    both windows 5 ps before each ramp; none for GATE->Q or D->Q (their runs make the
    edges); no machine path in the template."""
    th = {n: 50.0 for n in THRESHOLDS}
    th.update(slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
              slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
              slew_derate_from_library=1.0)
    tr, ld = [0.01, 0.1, 1.5], [0.0005, 0.01, 0.1]
    icg, dlr = GATE_BY_CELL["sky130_fd_sc_hd__dlclkp_1"], GATE_BY_CELL["sky130_fd_sc_hd__dlrtp_2"]
    kit = {a.arc: {n: _table(tr, ld, (lambda x, y: 0.3) if n.startswith("cell") else (lambda x, y: 0.05))
                   for n in a.tables} for gc in (icg, dlr) for a in gc.arc_specs}
    assert not re.search(r'"/|/opt|/work|/home|/tmp', case_text("pin_charge_run.sp"))
    ar = async_arc_run(dlr.cell_case(), AsyncArc("RESET_B", "clear", "fall"), "w0", 0.01, 0.0005, th, kit, ())
    c = pin_charge_run(dlr, dlr.arc_spec("RESET_B->Q"), ar, 0.01, 0.0005, th, 1e-12)
    assert not re.findall(r"\{\{\w+\}\}", c.block) and c.names == ["cpf_cw0", "cpr_cw0", "qz_cw0"]
    tp0, r = ar.meta["tp0"], full_ramp_s(0.01, th, "fall")
    assert f"alter @vreset_b[pwl] = [ 0 1.8 {_g(tp0)} 1.8 {_g(tp0 + r)} 0 {_g(tp0 + r + 1e-9)} 0" in c.block
    assert f"INTEG i(vreset_b) FROM={_g(tp0 - 5e-12)} TO={_g(tp0 + r + 0.1e-9)}" in c.block
    cr = comb_arc_run(icg, icg.arc_spec("CLK->GCLK"), "w0", 0.01, 0.0005, th, kit, ())
    g = pin_charge_run(icg, icg.arc_spec("CLK->GCLK"), cr, 0.01, 0.0005, th, 1e-12)
    t0 = cr.meta["tstop"]
    assert f"INTEG i(vgate) FROM={_g(t0 - 5e-12)} TO={_g(t0 + 50e-12 + 0.3e-9)}" in g.block
    assert "FIND v(gclk)" in g.block and g.meta == {"pin": "GATE", "out_level": 0}
    circ = gate_circuit(icg, subckt_of(kit_netlist(), icg.cell)[0], "c", "comb", pin="CLK", held_pwl=True)
    assert "Vgate gate 0 PWL(0 1.8 1 1.8)" in circ
    for spec in (dlr.arc_spec("GATE->Q"), dlr.arc_spec("D->Q")):
        assert pin_charge_run(dlr, spec, cr, 0.01, 0.0005, th, 1e-12) is None


def test_kit_at_interpolates_inside_only():
    t = _table([0.01, 0.1], [0.001, 0.01], lambda a, b: a + 10 * b)
    got = kit_at({"cell_rise": t}, [(0.055, 0.0055), (0.01, 0.001)])["cell_rise"]
    assert got.at(0.055, 0.0055) == pytest.approx(0.055 + 0.055)
    assert got.at(0.01, 0.001) == pytest.approx(0.02)
    with pytest.raises(IndependentError, match="outside the kit's index"):
        kit_at({"cell_rise": t}, [(0.2, 0.001)])
