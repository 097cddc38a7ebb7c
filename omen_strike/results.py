"""Plain records that flow between the bench's modules.

kit files -> decks -> runs -> results (these records) -> reports.
Field names follow the bench specification, section 12a.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from typing import Optional

LATCH_ROLES = ("master", "slave", "latch")
PHASES = ("opaque", "transparent")
STATUSES = ("upset", "no_upset_to_limit", "error")
VIEWS = ("extracted", "plain")
MODEL_SETS = ("continuous", "discrete")   # bench specification, section 3.1a
MODEL_SET = "continuous"                  # the set every result of this release is measured with


@dataclass(frozen=True)
class StorageNode:
    """One node of a latch loop, found by structure in the kit's netlist."""
    node: str            # netlist node name, e.g. a_634_159#
    partner: str         # the other node of the same loop
    latch: str           # "master" | "slave" | "latch"
    opaque_level: int    # level (0 or 1) of the cell's clock pin at which this latch is opaque
    loop: int = 0        # index of the loop in the cell (0 = nearest the data input)


@dataclass(frozen=True)
class StrikeSpec:
    """What one Qcrit search strikes: a node, a stored state, a clock phase."""
    cell: str
    corner: str
    option_set: str
    view: str
    node: str
    latch: str
    state: int           # stored state = the cell's logic value Q (0 or 1)
    phase: str           # "opaque" | "transparent" (of the node's own latch)
    kit: str = "sky130A"
    sample: Optional[int] = None
    model_set: str = MODEL_SET

    def ident(self) -> tuple:
        """The identity of a strike across runs (what compare matches on)."""
        return (self.kit, self.cell, self.corner, self.view, self.sample,
                self.node, self.state, self.phase)


@dataclass
class StrikeResult:
    spec: StrikeSpec
    status: str                          # one of STATUSES
    qcrit_fc: Optional[float] = None     # bracket upper end; None unless status == "upset"
    bracket_fc: Optional[tuple] = None   # (lower, upper); None unless status == "upset"
    transients: int = 0                  # transients run for this strike
    run: str = ""                        # run id that made it
    cache_key: str = ""                  # hash of deck text, files read, options, strike and search settings
    message: str = ""                    # error text when status == "error"
    extra: dict = field(default_factory=dict)

    def to_json(self) -> dict:
        s = self.spec
        return {
            "kit": s.kit, "cell": s.cell, "corner": s.corner, "option_set": s.option_set,
            "model_set": s.model_set, "view": s.view, "sample": s.sample, "node": s.node, "latch": s.latch,
            "state": s.state, "phase": s.phase, "qcrit_fc": self.qcrit_fc,
            "bracket_fc": list(self.bracket_fc) if self.bracket_fc is not None else None,
            "status": self.status, "transients": self.transients, "run": self.run,
            # outputs recorded beside the sampled Q (Q_N of dfbbn_1), at the sampling instant
            "other_outputs_v": self.other_outputs(),
        }

    def other_outputs(self) -> dict:
        """{output pin: {"no_strike": V, "at_qcrit": V}} from the strike's record (the
        search stores q_n_no_strike_v and q_n_at_qcrit_v for a cell with Q_N)."""
        out: dict = {}
        for k, v in self.extra.items():
            for tail, what in (("_no_strike_v", "no_strike"), ("_at_qcrit_v", "at_qcrit")):
                if k.endswith(tail):
                    out.setdefault(k[: -len(tail)].upper(), {})[what] = v
        return out


@dataclass
class SanityPoint:
    """One deck-sanity point: a delay or transition against the shipped table."""
    cell: str
    corner: str
    view: str
    arc: str                   # e.g. "CLK->Q"
    edge: str                  # "rise" | "fall" (of the output)
    quantity: str              # "delay" | "transition"
    input_transition_ns: float
    load_pf: float
    table_ns: float
    measured_ns: Optional[float]
    error: Optional[float]     # (measured - table) / table; None when the run failed
    run: str = ""
    cache_key: str = ""
    message: str = ""
    option_set: str = "default"
    model_set: str = MODEL_SET

    def to_json(self) -> dict:
        d = asdict(self)
        for k in ("cache_key", "message", "option_set"):
            d.pop(k)
        return d
