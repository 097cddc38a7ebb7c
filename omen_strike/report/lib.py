"""Build the written Liberty from a run's stored timing and strikes.

One library holds every written cell of the run. Tables come from the run's "grid"
timing points of each arc (the project's own ngspice runs); nothing is copied from a
shipped Liberty. Per cell the arcs are, in this order:

- the clock arc: CLK->Q or CLK_N->Q of a flip-flop (rising_edge / falling_edge), GATE->Q of
  a latch (the edge that opens it, rising_edge for GATE), CLK->GCLK of the clock gate
  (combinational, positive_unate): cell_rise, cell_fall, rise_transition, fall_transition;
- the arcs through an open latch (D->Q, combinational, the sense of the configuration): the
  same four tables;
- the asynchronous arcs of the cell's configuration (RESET_B->Q, a clear: cell_fall and
  fall_transition; SET_B->Q, a preset: cell_rise and rise_transition).

A timing record without request["arc"] is a record of the clock arc.

The logic of each cell is that of the configuration (config/cells.toml), written as the
kit's Liberty writes it: an ff group (flip-flops), a latch group with enable and data_in
(latches), or, for the integrated clock gate, clock_gating_integrated_cell, a statetable on
an internal pin and the output's state_function (clock_gate_logic below).

Input pin capacitance, C = |Q| / vdd from the charge each pin's source gave over its edges
in the record of least input transition and load (pin_charge_fc, in fC): the clock pin from
"<clock>_active" of the clock arc's records; a pin with an arc of its own (D of a latch,
RESET_B, SET_B) from the mean of "<pin>_rise" and "<pin>_fall" of that arc's records; every
other input pin (D of a flip-flop, the clock gate's GATE, the static pins) from the clock
arc's records.

What is left out (bench specification, section 9), each with its reason and measured
error in the returned models:

- a cell whose clock arc misses: its extracted-view deck sanity misses, its grid is
  incomplete, a pin capacitance cannot be taken from its runs, or its written tables miss
  the direct runs off the grid;
- an asynchronous arc that misses in the same ways: the cell is written without that
  arc's timing group. The cell keeps its clear / preset function (the cell's logic, not a
  measured figure) and its pin, and the library comment names the absent arc and why.

Outputs other than Q (Q_N of a cell that has one) are written with their function and no
timing group: their timing is not measured in this release, and the library comment says
so.
"""
from __future__ import annotations

import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import config
from ..errors import OmenError
from ..gate import sanity_gate
from ..kit.pdk import Kit
from ..liberty.check import Verdict, offgrid_verdict
from ..liberty.interp import lookup_by_variable
from ..liberty.parse import read_library
from ..liberty.write import (ARC_TABLES, ClockGate, WrittenArc, WrittenCell, WrittenLibrary, async_sense,
                             polarity, write_library)

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MIN_OFFGRID_POINTS = 3
COMMENT = "written by omen-strike from its own ngspice runs"

# Why an arc is not written (ArcModel.why); the library comment gives the short text.
WHY_NO_SANITY = "no deck sanity"
WHY_SANITY = "deck sanity"
WHY_GRID = "grid"
WHY_PINS = "pin capacitance"
WHY_OFFGRID_RUN = "off-grid runs"
WHY_OFFGRID = "off-grid"
WHY_CELL = "cell left out"
SHORT_WHY = {
    WHY_NO_SANITY: "no deck sanity of it in the extracted view in this run",
    WHY_SANITY: "its deck sanity misses in the extracted view",
    WHY_GRID: "its grid runs are incomplete",
    WHY_PINS: "a pin capacitance could not be taken from its runs",
    WHY_OFFGRID_RUN: "its off-grid runs are incomplete",
    WHY_OFFGRID: "its tables miss direct runs off the grid",
    WHY_CELL: "the cell is left out",
}


