"""The checks' own decks (templates in tests/cases/independent/), not the product's: for
dfxtp_1 several copies of the cell per deck (strike_head.sp + strike_copy.sp, timing.sp +
timing_copy.sp, pincap.sp); for the four more flip-flops, and for the latches' runs that
share them, decks that run their transients in turn from a .control block (control_head.sp
with strike_run.sp, clock_arc_run.sp, async_arc_run.sp). The latches' and the clock gate's
own runs are in latch_decks.py."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .cells import AsyncArc, CellCase
from .common import (
    CASES, D_RAMP_S, H_BASE_S, H_S_PER_PF, IndependentError, model_lib, NAMES, own_section_lib, SECTION,
    STRIKE_MODEL_SET, STRIKE_TMAX_S, T0_CLK, TAU_F, TAU_R, TEMP_C, VDD,
)
from .nodes import Node


# ---------------------------------------------------------------------------------------
# Ramps and strike instants

def full_ramp_s(tr_ns: float, th: dict, edge: str = "rise") -> float:
    """The full 0-100 % length of a linear ramp for a table input transition: the table
    value times the derating lies between the slew thresholds."""
    span = (th[f"slew_upper_threshold_pct_{edge}"] - th[f"slew_lower_threshold_pct_{edge}"]) / 100
    if not span > 0:
        raise IndependentError(f"slew thresholds of {edge} give no span ({span})")
    return tr_ns * 1e-9 * th["slew_derate_from_library"] / span


def strike_t0(node: Node, phase: str) -> float:
    """Mid-phase strike instant: the node's latch is opaque while CLK is at its level."""
    if phase == "opaque":
        return T0_CLK[node.opaque_while_clk]
    if phase == "transparent":
        return T0_CLK[1 - node.opaque_while_clk]
    raise IndependentError(f"strike phase {phase!r} is not opaque or transparent")


# ---------------------------------------------------------------------------------------
# Deck builders

def fill(template: str, values: dict, where: str) -> str:
    """Replace {{KEY}} placeholders; a placeholder left without a value is an error."""
    text = template
    for k, v in values.items():
        text = text.replace("{{" + k + "}}", str(v))
    left = sorted(set(re.findall(r"\{\{(\w+)\}\}", text)))
    if left:
        raise IndependentError(f"{where}: no value for {', '.join(left)}")
    return text


def case(name: str) -> str:
    p = CASES / name
    if not p.is_file():
        raise IndependentError(f"{p}: deck template missing")
    return p.read_text()


def _g(x: float) -> str:
    return f"{x:.9g}"


def common_values(model_set: str, wrapped: Path) -> dict:
    return {"MODEL_LIB": own_section_lib(model_set), "MODEL_SET": model_set, "SECTION": SECTION,
            "TEMP": TEMP_C, "VDD": _g(VDD), "WRAPPED": Path(wrapped).resolve()}


Q_READS = {"qa": 1.9, "qb": 2.9, "qc": 3.9, "qd": 4.9, "qe": 5.9}
TIMING_MEAS = ["drise", "dfall", "trise", "tfall", *Q_READS]
PINCAP_MEAS = ["qclk", "qdrise", "qdfall", "qlo", "qhi"]
PINCAP_STOP_S = 9e-9
# Largest time step of the timing copies: Q's 20-80 % edges take 11 to 25 ps at the least
# loads, 45 ps and more from 0.008 pF up. Runs of 2026-12-17 (own decks, extracted and
# plain view): at 0.0005 pF a 2 ps step put the transitions up to 1.1 % above those of a
# 0.5 ps step; at 0.009 pF 2 ps and 0.5 ps agree within 0.03 %. So 0.5 ps below 5 fF of
# load, 2 ps above; 1 ps for the pin capacitance copy.
TMAX_FAST, FAST_LOAD_PF = 0.5e-12, 0.005
TMAX_TIMING, TMAX_PINCAP = 2e-12, 1e-12


@dataclass
class TimingCopy:
    """One copy of the cell in a timing deck: a table point (kind "timing") or the pin
    capacitance copy (kind "pincap")."""
    kind: str
    key: tuple              # what the result is filed under
    model_set: str
    view: str
    label: str
    block: str              # its lines of the deck
    names: list             # its .meas names
    tstop: float
    tmax: float
    th: dict
    h: float = 0.0


