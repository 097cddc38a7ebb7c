"""Timing of a cell's arcs measured with the bench's own decks.

The clock arc (CLK->Q, or CLK_N->Q of a cell clocked on the falling edge; GATE->Q of a
latch, timed from the edge that opens it): one deck per (input transition, load) point
clocks a 1 then a 0 through the cell; one transient gives the rise and fall delay and the
rise and fall output transition, and the charge the clock, data and static-pin sources
give the cell (for pin capacitances). A combinational arc (D->Q through an open latch,
CLK->GCLK of the clock gate with its enable at 1): the input rises and falls once, each
output edge timed from the input edge of its own direction. An asynchronous arc
(RESET_B->Q clear, SET_B->Q preset): the pin goes active and is released once; one
transient gives the delay and transition of the one output edge it makes, and the charge
over the pin's two edges. Thresholds and slew derating come from a Liberty header (bench
specification, section 8.2):

- the input ramp is linear, 0 to 100 %; a table input transition t_lib means
  t_lib * slew_derate_from_library between the slew thresholds, so the full
  ramp is that divided by (upper - lower) / 100;
- delay: input threshold crossing of the input pin to output threshold crossing of the
  output (Q; GCLK of the clock gate);
- transition: time between the output's slew thresholds, divided by the derating.

The output's threshold crossings are read on a cubic through the time points around each
(smooth_crossing), the input's on the straight line between two time points of its ramp.
"""
from __future__ import annotations

import hashlib
import json
import re
from dataclasses import dataclass, field

import numpy as np

from .decks.deck import output_step_limit, retry_segment
from .decks.files import code_hash
from .engine.session import DeckSession, crossing, integral, value_at
from .errors import SimulationError


@dataclass
class TimingRequest:
    cell: str
    corner: str
    view: str
    option_set: str
    input_transition_ns: float     # as a Liberty index value
    load_pf: float
    thresholds: dict               # the Liberty header's threshold/derate attributes
    key: str = ""                  # deck key + point, set by the caller
    purpose: str = "sanity"        # "sanity" | "grid" | "offgrid"
    arc: str = ""                  # "CLK->Q", "GATE->Q", "D->Q", "CLK->GCLK", "RESET_B->Q" ...


@dataclass
class TimingResult:
    request: TimingRequest
    values: dict = field(default_factory=dict)   # "cell_rise", "rise_transition" ... of the arc's output edges, ns
    pin_charge_fc: dict = field(default_factory=dict)  # "CLK_active", "D_rise", "GATE_fall", "RESET_B_fall" ...
    error: str = ""


def full_ramp_s(input_transition_ns: float, th: dict, edge: str = "rise") -> float:
    lo = th[f"slew_lower_threshold_pct_{edge}"]
    hi = th[f"slew_upper_threshold_pct_{edge}"]
    return input_transition_ns * 1e-9 * th["slew_derate_from_library"] / ((hi - lo) / 100.0)


# the code that measures a timing point (deck.py places its edges, comb and charge windows)
MEASURE_CODE = ("timing.py", "engine/session.py", "decks/deck.py")


def point_key(deck_key: str, req: TimingRequest) -> str:
    """Cache key of a timing point: the deck's key, the point, the thresholds, and the source
    of the code that measures it (a change of windows or crossings misses the cache)."""
    h = hashlib.sha256(deck_key.encode())
    h.update(json.dumps({"tr": req.input_transition_ns, "load": req.load_pf, "arc": req.arc,
                         "th": req.thresholds, "code": code_hash(*MEASURE_CODE)},
                        sort_keys=True).encode())
    return h.hexdigest()


def smooth_crossing(t: np.ndarray, v: np.ndarray, level: float, after: float,
                    rising: bool) -> float:
    """The first crossing of `level` after `after` (session.crossing's), placed on the cubic
    through the two time points that bracket it and their two neighbours instead of on the
    straight line between the two (the straight line where the cubic does not cross between
    them). An output edge of 10 to 20 ps holds five or six time points of the output comb
    (6 ps apart, decks/deck.py): straight lines between them read the transitions at 0.0005 pF
    up to 2.4 % (0.28 ps) longer than the comb of 2026-12-17 did (dfbbn_1, plain view; 17
    transitions of the plain view's deck-sanity points more than 0.9 % longer), the cubic
    at most 0.63 % (all 126 deck-sanity points of the plain view, 2026-12-18). Used for the
    output's crossings only: the input is a linear ramp."""
    t_lin = crossing(t, v, level, after, rising)
    j = int(np.searchsorted(t, t_lin, side="right")) - 1
    j = min(max(j, 0), t.size - 2)
    lo = max(j - 1, int(np.searchsorted(t, after, side="left")))
    idx = list(range(max(lo, 0), min(j + 3, t.size)))
    if len(idx) < 4 or t[j + 1] <= t[j]:
        return t_lin
    tt, vv = t[idx], v[idx]
    t0 = tt[0]
    coef = np.polyfit((tt - t0) / (tt[-1] - t0), vv, 3)
    f = lambda x: np.polyval(coef, (x - t0) / (tt[-1] - t0)) - level
    a, b = float(t[j]), float(t[j + 1])
    fa, fb = f(a), f(b)
    if fa == 0:
        return a
    if fa * fb > 0:                       # the cubic does not cross between them
        return t_lin
    for _ in range(60):
        m = 0.5 * (a + b)
        fm = f(m)
        if fm == 0:
            return m
        if fa * fm < 0:
            b = m
        else:
            a, fa = m, fm
    return 0.5 * (a + b)


