"""One strike of a storage node, and the Qcrit search over it.

Runs in a worker process on a DeckSession. Upset rule (bench specification,
section 5.4): the sampled output (Q; GCLK of the clock gate) is on the far side
of vdd/2 from its value at the sampling instant in the same run with no
charge, which is the stored state (a run with no charge that reads otherwise
is an error). The sampling instant is the cell's (decks/deck.py strike_times):
a flip-flop's is the 50 % crossing of the next active clock edge after the
strike, read from the clock's waveform; a latch's and the clock gate's are
the deck's instants per node and phase. Direction (section 5.1): a node
holding 1 has current pulled out, a node holding 0 has current pushed in;
which one a node holds is read from a transient with no charge, at the strike
instant.
"""
from __future__ import annotations

import math
from dataclasses import dataclass


from . import config
from .decks.deck import comb_pulse_values, strike_comb_segments
from .engine.session import DeckSession, crossing, integral, value_at
from .errors import SimulationError
from .qcrit import Prediction, search
from .results import StrikeResult, StrikeSpec

# The search's own prediction at nominal (bench specification, section 5.5): the pilot
# strike at first_bracket_fc (a transient like any other: a bracket end when it decides
# one) gives the struck node's peak excursion e1 within EXCURSION_WINDOW_TAU_F fall times
# of the strike instant; q_lin = first_bracket_fc * vdd / e1 is the charge that would move
# a linear node by vdd. Over the 58 upset strikes of the eight cells at nominal (extracted
# view, option set default; runs of 2026-12-18 with the code before this change, store of
# commit 8863b44), Qcrit / q_lin lay between 0.34 and 0.73 for strikes in the opaque phase
# (1.5 and 3.5 for the two transparent-phase upsets): the excursion at 1 fC sees the node's
# capacitance, not the large-signal restoring current; least-squares fits of log Qcrit on
# more features (its peak time and decay time, the partner node's excursion, and a second
# pilot at 0.3 to 0.4 q_lin) still missed some strike by 35 % or more. The predicted bracket is OWN_CENTRE * q_lin
# times (1 -/+ OWN_HALF_WIDTH), the pair that gave the least transients on those strikes
# when the search was replayed on their measured thresholds (median 12 per upset, mean
# 12.4, against 15 for doubling): a figure on the strikes it was chosen on, not on unseen ones.
EXCURSION_WINDOW_TAU_F = 6
OWN_CENTRE = 0.6
OWN_HALF_WIDTH = 0.3
OWN_SOURCE = "own transients: the struck node's excursion at first_bracket_fc"


@dataclass
class StrikeRun:
    q_sample_v: float
    upset: bool
    node_v_at_t0: float
    injected_fc: float        # time integral of the current ngspice applied, in fC
    others_v: dict = None     # other outputs (Q_N) at the sampling instant, V
    excursion_v: float | None = None   # struck node's peak move from its level at t0, V


def charge_check(q_fc: float, injected_fc: float, rel: float) -> bool:
    """Whether the charge ngspice applied matches the charge asked for (bench
    specification, section 9: charge integral check, relative 0.005).

    q_fc is the signed charge asked for (sign * Q: negative when current is
    pulled out of the node), injected_fc the time integral of the current
    ngspice applied (StrikeRun.injected_fc, same sign convention). True when
    |injected - q| <= rel * |q|; a non-finite value is False.
    """
    if not (math.isfinite(q_fc) and math.isfinite(injected_fc) and math.isfinite(rel)) or rel < 0:
        return False
    return abs(injected_fc - q_fc) <= rel * abs(q_fc)