def timing_copy(kind: str, key: tuple, label: str, tr_ns: float, ld_pf: float, th: dict,
                model_set: str, view: str, cell_name: str) -> TimingCopy:
    """timing_copy.sp for one (input transition, load) point: half period H = 3 ns +
    the clock ramp + 20 ns per pF of load."""
    r = full_ramp_s(tr_ns, th, "rise")
    h = H_BASE_S + r + H_S_PER_PF * ld_pf
    v = {"K": label, "VDD": _g(VDD), "CELL": cell_name, "TR_NS": _g(tr_ns), "RAMP": _g(r),
         "H": _g(h), "CLK_TD": _g(h - r / 2), "CLK_PW": _g(h - r), "PERIOD": _g(2 * h),
         "D_UP0": _g(1.5 * h), "D_UP1": _g(1.5 * h + D_RAMP_S),
         "D_DN0": _g(3.5 * h), "D_DN1": _g(3.5 * h + D_RAMP_S),
         "LOAD_F": _g(ld_pf * 1e-12),
         "V_IN_RISE": _g(th["input_threshold_pct_rise"] / 100 * VDD),
         "V_OUT_RISE": _g(th["output_threshold_pct_rise"] / 100 * VDD),
         "V_OUT_FALL": _g(th["output_threshold_pct_fall"] / 100 * VDD),
         "V_LO_RISE": _g(th["slew_lower_threshold_pct_rise"] / 100 * VDD),
         "V_HI_RISE": _g(th["slew_upper_threshold_pct_rise"] / 100 * VDD),
         "V_LO_FALL": _g(th["slew_lower_threshold_pct_fall"] / 100 * VDD),
         "V_HI_FALL": _g(th["slew_upper_threshold_pct_fall"] / 100 * VDD),
         "T_Q_RISE_AFTER": _g(2.5 * h), "T_Q_FALL_AFTER": _g(4.5 * h)}
    for name, k in Q_READS.items():
        v[f"T_{name[1].upper()}"] = _g(k * h)
    block = fill(case("timing_copy.sp"), v, f"timing_copy.sp ({label}: {tr_ns} ns, {ld_pf} pF)")
    tmax = TMAX_FAST if ld_pf < FAST_LOAD_PF else TMAX_TIMING
    return TimingCopy(kind, key, model_set, view, label, block,
                      [f"{n}_{label}" for n in TIMING_MEAS], 6 * h, tmax, th, h)


def pincap_copy(label: str, tr_ns: float, ld_pf: float, th: dict, model_set: str,
                view: str, cell_name: str) -> TimingCopy:
    r = full_ramp_s(tr_ns, th, "rise")
    v = {"K": label, "VDD": _g(VDD), "CELL": cell_name, "TR_NS": _g(tr_ns), "RAMP": _g(r),
         "CLK_TD": _g(2e-9 - r / 2), "CLK_PW": _g(2e-9 - r), "LOAD_F": _g(ld_pf * 1e-12),
         "CLK_FROM": _g(6e-9 - r / 2), "CLK_TO": _g(6e-9 + r / 2 + 0.1e-9)}
    block = fill(case("pincap.sp"), v, "pincap.sp")
    return TimingCopy("pincap", ("pincap",), model_set, view, label, block,
                      [f"{n}_{label}" for n in PINCAP_MEAS], PINCAP_STOP_S, TMAX_PINCAP, th)


def timing_deck(copies: list[TimingCopy], wrapped: Path, title: str) -> str:
    """timing.sp holding the copies (one model set), to the latest stop they need, with
    the least largest step they need."""
    sets = {c.model_set for c in copies}
    if len(sets) != 1:
        raise IndependentError(f"{title}: copies of model sets {sorted(sets)} in one deck")
    v = dict(common_values(copies[0].model_set, wrapped))
    v.update({"COPIES": "\n".join(c.block for c in copies),
              "TSTOP": _g(max(c.tstop for c in copies)), "TMAX": _g(min(c.tmax for c in copies))})
    return fill(case("timing.sp"), v, title)