def _edge_times(t, v, vdd, th, after, rising, edge):
    """Threshold crossings of one output edge: (50 % point, transition, (first, last)
    crossing of the three) per the header."""
    lo = th[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    hi = th[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    mid = th[f"output_threshold_pct_{edge}"] / 100 * vdd
    t_mid = smooth_crossing(t, v, mid, after, rising)
    if rising:
        t_a, t_b = smooth_crossing(t, v, lo, after, True), smooth_crossing(t, v, hi, after, True)
    else:
        t_a, t_b = smooth_crossing(t, v, hi, after, False), smooth_crossing(t, v, lo, after, False)
    return t_mid, t_b - t_a, (min(t_a, t_b, t_mid), max(t_a, t_b, t_mid))


def largest_step(t: np.ndarray, t0: float, t1: float) -> float:
    """The longest time step of those that hold an instant of [t0, t1]."""
    i0 = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(t, t1, side="left")), t.size - 1)
    return float(np.max(np.diff(t[i0:i1 + 1]))) if i1 > i0 else 0.0


# The spare comb over an output edge sampled too coarsely reaches this far, and at least its
# own span, on each side of the span from its first to its last threshold crossing.
RETRY_PAD_S = 20e-12


def measure_point(session: DeckSession, req: TimingRequest, run_id: str) -> TimingResult:
    """Delay and transition of each output edge of the deck's arc, and the charge over each
    of the deck's charge windows (decks/deck.py places them).

    Each output edge is timed from the input edge the deck names for it (deck.input_edges:
    the clock's active edge for both edges of a clock arc, the input edge of the same
    direction for a positive_unate combinational arc), at that input edge's own threshold
    and with its own full ramp (full_ramp_s of the edge's slew thresholds), which must be
    the deck's. The input's crossing must lie within half a ramp of the deck's edge (an
    input that moves the other way there is refused), and the output must still be on the
    side it leaves when the input's ramp starts (an output edge that comes before its input
    edge is refused)."""
    deck = session.deck
    th = req.thresholds
    vdd = deck.vdd_v
    out_name = deck.output_net.upper()
    senses = sorted({src for src, _a, _b in deck.charge_windows.values()})
    nets = list(dict.fromkeys([deck.input_net, deck.output_net, deck.clock_net]))
    missing = [e for e in deck.edges if deck.input_edges.get(e) not in ("rise", "fall")]
    if missing or not deck.edges:
        raise SimulationError(f"{deck.path}: the deck names no input edge for the {out_name} "
                              f"{' and '.join(missing) or 'edges'} it measures")
    for q_edge in deck.edges:
        in_edge = deck.input_edges[q_edge]
        ramp = full_ramp_s(req.input_transition_ns, th, in_edge)
        have = deck.ramps_s.get(in_edge)
        if have is None or abs(ramp - have) > 1e-6 * ramp:
            have_ns = "none" if have is None else f"{have * 1e9:.6g} ns"
            raise SimulationError(f"{deck.path}: the deck's {deck.input_net} {in_edge} ramp "
                                  f"({have_ns}) is not the request's {ramp * 1e9:.6g} ns")
    w = session.run(nets, senses)
    out, coarse = _measure(deck, req, w)
    if coarse:
        # An output edge whose time steps are longer than its transition allows
        # (decks/deck.py, output_step_limit): the point is run again with that edge's spare
        # comb over it, and measured from that run; the spares are parked again after it.
        spares = deck.spare_combs
        missing = [e for e in coarse if e not in spares]
        if missing:
            raise SimulationError(f"{deck.path}: {out_name} {' and '.join(missing)} sampled "
                                  "too coarsely, and the deck has no spare comb for it")
        try:
            for e, (a, b, limit) in coarse.items():
                pad = max(b - a, RETRY_PAD_S)
                session.alter(spares[e], "pulse", _pulse_of(retry_segment(a - pad, b + pad, limit)))
            w = session.run(nets, senses)
            out, coarse = _measure(deck, req, w)
        finally:
            for name in spares.values():
                session.alter(name, "pulse", _parked_pulse(deck, name))
        if coarse:
            raise SimulationError(f"{deck.path}: {out_name} {' and '.join(coarse)} still sampled "
                                  "too coarsely with its spare comb over it")
    return out


