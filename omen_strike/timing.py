"""CLK->Q timing of a cell measured with the bench's own decks.

One sanity deck per (input transition, load) point clocks a 1 then a 0
through the cell; one transient gives the rise and fall delay and the rise
and fall output transition, and the charge the clock and data sources give
the cell (for pin capacitances). Thresholds and slew derating come from a
Liberty header (bench specification, section 8.2):

- the clock ramp is linear, 0 to 100 %; a table input transition t_lib means
  t_lib * slew_derate_from_library between the slew thresholds, so the full
  ramp is that divided by (upper - lower) / 100;
- delay: input threshold crossing of the clock to output threshold crossing of Q;
- transition: time between the slew thresholds of Q, divided by the derating.
"""
from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass, field


from .decks.deck import DATA_COMB_S, EDGE_LEAD_S
from .decks.files import code_hash
from .engine.session import DeckSession, crossing, integral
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


@dataclass
class TimingResult:
    request: TimingRequest
    values: dict = field(default_factory=dict)   # "cell_rise", "cell_fall", "rise_transition", "fall_transition" in ns
    pin_charge_fc: dict = field(default_factory=dict)  # "CLK_rise", "D_rise", "D_fall" ...
    error: str = ""


def full_ramp_s(input_transition_ns: float, th: dict, edge: str = "rise") -> float:
    lo = th[f"slew_lower_threshold_pct_{edge}"]
    hi = th[f"slew_upper_threshold_pct_{edge}"]
    return input_transition_ns * 1e-9 * th["slew_derate_from_library"] / ((hi - lo) / 100.0)


MEASURE_CODE = ("timing.py", "engine/session.py")   # the code that measures a timing point


def point_key(deck_key: str, req: TimingRequest) -> str:
    """Cache key of a timing point: the deck's key, the point, the thresholds, and the source
    of the code that measures it (a change of windows or crossings misses the cache)."""
    h = hashlib.sha256(deck_key.encode())
    h.update(json.dumps({"tr": req.input_transition_ns, "load": req.load_pf,
                         "th": req.thresholds, "code": code_hash(*MEASURE_CODE)},
                        sort_keys=True).encode())
    return h.hexdigest()


def _edge_times(t, v, vdd, th, after, rising, edge):
    """Threshold crossings of one output edge: (50 % point, lower, upper) per the header."""
    lo = th[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    hi = th[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    mid = th[f"output_threshold_pct_{edge}"] / 100 * vdd
    t_mid = crossing(t, v, mid, after, rising)
    if rising:
        t_a, t_b = crossing(t, v, lo, after, True), crossing(t, v, hi, after, True)
    else:
        t_a, t_b = crossing(t, v, hi, after, False), crossing(t, v, lo, after, False)
    return t_mid, t_b - t_a


def measure_point(session: DeckSession, req: TimingRequest, run_id: str) -> TimingResult:
    deck = session.deck
    th = req.thresholds
    vdd = deck.vdd_v
    w = session.run([deck.clock_net, deck.output_net, "d"], ["vclk", "vd"])
    t, clk, q = w.time, w.v[deck.clock_net], w.v[deck.output_net]
    out = TimingResult(request=req)
    rising_clk = deck.active == "rising"
    clk_edge = "rise" if rising_clk else "fall"
    clk_level = th[f"input_threshold_pct_{clk_edge}"] / 100 * vdd
    ramp = full_ramp_s(req.input_transition_ns, th, clk_edge)
    for q_edge, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
        t_nom = deck.edges[q_edge]
        t_clk = crossing(t, clk, clk_level, t_nom - ramp, rising_clk)
        t_mid, t_tr = _edge_times(t, q, vdd, th, t_clk - ramp, q_edge == "rise", q_edge)
        if t_mid <= t_clk - 0.5 * ramp:
            raise SimulationError(f"{deck.path}: Q {q_edge} at {t_mid:.4g} s comes before the "
                                  f"clock edge at {t_clk:.4g} s")
        out.values[name] = (t_mid - t_clk) * 1e9
        out.values[f"{q_edge}_transition"] = t_tr * 1e9 / th["slew_derate_from_library"]
    # Charge each input source gives the cell over its edge (for pin capacitance):
    # i(V) flows into the source's + terminal, so the charge given out is -integral.
    period = deck.edges["fall"] - deck.edges["rise"]

    def charge(i, t0, t1):
        m = (t >= t0) & (t <= t1)
        return -integral(i[m], t[m]) * 1e15
    # Each window starts EDGE_LEAD_S before its edge's ramp (no current flows before it), so
    # that the time point at the start of the ramp is inside the window.
    t_clk_rise = deck.edges["rise"] - ramp / 2
    out.pin_charge_fc["CLK_active"] = charge(w.i["vclk"], t_clk_rise - EDGE_LEAD_S,
                                             t_clk_rise + ramp + 0.1e-9)
    t_d_rise = period                    # D rises at T, falls at 2T (decks/deck.py)
    out.pin_charge_fc["D_rise"] = charge(w.i["vd"], t_d_rise - EDGE_LEAD_S, t_d_rise + DATA_COMB_S)
    out.pin_charge_fc["D_fall"] = charge(w.i["vd"], 2 * period - EDGE_LEAD_S,
                                         2 * period + DATA_COMB_S)
    return out