def group_copies(copies: list[TimingCopy], per_deck: int) -> list[list[TimingCopy]]:
    """Decks of at most per_deck copies, each of one model set and view, copies of like
    largest step (the pin capacitance copy with the fine ones) and length together."""
    out = []
    by: dict[tuple, list] = {}
    for c in copies:
        by.setdefault((c.model_set, c.view, c.tmax < TMAX_TIMING), []).append(c)
    for _, cs in sorted(by.items()):
        cs = sorted(cs, key=lambda c: (c.tstop, c.label))
        out += _chunks(cs, per_deck)
    return out


def timing_values(meas: dict, c: TimingCopy) -> dict:
    d = c.th["slew_derate_from_library"]
    k = c.label
    return {"cell_rise": meas[f"drise_{k}"] * 1e9, "cell_fall": meas[f"dfall_{k}"] * 1e9,
            "rise_transition": meas[f"trise_{k}"] * 1e9 / d,
            "fall_transition": meas[f"tfall_{k}"] * 1e9 / d,
            "half_period_ns": c.h * 1e9, "levels": {q: meas[f"{q}_{k}"] for q in Q_READS}}


def pin_caps_pf(meas: dict, k: str) -> dict:
    """C = charge the source gives over an edge / vdd (CLK: its rising edge at which Q
    rises; D: the mean of its rising and falling edge). A rising edge draws charge out of
    its source (negative integral of i(V)), a falling one gives it back; Q must rise at
    the clock edge."""
    qclk, qr, qf = meas[f"qclk_{k}"], meas[f"qdrise_{k}"], meas[f"qdfall_{k}"]
    lo, hi = meas[f"qlo_{k}"], meas[f"qhi_{k}"]
    if not (lo < 0.2 * VDD and hi > 0.8 * VDD):
        raise IndependentError(f"pincap copy {k}: Q {lo:.3f} V before and {hi:.3f} V after the "
                               "clock edge: Q did not rise there")
    if not qclk < 0:
        raise IndependentError(f"pincap copy {k}: CLK rising edge charge {qclk:.4g} C: wrong sign")
    if not (qr < 0 < qf):
        raise IndependentError(f"pincap copy {k}: D edge charges {qr:.4g} C rising, {qf:.4g} C "
                               "falling: wrong signs")
    return {"CLK": -qclk / VDD * 1e12, "D": (abs(qr) + abs(qf)) / 2 / VDD * 1e12}


@dataclass(frozen=True)
class Copy:
    label: str
    node: str
    latch: str
    state: int
    phase: str
    t0: float
    q_fc: float
    push: bool


def strike_deck(copies: list[Copy], wrapped: Path, probes: dict, title: str) -> str:
    tpl = case("strike_copy.sp")
    blocks = []
    for c in copies:
        m = f"m{c.label}"
        blocks.append(fill(tpl, {
            "K": c.label, "LATCH": c.latch, "NODE": c.node, "STATE": c.state, "PHASE": c.phase,
            "T0": _g(c.t0), "Q_FC": _g(c.q_fc),
            "DIRECTION": "pushed in" if c.push else "pulled out",
            "PROBE_CELL": probes[c.node],
            "FROM": "0" if c.push else m, "TO": m if c.push else "0",
            "AMP": f"{c.q_fc * 1e-15 / (TAU_F - TAU_R):.9g}",
        }, f"strike_copy.sp ({c.label})"))
    v = common_values(STRIKE_MODEL_SET, wrapped)
    v["COPIES"] = "\n".join(blocks)
    return fill(case("strike_head.sp"), v, title)


def strike_names(copies: list[Copy]) -> list[str]:
    return [f"{p}{c.label}" for c in copies for p in ("vn", "vq", "qi")]


@dataclass
class Strike:
    """One independent strike: set charge, Q at the sampling edge, node level at t0, and
    the charge the sense source saw go into the node (negative: pulled out)."""
    q_fc: float
    push: bool
    state: int
    vq: float
    vn: float
    injected_fc: float

    @property
    def upset(self) -> bool:
        return (self.vq > VDD / 2) != (self.state == 1)


def _chunks(items: list, size: int) -> list[list]:
    k = max(1, math.ceil(len(items) / size))
    per = math.ceil(len(items) / k)
    return [items[i:i + per] for i in range(0, len(items), per)]