def _pulse_of(seg) -> list:
    """The PULSE values of a comb segment (decks/deck.py, _comb_sources)."""
    first, step, n = seg
    return [0.0, 0.0, first, step, step, step, 3 * step, float((n - 1) // 3)]


def _parked_pulse(deck, name: str) -> list:
    """The PULSE values the deck's own text gives the comb source `name`."""
    m = re.search(rf"^{re.escape(name)} \S+ 0 PULSE\(([^)]*)\)", deck.text, re.M | re.I)
    if not m:
        raise SimulationError(f"{deck.path}: no comb source {name}")
    return [float(x) for x in m.group(1).split()]


def _measure(deck, req: TimingRequest, w) -> tuple:
    """(TimingResult, {output edge: (first crossing, last crossing, step limit)} of the edges
    whose time steps are longer than their transition allows) of one transient."""
    th = req.thresholds
    vdd = deck.vdd_v
    out_name = deck.output_net.upper()
    t, inp, q = w.time, w.v[deck.input_net], w.v[deck.output_net]
    out = TimingResult(request=req)
    coarse = {}
    for q_edge, t_nom in deck.edges.items():
        in_edge = deck.input_edges[q_edge]
        in_rising = in_edge == "rise"
        in_level = th[f"input_threshold_pct_{in_edge}"] / 100 * vdd
        ramp = deck.ramps_s[in_edge]
        t_in = crossing(t, inp, in_level, t_nom - ramp, in_rising)
        if abs(t_in - t_nom) > ramp / 2 + 1e-12:
            raise SimulationError(f"{deck.path}: the {in_edge} of {deck.input_net} that times "
                                  f"the {out_name} {q_edge} crosses {in_level:.4g} V at "
                                  f"{t_in:.4g} s, not at the deck's edge at {t_nom:.4g} s")
        # where the input's linear 0-100 % ramp starts: its threshold crossing less that
        # fraction of the ramp (t_in - ramp would reach back before the ramp by up to half a
        # ramp, into the settling of the edge that set the output up: at signoff_slow an
        # 8 ns RESET_B ramp reached back to the clock edge that stored Q, still settling
        # into 0.16 pF, 2026-12-17)
        t_from = t_in - ramp * th[f"input_threshold_pct_{in_edge}"] / 100
        mid = th[f"output_threshold_pct_{q_edge}"] / 100 * vdd
        q_from = value_at(t, q, t_from)
        if (q_from >= mid) if q_edge == "rise" else (q_from <= mid):
            raise SimulationError(f"{deck.path}: {out_name} is at {q_from:.4g} V at {t_from:.4g} s, "
                                  f"before the {deck.input_net} {in_edge} at {t_in:.4g} s: its "
                                  f"{q_edge} comes before its input edge")
        t_mid, t_tr, (c0, c1) = _edge_times(t, q, vdd, th, t_from, q_edge == "rise", q_edge)
        limit = output_step_limit(t_tr)
        if largest_step(t, c0, c1) > limit:
            coarse[q_edge] = (c0, c1, limit)
        if t_mid <= t_in - 0.5 * ramp:
            raise SimulationError(f"{deck.path}: {out_name} {q_edge} at {t_mid:.4g} s comes "
                                  f"before its input edge ({deck.input_net} {in_edge} at "
                                  f"{t_in:.4g} s)")
        out.values[f"cell_{q_edge}"] = (t_mid - t_in) * 1e9
        out.values[f"{q_edge}_transition"] = t_tr * 1e9 / th["slew_derate_from_library"]
    if deck.q_still_after is not None:
        # The static-pin toggles (clock arc) or the release (asynchronous arc) come after the
        # measured edges and must leave the output where it is.
        m = t >= deck.q_still_after
        side = q[m] > vdd / 2
        if side.size == 0 or side.min() != side.max():
            raise SimulationError(f"{deck.path}: {out_name} crosses {vdd / 2:.4g} V after "
                                  f"{deck.q_still_after:.4g} s (the toggles or the release "
                                  "after the measured edges moved it)")
    if deck.clock_quiet_after is not None:
        level = vdd * deck.clock_quiet_level
        m = t >= deck.clock_quiet_after
        if not m.any() or np.max(np.abs(w.v[deck.clock_net][m] - level)) > 0.01 * vdd:
            raise SimulationError(f"{deck.path}: the clock {deck.clock_net} does not stay at "
                                  f"{level:g} V after {deck.clock_quiet_after:.4g} s")
    # Charge each input source gives the cell over its edge (for pin capacitance): i(V)
    # flows into the source's + terminal, so the charge given out is -integral. Each window
    # starts just before its edge's ramp (no current flows before it).
    for key, (src, t0, t1) in deck.charge_windows.items():
        m = (t >= t0) & (t <= t1)
        if m.sum() < 3:
            raise SimulationError(f"{deck.path}: {m.sum()} time points in the charge window "
                                  f"of {key} [{t0:.4g}, {t1:.4g}] s")
        out.pin_charge_fc[key] = -integral(w.i[src][m], t[m]) * 1e15
    return out, coarse