class NodeStriker:
    """Strikes one (node, phase) of a loaded deck at one stored state."""

    def __init__(self, session: DeckSession, spec: StrikeSpec):
        self.s = session
        self.spec = spec
        deck = session.deck
        key = (spec.node, spec.phase)
        if key not in deck.sources:
            raise SimulationError(f"{deck.path}: no strike source for node {spec.node}, "
                                  f"phase {spec.phase}")
        self.source, self.sense, self.t0 = deck.sources[key]
        p = config.pulse()
        self.tau_r, self.tau_f = p.tau_rise_ps * 1e-12, p.tau_fall_ps * 1e-12
        self.vdd = deck.vdd_v
        self.sign = None
        self.node_v = None
        self.runs = {}        # charge (fC) -> StrikeRun, of this strike's transients

    def _zero_all(self):
        for name, _sense, t0 in self.s.deck.sources.values():
            self.s.set_pulse(name, t0, 0.0, self.tau_r, self.tau_f)

    def _comb_here(self):
        """Move the deck's comb to this strike's instant (decks/deck.py strike_comb_segments)."""
        segs = strike_comb_segments(self.t0, self.tau_r, self.tau_f)
        names = self.s.deck.comb_sources
        if len(names) != len(segs):
            raise SimulationError(f"{self.s.deck.path}: {len(names)} comb sources for "
                                  f"{len(segs)} comb segments")
        for name, seg in zip(names, segs):
            self.s.alter(name, "pulse", comb_pulse_values(seg))

    def prepare(self) -> StrikeRun:
        """Set the stored state and the comb, run with no charge, read the node's level."""
        self._zero_all()
        self._comb_here()
        self.s.alter(self.s.deck.data_source, "dc", self.vdd if self.spec.state == 1 else 0.0)
        for src in self.s.deck.complement_sources:      # SCD: the complement of the state
            self.s.alter(src, "dc", 0.0 if self.spec.state == 1 else self.vdd)
        run = self.run(0.0, sign=1.0)
        if run.upset:
            raise SimulationError(f"{self.s.deck.path}: with no strike "
                                  f"{self.s.deck.output_net.upper()} is "
                                  f"{run.q_sample_v:.3f} V at the sampling instant, not state "
                                  f"{self.spec.state}")
        v = run.node_v_at_t0
        if abs(v - self.vdd / 2) < 0.3 * self.vdd:
            raise SimulationError(f"{self.s.deck.path}: node {self.spec.node} is at {v:.3f} V "
                                  "at the strike instant, not a logic level")
        self.node_v = v
        # holds 1 -> pull out (negative into the node); holds 0 -> push in
        self.sign = -1.0 if v > self.vdd / 2 else 1.0
        return run

    def run(self, q_fc: float, sign: float | None = None) -> StrikeRun:
        sgn = self.sign if sign is None else sign
        if sgn is None:
            raise SimulationError("strike direction not known: prepare() first")
        amp = sgn * q_fc * 1e-15 / (self.tau_f - self.tau_r)
        self.s.set_pulse(self.source, self.t0, amp, self.tau_r, self.tau_f)
        deck = self.s.deck
        node_net = "x_" + self.spec.node
        others = list(deck.other_outputs)
        key = (self.spec.node, self.spec.phase)
        w = self.s.run([deck.clock_net, deck.output_net, node_net] + others, [self.sense],
                       tstop=deck.stop_times.get(key))
        t = w.time
        if key in deck.sample_times:
            t_s = deck.sample_times[key]
        else:
            rising = deck.active == "rising"
            t_s = crossing(t, w.v[deck.clock_net], self.vdd / 2, deck.sample_edge_after, rising)
        qv = value_at(t, w.v[deck.output_net], t_s)
        upset = (qv > self.vdd / 2) != (self.spec.state == 1)
        node_v = value_at(t, w.v[node_net], self.t0)
        excursion = None
        if self.node_v is not None:
            m = (t >= self.t0) & (t <= self.t0 + EXCURSION_WINDOW_TAU_F * self.tau_f)
            if m.any():
                excursion = float(abs(w.v[node_net][m] - self.node_v).max())
        # i(VSENSE) runs from the node through the sense source: minus the injected current
        injected = -integral(w.i[self.sense], t) * 1e15
        # restore the source for the next strike of this deck
        self.s.set_pulse(self.source, self.t0, 0.0, self.tau_r, self.tau_f)
        rel = config.limits()["charge_integral_check_rel"]
        if q_fc > 0 and not charge_check(sgn * q_fc, injected, rel):
            raise SimulationError(f"{deck.path}: ngspice applied {injected:.5g} fC at node "
                                  f"{self.spec.node} for {sgn * q_fc:.5g} fC asked (charge check, "
                                  f"relative {rel:g})")
        run = StrikeRun(q_sample_v=qv, upset=upset, node_v_at_t0=node_v, injected_fc=injected,
                        others_v={n: value_at(t, w.v[n], t_s) for n in others},
                        excursion_v=excursion)
        self.runs[q_fc] = run
        return run


def own_prediction(striker: "NodeStriker", s) -> tuple:
    """(prediction, seen) from the pilot strike at first_bracket_fc (see OWN_CENTRE): a
    bracket around OWN_CENTRE * q_lin; a pilot that upsets is the upper end of [0, pilot];
    a node that does not move gives no prediction (the doubling search follows)."""
    q1 = float(s.first_bracket_fc)
    run = striker.run(q1)
    seen = [(q1, run.upset)]
    if run.upset:
        return Prediction.bracket(0.0, q1, OWN_SOURCE), seen
    if not run.excursion_v or run.excursion_v <= 0:
        return None, seen
    q_lin = q1 * striker.vdd / run.excursion_v
    return Prediction.bracket(OWN_CENTRE * q_lin * (1 - OWN_HALF_WIDTH),
                              OWN_CENTRE * q_lin * (1 + OWN_HALF_WIDTH), OWN_SOURCE), seen


def qcrit_strike(session: DeckSession, spec: StrikeSpec, run_id: str, cache_key: str,
                 prediction: Prediction | None = None, how: str = "predicted") -> StrikeResult:
    """The Qcrit search of one strike; any failure is stored as an error.

    how "predicted" (the bench's way): from `prediction` when given (compare: the
    baseline's bracket), else from the search's own pilot transient (own_prediction);
    how "doubling": the doubling search from first_bracket_fc (the benchmark's old way)."""
    start = session.transients
    s = config.search()
    try:
        striker = NodeStriker(session, spec)
        quiet = striker.prepare()
        seen = []
        if how == "doubling":
            prediction = None
        elif how != "predicted":
            raise SimulationError(f"unknown search '{how}' (predicted, doubling)")
        elif prediction is None:
            prediction, seen = own_prediction(striker, s)
        out = search(lambda q: striker.run(q).upset, s, prediction, seen=seen)
    except SimulationError as exc:
        return StrikeResult(spec=spec, status="error", transients=session.transients - start,
                            run=run_id, cache_key=cache_key, message=str(exc))
    extra = {"node_v_at_t0": striker.node_v, "direction": "pull" if striker.sign < 0 else "push",
             "search": how,
             "prediction": prediction.describe() if prediction is not None else None}
    # the other outputs (Q_N), recorded beside Q: with no charge, and at the Qcrit charge
    for net, v in (quiet.others_v or {}).items():
        extra[f"{net}_no_strike_v"] = v
        at_q = striker.runs.get(out.qcrit_fc) if out.qcrit_fc is not None else None
        if at_q is not None:
            extra[f"{net}_at_qcrit_v"] = at_q.others_v[net]
    return StrikeResult(spec=spec, status=out.status, qcrit_fc=out.qcrit_fc,
                        bracket_fc=out.bracket_fc, transients=session.transients - start,
                        run=run_id, cache_key=cache_key,
                        message=out.message if out.status == "error" else "", extra=extra)