# =======================================================================================
# The four more flip-flops: decks that run their transients in turn from a .control block
# (the models load once per deck)

OUTPUT_LOAD_F = 2e-15               # bench specification, section 5.2: on every output
T_INIT_S = 0.2e-9                   # the first (initialising) active edge of a timing run
SETTLE_MARGIN_S = 0.5e-9
SETTLE_TRANSITIONS = 3.0
SETTLED_FRACTION = 0.01             # Q within 1 % of vdd of a rail: settled
# Largest time step of the timing runs of the four cells: 1 ps where the kit's least output
# transition of the arc at the point is below 40 ps (the least loads), else 2 ps. Runs of
# 2026-12-17 (own decks, extracted view, sdfxtp_1 and dfbbn_1 clock arcs, dfrtp_4 RESET_B->Q):
# halving every step moved no delay or transition by more than 0.05 %; 1 ps instead of
# 0.5 ps at the least loads moved the transitions by at most 0.09 %.
FAST_TRANSITION_NS = 0.04
MORE_TMAX_FAST, MORE_TMAX = 1e-12, 2e-12
CONTROL_END = "omen-independent: end of the control block"
# Strikes of the four cells (bench specification, sections 5.2 to 5.4): a 4 ns clock with
# 50 ps ramps whose active edges cross 50 % at 0.5 ns (it initialises the cell) and 4.5 ns
# (Q is read there); the clock is at its active level from 0.5 to 2.5 ns and idle from
# 2.5 to 4.5 ns; a strike lands in the middle of one of these phases.
MORE_CLOCK_TD = "0.475n"
MORE_STRIKE_T0 = {"active": 1.5e-9, "idle": 3.5e-9}
MORE_SAMPLE_EDGE = 2                # the active edge at 4.5 ns
MORE_STRIKE_STOP_S = 4.7e-9


def case_strike_t0(case: CellCase, node: Node, phase: str) -> float:
    """Mid-phase strike instant: 1.5 ns while the clock is at its active level, 3.5 ns
    while it is idle (MORE_STRIKE_T0)."""
    at = {case.active_level: MORE_STRIKE_T0["active"], 1 - case.active_level: MORE_STRIKE_T0["idle"]}
    if phase == "opaque":
        return at[node.opaque_while_clk]
    if phase == "transparent":
        return at[1 - node.opaque_while_clk]
    raise IndependentError(f"strike phase {phase!r} is not opaque or transparent")


SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")


def pin_sources(case, ports: list[str], outputs, source, after_ties=None) -> list[str]:
    """A source line for every input port of `case` (its supplies and `outputs` left out):
    `source(pin, net)` if it gives one, else the pin's tie of case.ties at its level, else
    `after_ties(pin, net)`; a pin none of these gives a source raises IndependentError."""
    ties = dict(case.ties)
    out = []
    for p in ports:
        net = p.lower()
        if p in SUPPLIES or p in outputs:
            continue
        line = source(p, net)
        if line is None and p in ties:
            line = f"V{net} {net} 0 {_g(VDD * ties[p])}"
        if line is None and after_ties is not None:
            line = after_ties(p, net)
        if line is None:
            raise IndependentError(f"{case.cell}: no source for input pin {p} (bench "
                                   f"specification, section 5.2, as {type(case).__name__} gives it)")
        out.append(line)
    return out


def input_sources(case: CellCase, ports: list[str], family: str, pin: str | None = None) -> list[str]:
    """Sources of every input port: the clock, D, the ties, the complement pins and, for an
    asynchronous arc, its pin (family "clock", "async" or "strike"). Sources a run alters
    are PWL (timing) or DC (D and complement pins of strike and async runs); their first
    values are placeholders, every run sets its own."""
    def source(p, net):
        if p == case.clock_pin:
            idle = 0.0 if case.active == "rising" else VDD
            if family == "strike":
                a, b = (0.0, VDD) if case.active == "rising" else (VDD, 0.0)
                return f"V{net} {net} 0 PULSE({_g(a)} {_g(b)} {MORE_CLOCK_TD} 50p 50p 1.95n 4n)"
            return f"V{net} {net} 0 PWL(0 {_g(idle)} 1 {_g(idle)})"
        if p == "D":
            return f"VD d 0 PWL(0 0 1 0)" if family == "clock" else "VD d 0 0"
        if p == pin:
            return f"V{net} {net} 0 PWL(0 {_g(VDD)} 1 {_g(VDD)})"
        return None

    def complement(p, net):
        if p in case.complement:
            return (f"V{net} {net} 0 PWL(0 {_g(VDD)} 1 {_g(VDD)})" if family == "clock"
                    else f"V{net} {net} 0 {_g(VDD)}")
        return None
    return pin_sources(case, ports, case.outputs, source, complement)