def cell_area_um2(kit: Kit, cell: str) -> float:
    """Area from the kit's LEF (SIZE w BY h), the cell's footprint."""
    lef = kit.root / "libs.ref" / kit.library / "lef" / f"{kit.library}.lef"
    text = lef.read_text(errors="replace")
    m = re.search(rf"MACRO {re.escape(cell)}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise OmenError(f"{lef}: no SIZE for MACRO {cell}")
    return float(m.group(1)) * float(m.group(2))


# ---------------------------------------------------------------- arcs of a cell

def clock_timing_type(cellspec) -> str:
    """rising_edge / falling_edge (a flip-flop's active edge, a latch's opening edge) or
    combinational (the clock gate's CLK->GCLK)."""
    return cellspec.clock_timing_type


def cell_arcs(cellspec) -> list[tuple[str, str]]:
    """(arc name, Liberty timing_type) of each arc written for the cell: the clock arc
    first, then the arcs through an open latch, then the asynchronous arcs, each in the
    order of the configuration."""
    return [(cellspec.clock_arc, clock_timing_type(cellspec))] + \
           [(a.arc, "combinational") for a in cellspec.data_arcs] + \
           [(a.arc, a.timing_type) for a in cellspec.async_arcs]


# The logic of a latch-based integrated clock gate, per clock_gating_integrated_cell value:
# the statetable rows ((clock, enable) -> next state of the internal node, "N": unchanged)
# and the output's function of the clock and that node. latch_posedge: the latch is
# transparent while the clock is low and holds while it is high; the output is the clock
# AND the held enable (bench specification, section 2: "latch transparent while CLK is low").
CLOCK_GATE_STATE = "M0"
CLOCK_GATE_LOGIC = {
    "latch_posedge": ((("L", "L", "L"), ("L", "H", "H"), ("H", "-", "N")), "({clock}*{state})"),
}


def clock_gate_logic(cellspec) -> ClockGate:
    """The written ClockGate of a configured clock gate: its enable is the cell's data pin."""
    kind = cellspec.clock_gating_integrated_cell
    if kind not in CLOCK_GATE_LOGIC:
        raise OmenError(f"written Liberty: {cellspec.name}: no logic for "
                        f"clock_gating_integrated_cell {kind!r} (known: {', '.join(CLOCK_GATE_LOGIC)})")
    rows, fn = CLOCK_GATE_LOGIC[kind]
    table = ",".join(f"{c} {e} : - : {n}" for c, e, n in rows)
    return ClockGate(kind, cellspec.data_pin, CLOCK_GATE_STATE, table,
                     fn.format(clock=cellspec.clock_pin, state=CLOCK_GATE_STATE))


def record_arc(rec: dict, cellspec) -> str:
    """The arc of a timing record; a record without "arc" is of the clock arc."""
    return rec["request"].get("arc") or cellspec.clock_arc


def static_pins(cellspec) -> list[str]:
    """Input pins held static in the clock arc's runs, besides the data pin: the ties that
    are not the pin of an asynchronous arc (DE, SCE) and the complement pins (SCD)."""
    asyn = {a.pin for a in cellspec.async_arcs}
    out = [p for p, _ in cellspec.ties if p not in asyn]
    out += [p for p in cellspec.complement if p not in out]
    return out


def own_arc_pins(cellspec) -> dict:
    """{input pin: its own arc} for the pins that have one besides the clock: the data
    arcs' pins (D of a latch) and the asynchronous arcs' pins (RESET_B, SET_B)."""
    return {**{a.pin: a.arc for a in cellspec.data_arcs}, **{a.pin: a.arc for a in cellspec.async_arcs}}


# ---------------------------------------------------------------- tables and pins

def grid_tables(records: list[dict], names=TABLES) -> dict:
    """{table name: (index_1 ns, index_2 pF, values[i1][i2] ns)} from grid timing records."""
    if not records:
        raise OmenError("written Liberty: no grid points in this run")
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
    lacking = [(a, b, n) for (a, b), r in at.items() for n in names if n not in r.get("values", {})]
    if lacking:
        raise OmenError(f"written Liberty: grid points without a measured value: {lacking[:4]}")
    return {name: (trs, lds, [[at[(a, b)]["values"][name] for b in lds] for a in trs])
            for name in names}


def pin_cap_point(records: list[dict]) -> dict:
    """The grid record of least input transition, and of least load among those."""
    ok = [r for r in records if not r.get("error")]
    if not ok:
        raise OmenError("written Liberty: no timing point to take pin capacitance from")
    return min(ok, key=lambda r: (r["request"]["input_transition_ns"], r["request"]["load_pf"]))


def _edge_mean_pf(rec: dict, pin: str, vdd: float) -> float:
    """Mean of |Q| / vdd over the rise and fall charges of pin that the record holds."""
    q = rec.get("pin_charge_fc", {})
    got = [abs(q[k]) for k in (f"{pin}_rise", f"{pin}_fall") if k in q]
    if not got:
        req = rec["request"]
        raise OmenError(f"written Liberty: the timing point at {req['input_transition_ns']} ns, "
                        f"{req['load_pf']} pF holds no charge of pin {pin} ({pin}_rise, {pin}_fall)")
    return sum(got) / len(got) / vdd * 1e-3


def pin_caps_pf(records: list[dict], vdd: float, clock_pin: str = "CLK",
                pins=("D",)) -> dict:
    """Input pin capacitance (pF) from the charge each source gave over its edge, at the
    grid record of least input transition and load (C = |Q| / vdd): the clock pin from
    "<clock>_active", every other pin from the mean of "<pin>_rise" and "<pin>_fall"."""
    rec = pin_cap_point(records)
    q = rec["pin_charge_fc"]
    key = f"{clock_pin}_active"
    if key not in q:
        req = rec["request"]
        raise OmenError(f"written Liberty: the timing point at {req['input_transition_ns']} ns, "
                        f"{req['load_pf']} pF holds no charge of the clock pin ({key})")
    out = {clock_pin: abs(q[key]) / vdd * 1e-3}
    for p in pins:
        out[p] = _edge_mean_pf(rec, p, vdd)
    return out


def async_pin_cap_pf(records: list[dict], vdd: float, pin: str) -> float:
    """Capacitance (pF) of a pin from the grid records of its own arc (an asynchronous arc,
    or D->Q of a latch), at the record of least input transition and load: the mean of
    |<pin>_fall| and |<pin>_rise| over vdd."""
    return _edge_mean_pf(pin_cap_point(records), pin, vdd)


def cell_pins_pf(cellspec, grid: dict, vdd: float) -> dict:
    """Every input pin of the cell with its capacitance: the clock pin, the data pin (where
    it has no arc of its own) and the static pins from the clock arc's grid; each pin with
    an arc of its own (own_arc_pins) from that arc's grid."""
    own = own_arc_pins(cellspec)
    others = [p for p in [cellspec.data_pin] + static_pins(cellspec) if p not in own]
    pins = pin_caps_pf(grid.get(cellspec.clock_arc, []), vdd, cellspec.clock_pin, others)
    for pin, arc in own.items():
        try:
            pins[pin] = async_pin_cap_pf(grid.get(arc, []), vdd, pin)
        except OmenError as exc:
            raise OmenError(f"pin {pin} (from the runs of {arc}): {exc}") from None
    return pins


def select_timing(timing: list[dict], cell: str, points, view: str = "extracted",
                  arc: str | None = None) -> list[dict]:
    """The run's timing records of a cell, view and arc (default: the clock arc) at the
    given (transition, load) points."""
    cellspec = config.cell(cell)
    arc = arc or cellspec.clock_arc
    want = {(float(a), float(b)) for a, b in points}
    out = {}
    for t in timing:
        q = t["request"]
        pt = (q["input_transition_ns"], q["load_pf"])
        if q["cell"] == cell and q["view"] == view and pt in want and record_arc(t, cellspec) == arc:
            out[pt] = t
    return [out[p] for p in sorted(out)]


def offgrid_check(timing: list[dict], lib_text_path: Path, cell: str, arc: str | None = None):
    """Tables of one arc of the written Liberty (read back) against direct runs off their
    grid. arc: "CLK->Q", "RESET_B->Q", ...; default the cell's clock arc. Only the arc's
    own tables are compared."""
    cellspec = config.cell(cell)
    arc = arc or cellspec.clock_arc
    types = dict(cell_arcs(cellspec))
    if arc not in types:
        raise OmenError(f"off-grid check: {cell} has no arc {arc} (arcs: {', '.join(types)})")
    related, out_pin = arc.split("->")
    lib = read_library(lib_text_path)
    found = [t for t in lib.cell(cell).pin(out_pin).timings
             if t.related_pin == related and t.timing_type == types[arc]]
    if len(found) != 1:
        raise OmenError(f"{lib_text_path}: cell {cell} pin {out_pin} has {len(found)} {types[arc]} "
                        f"timing groups related to {related}; the off-grid check needs one")
    tables = found[0].tables
    names = [n for n in TABLES if n in ARC_TABLES[types[arc]]]
    missing = [n for n in names if n not in tables]
    if missing:
        raise OmenError(f"{lib_text_path}: cell {cell} arc {arc} lacks {', '.join(missing)}")
    pts = []
    for rec in timing:
        req = rec["request"]
        if rec.get("error"):
            raise OmenError(f"off-grid point {req['input_transition_ns']} ns, {req['load_pf']} pF "
                            f"did not run: {rec['error'][:200]}")
        for name in names:
            if name not in rec.get("values", {}):
                raise OmenError(f"off-grid point {req['input_transition_ns']} ns, {req['load_pf']} pF "
                                f"has no measured {name}")
            pred = lookup_by_variable(tables[name],
                                      input_net_transition=req["input_transition_ns"],
                                      total_output_net_capacitance=req["load_pf"])
            pts.append((f"{name} at {req['input_transition_ns']} ns, {req['load_pf']} pF",
                        pred, rec["values"][name]))
    if len(timing) < MIN_OFFGRID_POINTS:
        raise OmenError(f"off-grid check: {len(timing)} points measured, at least "
                        f"{MIN_OFFGRID_POINTS} needed")
    lim = config.limits()
    return offgrid_verdict(pts, lim["written_model_worst_error_rel"],
                           lim["written_model_worst_error_abs_ps"])


# ---------------------------------------------------------------- Yosys mapping

YOSYS_SCAN_NOTE = (
    "Yosys dfflibmap does not map a register with a scan multiplexer to the scan flip-flop "
    "{cell}: with Yosys 0.69 (tests/test_yosys_map.py) dfflibmap lists no match for it, and "
    "such a register is mapped to the library's plain rising-edge flip-flop with a $_MUX_ "
    "cell in front of its D input; {cell} is read by OpenSTA but not used by Yosys.")


YOSYS_CLOCK_GATE_NOTE = (
    "Yosys dfflibmap does not use the clock gate {cell}; with Yosys 0.69 (tests/test_yosys_map.py) "
    "the clockgate pass, given the written Liberty (clockgate -liberty), puts it in front of "
    "rising-edge registers that share a clock and an enable and drops their enable. clockgate "
    "takes the cell on its clock_gating_integrated_cell and clock_gate_* pin attributes and "
    "reads neither its statetable nor its state_function.")


def yosys_notes(cells) -> list[str]:
    """What Yosys does not map to a written cell, or maps only in a pass of its own: per
    written scan flip-flop and per written clock gate."""
    out = []
    for c in cells:
        try:
            cs = config.cell(c)
        except OmenError:
            continue
        if cs.kind.startswith("scan"):
            out.append(YOSYS_SCAN_NOTE.format(cell=c))
        elif cs.family == "clock gate":
            out.append(YOSYS_CLOCK_GATE_NOTE.format(cell=c))
    return out


# ---------------------------------------------------------------- which cells and arcs are written

@dataclass
class ArcModel:
    """One arc of a cell in the written Liberty, or why it is left out (section 9)."""
    arc: str                       # "CLK->Q", "RESET_B->Q", ...
    timing_type: str               # rising_edge | falling_edge | clear | preset
    written: bool = False
    left_out: str = ""             # the reason, with the measured error; "" when written
    why: str = ""                  # one of the WHY_* kinds; "" when written
    offgrid: Verdict | None = None


@dataclass
class CellModel:
    """The written Liberty of one cell of a run, or why it is left out (section 9).
    offgrid is the clock arc's verdict; arcs holds every arc, the clock arc first."""
    cell: str
    corner: str
    written: bool
    left_out: str = ""             # the reason, with the measured error; "" when written
    offgrid: Verdict | None = None
    path: Path | None = None       # the written file, while it is kept
    arcs: list = field(default_factory=list)
    untimed_outputs: tuple = ()    # output pins written with their function and no timing

    def arc(self, name: str) -> ArcModel:
        for a in self.arcs:
            if a.arc == name:
                return a
        raise OmenError(f"{self.cell}: no arc {name}")


def offgrid_miss_text(v: Verdict) -> str:
    w = v.worst
    bad = [p for p in v.points if not p.ok]
    return (f"{len(bad)} of {len(v.points)} off-grid values miss; worst {w.label}: table "
            f"{w.predicted_ns:.5g} ns, direct run {w.direct_ns:.5g} ns, error "
            f"{w.error_ns * 1e3:.3f} ps, limit {w.limit_ns * 1e3:.3f} ps (max({v.rel:g} x "
            f"direct, {v.abs_ps:g} ps))")


def _leave_out(am: ArcModel, why: str, text: str) -> None:
    am.written, am.why, am.left_out = False, why, text


def _sanity_verdict(gates, cell: str, am: ArcModel) -> None:
    have = [g for g in gates if g.cell == cell and g.view == "extracted" and g.arc == am.arc]
    miss = [g for g in have if not g.ok]
    if not have:
        _leave_out(am, WHY_NO_SANITY, f"no deck sanity of {am.arc} in the extracted view in this run")
    elif miss:
        _leave_out(am, WHY_SANITY, f"deck sanity of {am.arc} misses in the extracted view: "
                   + "; ".join(f"{g.edge}: {g.reason}" for g in miss))


def _qcrit(cell: str, strikes: list) -> dict:
    qcrit = {}
    for r in strikes:
        s = r.spec
        if s.cell != cell or r.status == "error":
            continue
        k = f"{s.latch}:{s.node.replace('#', '')}:{s.state}:{s.phase}"
        qcrit[k] = r.qcrit_fc if r.status == "upset" else None
    return qcrit


def written_cell(cell: str, corner_name: str, area: float, pins: dict, arcs: list[WrittenArc],
                 qcrit: dict) -> WrittenCell:
    """The WrittenCell of a configured cell: its logic from the configuration (an ff group,
    a latch group, or the clock gate's statetable), its measured pins and arcs, and Q_N (or
    other outputs after the sampled one) with no timing."""
    cs = config.cell(cell)
    common = dict(name=cell, area=area, pins=pins, clock_pin=cs.clock_pin, data_pin=cs.data_pin,
                  output_pin=cs.output, arcs=tuple(arcs), qcrit=qcrit, qcrit_corner=corner_name)
    if cs.family == "clock gate":
        return WrittenCell(**common, output_function="", clock_gate=clock_gate_logic(cs))
    # a flip-flop is clocked on its active edge; a latch is enabled while its level is high
    active_high = cs.clock_waveform == "rising"
    level = cs.clock_pin if active_high else f"!{cs.clock_pin}"
    group = {"ff": (level, cs.next_state)} if cs.family == "flip-flop" else \
        {"latch": (level, cs.next_state)}
    return WrittenCell(**common, **group, clear=cs.clear, preset=cs.preset,
                       clear_preset_var1=cs.clear_preset_var1,
                       clear_preset_var2=cs.clear_preset_var2,
                       other_outputs=tuple((o, "IQ_N") for o in cs.outputs[1:]))


def written_arc(cellspec, arc: str, timing_type: str, tables: dict) -> WrittenArc:
    related, out_pin = arc.split("->")
    if timing_type in ("rising_edge", "falling_edge"):
        sense = "non_unate"
    elif timing_type == "combinational":
        data = {a.arc: a.timing_sense for a in cellspec.data_arcs}
        if arc in data:
            sense = data[arc]
        elif cellspec.family == "clock gate" and related == cellspec.clock_pin:
            sense = polarity(clock_gate_logic(cellspec).state_function, related)
        else:
            raise OmenError(f"written Liberty: {cellspec.name}: no combinational arc {arc}")
    else:
        # a clear makes Q fall, a preset makes it rise; an active-low pin falls to act
        fn = cellspec.clear if timing_type == "clear" else cellspec.preset
        sense = async_sense(fn, related, timing_type)
        if sense is None:
            raise OmenError(f"written Liberty: {cellspec.name}: {related} is not of one polarity in "
                            f"its {timing_type} function {fn!r}")
    return WrittenArc(related, out_pin, timing_type, sense, tables)


def library_comment(models: list[CellModel]) -> str:
    """The library comment: what wrote it, and per cell which outputs carry no timing, which
    arcs are absent and why, and which cells of the run are left out."""
    parts = [COMMENT]
    for m in models:
        if not m.written:
            clock = m.arcs[0]
            parts.append(f"cell {m.cell} is left out, its clock arc {clock.arc}: "
                         f"{SHORT_WHY.get(clock.why, clock.why)}")
            continue
        for o in m.untimed_outputs:
            parts.append(f"pin {o} of {m.cell} has its function and no timing group: "
                         "its timing is not measured in this release")
        for a in m.arcs:
            if not a.written:
                parts.append(f"arc {a.arc} of {m.cell} is absent: {SHORT_WHY.get(a.why, a.why)}")
    return "; ".join(parts)


def cell_models(run_corner: str, strikes: list, sanity: list, timing: list[dict],
                out: Path) -> list[CellModel]:
    """For the cells struck in the run: write one Liberty library holding every cell whose
    clock arc is met, with every met arc, to `out` (a .lib file, or a folder for <library
    name>.lib), and check each arc's tables against the direct runs off its grid. What
    misses is left out with the measured error (bench specification, section 9): an arc
    that misses is dropped from its cell; a cell whose clock arc misses is dropped from
    the library; with no cell left, no file is kept."""
    from ..measure import Setting
    from ..sanity import grid_points, kit_liberty
    gates = sanity_gate(sanity)
    corner = config.corner(run_corner)
    vdd = corner.vdd_v
    offgrid_pts = config.written_liberty()["offgrid"]
    kit = None
    thresholds = None
    models: list[CellModel] = []
    built: dict[str, tuple] = {}          # cell -> (area, pins, qcrit, {arc: tables})
    for cell in sorted({r.spec.cell for r in strikes}):
        cs = config.cell(cell)
        m = CellModel(cell, run_corner, False,
                      arcs=[ArcModel(a, tt) for a, tt in cell_arcs(cs)],
                      untimed_outputs=tuple(cs.outputs[1:]))
        models.append(m)
        clock = m.arcs[0]
        for am in m.arcs:
            _sanity_verdict(gates, cell, am)
        if clock.why:
            _drop_cell(m)
            continue
        grid, tables = {}, {}
        for am in m.arcs:
            grid[am.arc] = select_timing(timing, cell, grid_points(), arc=am.arc)
            if am.why:
                continue
            try:
                tables[am.arc] = grid_tables(grid[am.arc], ARC_TABLES[am.timing_type])
            except OmenError as exc:
                _leave_out(am, WHY_GRID, f"grid of {am.arc}: {exc}")
        if clock.why:
            _drop_cell(m)
            continue
        try:
            pins = cell_pins_pf(cs, grid, vdd)
        except OmenError as exc:
            _leave_out(clock, WHY_PINS, f"pin capacitance: {exc}")
            _drop_cell(m)
            continue
        if kit is None:
            kit = Kit.from_env("sky130A")
            _lib_path, kit_lib = kit_liberty(Setting(cell, run_corner))
            thresholds = kit_lib.header.thresholds()
        built[cell] = (cell_area_um2(kit, cell), pins, _qcrit(cell, strikes), tables)
    if not built:
        return models

    def library() -> WrittenLibrary:
        cells = []
        for m in models:
            if m.cell not in built or m.arcs[0].why:
                continue
            area, pins, qcrit, tables = built[m.cell]
            cs = config.cell(m.cell)
            arcs = [written_arc(cs, a.arc, a.timing_type, tables[a.arc]) for a in m.arcs if not a.why]
            cells.append(written_cell(m.cell, run_corner, area, pins, arcs, qcrit))
        p = config.pulse()
        return WrittenLibrary(name=f"omen_strike_{corner.liberty_corner}", corner=run_corner,
                              vdd_v=vdd, temp_c=corner.temp_c, thresholds=thresholds,
                              cells=tuple(cells), tau_rise_ps=p.tau_rise_ps,
                              tau_fall_ps=p.tau_fall_ps, comment=library_comment(models))

    # Every candidate arc is written once and checked off the grid on its own tables.
    for m in models:
        if m.cell in built:
            m.written = True
            for am in m.arcs:
                am.written = not am.why
    lib = library()
    path = out if out.suffix == ".lib" else out / f"{lib.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_library(lib, path)
    changed = False
    for m in models:
        if m.cell not in built:
            continue
        for am in m.arcs:
            if am.why:
                continue
            recs = select_timing(timing, m.cell, offgrid_pts, arc=am.arc)
            try:
                v = offgrid_check(recs, path, m.cell, am.arc)
            except OmenError as exc:
                _leave_out(am, WHY_OFFGRID_RUN, f"off-grid check of {am.arc} could not run: {exc}")
                changed = True
                continue
            am.offgrid = v
            if not v.ok:
                _leave_out(am, WHY_OFFGRID, f"written tables of {am.arc} miss direct runs off the "
                           "grid: " + offgrid_miss_text(v))
                changed = True
        m.offgrid = m.arcs[0].offgrid
        if m.arcs[0].why:
            _drop_cell(m)
    kept = [m for m in models if m.written]
    if not kept:
        path.unlink()
        return models
    if changed:
        write_library(library(), path)
    for m in kept:
        m.path = path
    return models


def _drop_cell(m: CellModel) -> None:
    """The cell is left out: its clock arc's reason stands for it, every other arc of it
    is not written."""
    clock = m.arcs[0]
    m.written = False
    m.left_out = clock.left_out
    m.path = None
    for am in m.arcs[1:]:
        if not am.why:
            _leave_out(am, WHY_CELL, f"not written: the cell is left out ({clock.arc})")
        am.written = False


def checked_models(run_corner: str, strikes: list, sanity: list, timing: list[dict]) -> list[CellModel]:
    """cell_models written into a temporary folder and removed: the verdicts only."""
    with tempfile.TemporaryDirectory(prefix="omen_lib_") as tmp:
        models = cell_models(run_corner, strikes, sanity, timing, Path(tmp))
    for m in models:
        m.path = None
    return models
