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
from .engine.session import DeckSession, crossing, integral, value_at
from .errors import SimulationError
from .qcrit import search
from .results import StrikeResult, StrikeSpec


@dataclass
class StrikeRun:
    q_sample_v: float
    upset: bool
    node_v_at_t0: float
    injected_fc: float        # time integral of the current ngspice applied, in fC
    others_v: dict = None     # other outputs (Q_N) at the sampling instant, V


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

    def prepare(self) -> StrikeRun:
        """Set the stored state, run with no charge, read the node's level."""
        self._zero_all()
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
                        others_v={n: value_at(t, w.v[n], t_s) for n in others})
        self.runs[q_fc] = run
        return run


def qcrit_strike(session: DeckSession, spec: StrikeSpec, run_id: str, cache_key: str) -> StrikeResult:
    """The Qcrit search of one strike; any failure is stored as an error."""
    start = session.transients
    try:
        striker = NodeStriker(session, spec)
        quiet = striker.prepare()
        out = search(lambda q: striker.run(q).upset, config.search())
    except SimulationError as exc:
        return StrikeResult(spec=spec, status="error", transients=session.transients - start,
                            run=run_id, cache_key=cache_key, message=str(exc))
    extra = {"node_v_at_t0": striker.node_v, "direction": "pull" if striker.sign < 0 else "push"}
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