def case_circuit(case: CellCase, ports: list[str], subckt: str, family: str,
                 pin: str | None = None, extra_ports: list[str] = ()) -> str:
    missing = [p for p in ("D", case.clock_pin, *case.outputs) if p not in ports]
    if missing:
        raise IndependentError(f"{case.cell}: kit ports {' '.join(ports)} lack {' '.join(missing)}")
    lines = input_sources(case, ports, family, pin)
    lines.append(f"X1 {' '.join(p.lower() for p in ports)} {' '.join(extra_ports)} {subckt}".replace("  ", " "))
    lines.append(f"CL q 0 {_g(OUTPUT_LOAD_F)}")
    lines += [f"CL{p.lower()} {p.lower()} 0 {_g(OUTPUT_LOAD_F)}" for p in case.outputs[1:]]
    return "\n".join(lines)


def _pwl(points: list[tuple]) -> str:
    ts = [t for t, _ in points]
    if any(b <= a for a, b in zip(ts, ts[1:])):
        raise IndependentError(f"PWL times not increasing: {ts}")
    return " ".join(f"{_g(t)} {_g(v)}" for t, v in points)


@dataclass
class ControlRun:
    """One transient of a .control deck: its lines, its measurement names, what it is."""
    kind: str               # "clock", "async", "strike"
    label: str
    block: str
    names: list
    points: float           # tstop / tmax, to order the decks
    key: tuple = ()
    meta: dict = field(default_factory=dict)


def settle_s(case: CellCase, kit: dict, arcs: list[str], tr_ns: float, ld_pf: float) -> float:
    """Time from the start of an input ramp's end for Q to settle: 0.5 ns + the kit's
    delay + 3 x its transition at the point, the largest over the arcs' tables (the
    check of Q's levels in each run shows whether it did)."""
    worst = 0.0
    for arc in arcs:
        t = kit[arc]
        for edge in ("rise", "fall"):
            d, s = NAMES[(edge, "delay")], NAMES[(edge, "transition")]
            if d in t and s in t:
                a, b = t[d].at(tr_ns, ld_pf), t[s].at(tr_ns, ld_pf)
                if a is None or b is None:
                    raise IndependentError(f"{case.cell} {arc}: ({tr_ns} ns, {ld_pf} pF) is not on "
                                           "the kit's table grid")
                worst = max(worst, (a + SETTLE_TRANSITIONS * b) * 1e-9)
    return SETTLE_MARGIN_S + worst


def step_s(kit_arc: dict, tr_ns: float, ld_pf: float) -> float:
    """Largest time step of a timing run: 1 ps where the kit's least output transition
    of the arc at that point is below 40 ps, else 2 ps (MORE_TMAX_FAST)."""
    trans = [kit_arc[n].at(tr_ns, ld_pf) for n in ("rise_transition", "fall_transition") if n in kit_arc]
    if not trans or any(x is None for x in trans):
        raise IndependentError(f"({tr_ns} ns, {ld_pf} pF): no transition of the kit's table")
    return MORE_TMAX_FAST if min(trans) < FAST_TRANSITION_NS else MORE_TMAX


def _v(th: dict, name: str) -> str:
    return _g(th[name] / 100 * VDD)


def two_edge_levels(th: dict) -> dict:
    """The output thresholds and slew levels (V) of both output edges, for the runs whose
    output rises and then falls (clock_arc_run.sp, comb_arc_run.sp)."""
    return {"V_OUT_RISE": _v(th, "output_threshold_pct_rise"), "V_OUT_FALL": _v(th, "output_threshold_pct_fall"),
            "V_LO_RISE": _v(th, "slew_lower_threshold_pct_rise"), "V_HI_RISE": _v(th, "slew_upper_threshold_pct_rise"),
            "V_LO_FALL": _v(th, "slew_lower_threshold_pct_fall"), "V_HI_FALL": _v(th, "slew_upper_threshold_pct_fall")}


