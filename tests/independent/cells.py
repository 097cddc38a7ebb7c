"""The checked cells besides sky130_fd_sc_hd__dfxtp_1 (tests/conftest.py's CELL), as these
checks read bench specification, sections 2 and 5.2, and the kit's Liberty (written here, not
read from the product's configuration): the four more flip-flops (CellCase, MORE) and the two
latches and the clock gate (GateCase, GATES)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .common import CASES, IndependentError, NAMES, TABLES


# =======================================================================================
# Four more flip-flops: dfrtp_4, dfbbn_1, sdfxtp_1, edfxtp_1 (bench specification,
# section 2). For each: its own extraction and node list, the least Qcrit of each stored
# state re-measured, and every extracted-view deck-sanity point of each arc re-measured,
# with decks that run their transients in turn from a .control block (the models load
# once per deck; decks.py).

@dataclass(frozen=True)
class AsyncArc:
    """An asynchronous arc to Q: `pin` (active low) falls and Q makes `q_edge`."""
    pin: str
    timing_type: str        # the kit's timing group of pin Q: "clear" or "preset"
    q_edge: str             # "fall" (clear) or "rise" (preset)

    @property
    def arc(self) -> str:
        return f"{self.pin}->Q"

    @property
    def tables(self) -> tuple:
        return (NAMES[(self.q_edge, "delay")], NAMES[(self.q_edge, "transition")])


class KitCellNames:
    """The short name and the own node list of a case's `cell` (CellCase of the four
    flip-flops, GateCase of the latches and the clock gate)."""
    cell: str

    @property
    def short(self) -> str:
        return self.cell.removeprefix("sky130_fd_sc_hd__")

    @property
    def node_file(self) -> Path:
        return CASES / f"{self.short}_storage_nodes.toml"


@dataclass(frozen=True)
class CellCase(KitCellNames):
    """A cell's test conditions as these checks read bench specification, sections 2 and
    5.2 (clock pin and active edge; enables select D: DE = 1, SCE = 0; asynchronous set
    and reset inactive: RESET_B = SET_B = 1; SCD at the complement of the stored value;
    2 fF on every output) and its asynchronous arcs as the kit's Liberty gives them (pin
    Q's clear and preset groups; the preset group's cell_fall needs RESET_B held active,
    outside section 5.2, and is not measured). Written here, not read from the product's
    configuration."""
    cell: str
    clock_pin: str
    active: str                         # "rising" | "falling"
    ties: tuple = ()                    # (pin, level)
    complement: tuple = ()              # pins at the complement of the stored value
    outputs: tuple = ("Q",)             # Q first: the sampled output
    async_arcs: tuple = ()

    @property
    def clock_arc(self) -> str:
        return f"{self.clock_pin}->Q"

    @property
    def arcs(self) -> tuple:
        return (self.clock_arc,) + tuple(a.arc for a in self.async_arcs)

    @property
    def active_level(self) -> int:
        """The clock level after an active edge."""
        return 1 if self.active == "rising" else 0

    def arc_tables_wanted(self, arc: str) -> tuple:
        if arc == self.clock_arc:
            return TABLES
        for a in self.async_arcs:
            if a.arc == arc:
                return a.tables
        raise IndependentError(f"{self.cell}: no arc {arc!r} (arcs: {', '.join(self.arcs)})")


MORE = (
    CellCase("sky130_fd_sc_hd__dfrtp_4", "CLK", "rising", ties=(("RESET_B", 1),),
             async_arcs=(AsyncArc("RESET_B", "clear", "fall"),)),
    CellCase("sky130_fd_sc_hd__dfbbn_1", "CLK_N", "falling", ties=(("RESET_B", 1), ("SET_B", 1)),
             outputs=("Q", "Q_N"),
             async_arcs=(AsyncArc("RESET_B", "clear", "fall"), AsyncArc("SET_B", "preset", "rise"))),
    CellCase("sky130_fd_sc_hd__sdfxtp_1", "CLK", "rising", ties=(("SCE", 0),), complement=("SCD",)),
    CellCase("sky130_fd_sc_hd__edfxtp_1", "CLK", "rising", ties=(("DE", 1),)),
)
MORE_BY_CELL = {c.cell: c for c in MORE}
# Cells whose kit Liberty groups are read in the same pass as those above (about 12 s
# however many cells are kept): the latches and the clock gate (GATES below).
OTHER_KIT_CELLS = ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlrtp_2", "sky130_fd_sc_hd__dlclkp_1")


# ---------------------------------------------------------------------------------------
# The two latches and the clock gate: dlxtp_1 (latch, transparent while GATE is high),
# dlrtp_2 (the same with an asynchronous reset RESET_B) and dlclkp_1 (integrated clock
# gate: its latch is transparent while CLK is low, GCLK = CLK and the latched enable)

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
        """The latch as a CellCase of the four flip-flops (the enable's rising edge as the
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


def gate_pins(gc: GateCase) -> tuple:
    """The input pins whose capacitance the own runs measure: each arc's driven pin (GATE,
    D, RESET_B; CLK of the clock gate) and the clock gate's GATE."""
    pins = [a.related for a in gc.arc_specs] + [gc.clock_pin, gc.data_pin]
    return tuple(dict.fromkeys(pins))
