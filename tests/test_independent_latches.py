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
async_arc_run.sp and comb_arc_run.sp).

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
at 1). Each comparison is shown to reject planted figures and to give exactly one problem
when one item of several is wrong. docs/independent-checks.md lists each check, its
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
    worst_problems, write_own_summary,
)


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

def gate_sources(case: GateCase, ports: list[str], family: str, pin: str | None = None) -> list[str]:
    """Sources of every input port. family "strike": the clock pin the strike clock, the
    data pin DC (each run sets the stored value), ties DC. family "comb": `pin` a PWL
    (each run sets it), the other of the clock and data pins held at vdd (a latch's GATE
    open; the clock gate's GATE at 1), ties DC."""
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
            return f"V{net} {net} 0 {_g(VDD)}"
        return None
    return pin_sources(case, ports, (case.output,), source)


def gate_circuit(case: GateCase, ports: list[str], subckt: str, family: str,
                 pin: str | None = None, extra_ports: list[str] = ()) -> str:
    lines = gate_sources(case, ports, family, pin)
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
    """The report of the `latches` workspace of tests/conftest.py (gate_report). The
    written Liberty of the three cells is not checked here."""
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