TWO_EDGE_MEAS = ("drise", "dfall", "trise", "tfall", "qa", "qb", "qz")


def clock_arc_run(case: CellCase, label: str, tr_ns: float, ld_pf: float, th: dict, kit: dict,
                  key: tuple) -> ControlRun:
    """clock_arc_run.sp for one point of the clock arc: edge A (Q rises), edge B (Q falls)."""
    edge = "rise" if case.active == "rising" else "fall"
    r = full_ramp_s(tr_ns, th, edge)
    s = settle_s(case, kit, [case.clock_arc], tr_ns, ld_pf)
    f = D_RAMP_S
    idle, act = (0.0, VDD) if case.active == "rising" else (VDD, 0.0)
    ti0, ti1 = T_INIT_S, T_INIT_S + 0.5e-9
    td1 = ti1 + f + 0.05e-9
    ta0 = max(ti0 + f + s, td1 + f + 1e-9)
    ta1 = ta0 + r + s
    td2 = ta1 + f + 0.05e-9
    tb0 = td2 + f + 1e-9
    tstop = tb0 + r + s
    clk = _pwl([(0, idle), (ti0, idle), (ti0 + f, act), (ti1, act), (ti1 + f, idle), (ta0, idle),
                (ta0 + r, act), (ta1, act), (ta1 + f, idle), (tb0, idle), (tb0 + r, act)])
    d = [(0, 0.0), (td1, 0.0), (td1 + f, VDD), (td2, VDD), (td2 + f, 0.0)]
    comp = "\n".join(f"alter @v{p.lower()}[pwl] = [ {_pwl([(t, VDD - v) for t, v in d])} ]"
                     for p in case.complement) or "* no complement pin"
    tmax = step_s(kit[case.clock_arc], tr_ns, ld_pf)
    v = {"K": label, "ARC": case.clock_arc, "TR_NS": _g(tr_ns), "RAMP": _g(r), "LOAD_F": _g(ld_pf * 1e-12),
         "CLOCK": case.clock_pin, "CLOCK_NET": case.clock_pin.lower(), "T_INIT": _g(ti0),
         "T_D_UP": _g(td1), "TA0": _g(ta0), "TB0": _g(tb0), "CLOCK_PWL": clk, "D_PWL": _pwl(d),
         "COMPLEMENT_ALTERS": comp, "TSTOP": _g(tstop), "T_END": _g(tstop - 1e-12), "TMAX": _g(tmax),
         "ACTIVE": "RISE" if case.active == "rising" else "FALL",
         "V_IN": _v(th, f"input_threshold_pct_{edge}"), **two_edge_levels(th)}
    block = fill(case_text("clock_arc_run.sp"), v, f"clock_arc_run.sp ({case.short} {label})")
    names = [f"{n}_{label}" for n in TWO_EDGE_MEAS]
    return ControlRun("clock", label, block, names, tstop / tmax, key,
                      {"th": th, "tstop": tstop, "tmax": tmax, "ta0": ta0, "tb0": tb0})


