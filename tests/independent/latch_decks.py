"""The own runs of the two latches and the clock gate (bench specification, section 2, at
corner nominal, extracted view, continuous model set), decks of tests/cases/independent/:
control_head.sp with latch_strike_run.sp, clock_arc_run.sp, async_arc_run.sp,
comb_arc_run.sp and pin_charge_run.sp.

Their own reading of bench specification, sections 5.2 and 5.4 (the instants are in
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
middle of the next CLK-high phase (7 ns)."""
from __future__ import annotations

import math

from .cells import AsyncArc, GateArc, GateCase
from .common import IndependentError, SAME_REL, STRIKE_TMAX_S, VDD
from .decks import (
    async_arc_run, case_circuit, case_text, clock_arc_run, ControlRun, Copy, fill, full_ramp_s,
    _g, OUTPUT_LOAD_F, pin_sources, _pwl, settle_s, step_s, strike_circuit, strike_values,
    two_edge_levels, TWO_EDGE_MEAS, _v,
)
from .liberty_read import Table
from .nodes import Node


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
    specification, section 5.4, as these checks read it). The clock's phases run between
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


# ---------------------------------------------------------------------------------------
# Runs at the written tables' grid points, and the pin capacitances (own_runs.run_written)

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