def async_arc_run(case: CellCase, arc: AsyncArc, label: str, tr_ns: float, ld_pf: float, th: dict,
                  kit: dict, key: tuple) -> ControlRun:
    """async_arc_run.sp for one point of an asynchronous arc: D and an active clock edge
    set Q to the level the arc moves it from, the clock stays idle, the pin falls."""
    r = full_ramp_s(tr_ns, th, "fall")
    s = settle_s(case, kit, [case.clock_arc, arc.arc], tr_ns, ld_pf)
    f = D_RAMP_S
    idle, act = (0.0, VDD) if case.active == "rising" else (VDD, 0.0)
    ti0, ti1 = T_INIT_S, T_INIT_S + 0.5e-9
    tp0 = max(ti0 + f + s, ti1 + f + 0.5e-9)
    tstop = tp0 + r + s
    d_level = VDD if arc.q_edge == "fall" else 0.0
    clk = _pwl([(0, idle), (ti0, idle), (ti0 + f, act), (ti1, act), (ti1 + f, idle)])
    pin = _pwl([(0, VDD), (tp0, VDD), (tp0 + r, 0.0)])
    comp = "\n".join(f"alter v{p.lower()} dc = {_g(VDD - d_level)}" for p in case.complement) \
        or "* no complement pin"
    tmax = step_s(kit[arc.arc], tr_ns, ld_pf)
    e = arc.q_edge
    v_from, v_to = ((_v(th, "slew_upper_threshold_pct_fall"), _v(th, "slew_lower_threshold_pct_fall"))
                    if e == "fall" else
                    (_v(th, "slew_lower_threshold_pct_rise"), _v(th, "slew_upper_threshold_pct_rise")))
    v = {"K": label, "ARC": arc.arc, "TIMING_TYPE": arc.timing_type, "TR_NS": _g(tr_ns), "RAMP": _g(r),
         "LOAD_F": _g(ld_pf * 1e-12), "D_LEVEL": _g(d_level), "CLOCK": case.clock_pin,
         "CLOCK_NET": case.clock_pin.lower(), "T_INIT": _g(ti0), "PIN": arc.pin,
         "PIN_NET": arc.pin.lower(), "TP0": _g(tp0), "Q_EDGE": e, "CLOCK_PWL": clk, "PIN_PWL": pin,
         "COMPLEMENT_ALTERS": comp, "TSTOP": _g(tstop), "T_END": _g(tstop - 1e-12), "TMAX": _g(tmax),
         "V_IN": _v(th, "input_threshold_pct_fall"), "V_OUT": _v(th, f"output_threshold_pct_{e}"),
         "Q_EDGE_KW": "FALL" if e == "fall" else "RISE", "V_FROM": v_from, "V_TO": v_to}
    block = fill(case_text("async_arc_run.sp"), v, f"async_arc_run.sp ({case.short} {label})")
    names = [f"{n}_{label}" for n in ("d", "t", "qa", "qz")]
    return ControlRun("async", label, block, names, tstop / tmax, key,
                      {"th": th, "arc": arc, "tstop": tstop, "tmax": tmax, "tp0": tp0})


def _settled(v: float, level: int) -> bool:
    return v > (1 - SETTLED_FRACTION) * VDD if level else v < SETTLED_FRACTION * VDD


def control_timing_values(meas: dict, run: ControlRun) -> dict:
    """The run's table figures (ns; transitions divided by the derating), once Q is seen
    settled before each measured edge and at the end; else IndependentError."""
    k, d = run.label, run.meta["th"]["slew_derate_from_library"]
    if run.kind == "clock":
        levels = (("qa", 0, "before edge A"), ("qb", 1, "before edge B"), ("qz", 0, "at the stop time"))
    else:
        q0 = 1 if run.meta["arc"].q_edge == "fall" else 0
        levels = (("qa", q0, "before the pin falls"), ("qz", 1 - q0, "at the stop time"))
    for name, level, when in levels:
        x = meas[f"{name}_{k}"]
        if not _settled(x, level):
            raise IndependentError(f"timing run {k}: Q {x:.4f} V {when}, not within "
                                   f"{SETTLED_FRACTION:.0%} of {level * VDD:g} V: not settled")
    if run.kind == "clock":
        return {"cell_rise": meas[f"drise_{k}"] * 1e9, "cell_fall": meas[f"dfall_{k}"] * 1e9,
                "rise_transition": meas[f"trise_{k}"] * 1e9 / d,
                "fall_transition": meas[f"tfall_{k}"] * 1e9 / d}
    a = run.meta["arc"]
    delay, trans = a.tables
    return {delay: meas[f"d_{k}"] * 1e9, trans: meas[f"t_{k}"] * 1e9 / d}


def strike_values(node_index: dict, c: Copy) -> dict:
    """The values of a strike run's template common to every cell: the strike, its
    amplitude, and one alter per strike source of the deck (the struck one, I, to its
    amplitude, the others to 0)."""
    amp = c.q_fc * 1e-15 / (TAU_F - TAU_R) * (1 if c.push else -1)
    i = node_index[c.node]
    alters = "\n".join(f"alter @i{j}[exp] = [ 0 {amp if j == i else 0:.9g} {_g(c.t0)} 5p {_g(c.t0)} 50p ]"
                       for j in sorted(node_index.values()))
    return {"K": c.label, "LATCH": c.latch, "NODE": c.node, "STATE": c.state, "PHASE": c.phase,
            "T0": _g(c.t0), "Q_FC": _g(c.q_fc), "DIRECTION": "pushed in" if c.push else "pulled out",
            "AMP": f"{amp:.9g}", "SOURCE_ALTERS": alters, "I": i,
            "D_LEVEL": _g(VDD if c.state == 1 else 0.0)}


def strike_run(case: CellCase, node_index: dict, c: Copy) -> ControlRun:
    """strike_run.sp: one strike, every strike source of the deck set (the struck one to
    its amplitude, the others to 0)."""
    d_level = VDD if c.state == 1 else 0.0
    comp = "\n".join(f"alter v{p.lower()} dc = {_g(VDD - d_level)}" for p in case.complement) \
        or "* no complement pin"
    v = {**strike_values(node_index, c), "COMPLEMENT_ALTERS": comp, "TSTOP": _g(MORE_STRIKE_STOP_S),
         "CLOCK_NET": case.clock_pin.lower(), "V_HALF": _g(VDD / 2), "N_EDGE": MORE_SAMPLE_EDGE,
         "ACTIVE": "RISE" if case.active == "rising" else "FALL"}
    block = fill(case_text("strike_run.sp"), v, f"strike_run.sp ({case.short} {c.label})")
    return ControlRun("strike", c.label, block, [f"{n}_{c.label}" for n in ("vn", "vq", "qi")],
                      MORE_STRIKE_STOP_S / STRIKE_TMAX_S, (c.node, c.state, c.phase), {"copy": c})


def strike_circuit(case: CellCase, ports: list[str], subckt: str, node_index: dict,
                   circuit=None) -> str:
    """The strike deck's circuit: `circuit` (case_circuit unless given) of family "strike"
    with the struck nodes as extra ports, and a strike source at each of them."""
    nodes = sorted(node_index, key=node_index.get)
    lines = [(circuit or case_circuit)(case, ports, subckt, "strike",
                                       extra_ports=[f"sn{node_index[n]}" for n in nodes])]
    for n in nodes:
        i = node_index[n]
        lines += [f"* strike source at {n}: i(vs{i}) is minus the current pushed into the node",
                  f"VS{i} sn{i} m{i} 0", f"I{i} 0 m{i} EXP(0 0 1n 5p 1n 50p)"]
    return "\n".join(lines)


def control_deck(case: CellCase, purpose: str, model_set: str, wrapped: Path, circuit: str,
                 runs: list[ControlRun]) -> str:
    v = dict(common_values(model_set, wrapped))
    v.update({"PURPOSE": purpose, "CELL": case.cell, "CIRCUIT": circuit,
              "RUNS": "\n\n".join(r.block for r in runs), "END_MARK": CONTROL_END})
    return fill(case_text("control_head.sp"), v, f"control deck {case.short}: {purpose}")


def strike_from(meas: dict, c: Copy) -> Strike:
    return Strike(q_fc=c.q_fc, push=c.push, state=c.state, vq=meas[f"vq_{c.label}"],
                  vn=meas[f"vn_{c.label}"], injected_fc=-meas[f"qi_{c.label}"] * 1e15)


def case_text(name: str) -> str:
    return case(name)


def _async_arc(case: CellCase, arc: str):
    return next((x for x in case.async_arcs if x.arc == arc), None)


def more_timing_run(case: CellCase, arc: str, label: str, tr_ns: float, ld_pf: float, th: dict,
                    kit: dict, key: tuple) -> ControlRun:
    a = _async_arc(case, arc)
    if a is None:
        return clock_arc_run(case, label, tr_ns, ld_pf, th, kit, key)
    return async_arc_run(case, a, label, tr_ns, ld_pf, th, kit, key)


def more_timing_circuit(case: CellCase, ports: list[str], subckt: str, arc: str) -> str:
    a = _async_arc(case, arc)
    return case_circuit(case, ports, subckt, "clock" if a is None else "async",
                        pin=None if a is None else a.pin)
