"""Load the project's configuration (corners, option sets, pulse, search, limits).

The TOML files live in omen_strike/config/. Their values come from the bench
specification (sections 2, 3.1, 4, 5.1, 5.2, 5.5 and 9); tests compare them
with the specification's tables.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import ConfigError

CONFIG_DIR = Path(__file__).parent / "config"


@dataclass(frozen=True)
class Corner:
    name: str
    kit: str
    model_section: str
    vdd_v: float
    temp_c: float
    liberty_corner: str


@dataclass(frozen=True)
class OptionSet:
    name: str
    reltol: float
    abstol: float
    vntol: float
    chgtol: float
    tran_max_step_ps: float

    def values(self) -> dict:
        return {"reltol": self.reltol, "abstol": self.abstol, "vntol": self.vntol,
                "chgtol": self.chgtol, "tran_max_step_ps": self.tran_max_step_ps}


@dataclass(frozen=True)
class AsyncArc:
    """An asynchronous arc to Q (bench specification, section 8.2): the pin, its Liberty
    timing_type (clear or preset), and the edge of Q it makes when the pin goes active."""
    pin: str
    timing_type: str
    output_edge: str

    @property
    def arc(self) -> str:
        return f"{self.pin}->Q"


@dataclass(frozen=True)
class DataArc:
    """A combinational arc from a data pin to the sampled output through an open latch
    (D->Q of a latch, bench specification, section 8.2): the pin and its Liberty
    timing_sense. Both output edges are measured, each from the same edge of the pin."""
    pin: str
    timing_sense: str
    output: str = "Q"

    @property
    def arc(self) -> str:
        return f"{self.pin}->{self.output}"


FAMILIES = ("flip-flop", "latch", "clock gate")
ICG_ACTIVE = "latch transparent while CLK is low"
# the Liberty clock_gating_integrated_cell of that clock gate (latch-based, rising-edge gating)
ICG_KIND = "latch_posedge"

# The observation rule of bench specification, section 5.4, per family, as the reports print it.
OBSERVATION = {
    "flip-flop": "flip-flop: the output at the next active clock edge after the strike "
                 "(its 50 % crossing)",
    "latch": "latch: the output at the end of the opaque phase in which the strike lands, or, "
             "for a strike in a transparent phase, at the end of the opaque phase that follows "
             "it (the instant the enable's ramp starts to open the latch again)",
    "clock gate": "integrated clock gate: for a strike while CLK is high (latch opaque), GCLK "
                  "at the instant CLK starts to fall at the end of that phase; for a strike "
                  "while CLK is low (latch transparent), GCLK in the middle of the next "
                  "CLK-high phase",
}


@dataclass(frozen=True)
class CellSpec:
    """A cell of bench specification, section 2, with its test conditions (section 5.2).

    ties: input pins held at a logic level (enables select D, set and reset inactive);
    complement: pins held at the complement of the stored value (a scan data input, so
    that a wrong mux selection shows as an upset); outputs: the cell's output pins, the
    first of which (Q, or GCLK of the clock gate) is the sampled one. data_pin: the input
    that carries the stored value (D; GATE, the enable, of the clock gate). next_state /
    clear / preset / clear_preset_var1 / clear_preset_var2 are the Liberty ff group of
    the written library (a latch: next_state is its data_in; empty where the cell has
    none); async_arcs the asynchronous arcs to Q; data_arcs the combinational arcs through
    an open latch (D->Q); clock_gating_integrated_cell the Liberty attribute of a clock
    gate."""
    name: str
    kind: str
    clock_pin: str
    active: str
    built: bool
    ties: tuple = ()                 # ((pin, 0 | 1), ...)
    complement: tuple = ()
    outputs: tuple = ("Q",)
    data_pin: str = "D"
    next_state: str = "D"
    clear: str = ""
    preset: str = ""
    clear_preset_var1: str = ""
    clear_preset_var2: str = ""
    async_arcs: tuple = ()
    data_arcs: tuple = ()
    clock_gating_integrated_cell: str = ""

    @property
    def family(self) -> str:
        """"flip-flop" (an active edge), "latch" (a transparent level) or "clock gate"."""
        if self.active in ("rising", "falling"):
            return "flip-flop"
        if self.active in ("high", "low"):
            return "latch"
        return "clock gate"

    @property
    def output(self) -> str:
        """The sampled output (Q; GCLK of the clock gate)."""
        return self.outputs[0]

    @property
    def clock_arc(self) -> str:
        return f"{self.clock_pin}->{self.output}"

    @property
    def clock_waveform(self) -> str:
        """"rising" when the clock pin starts low and its first edge rises (an edge-triggered
        cell on the rising edge, a latch open while high, the clock gate), else "falling"."""
        return "falling" if self.active in ("falling", "low") else "rising"

    @property
    def clock_timing_type(self) -> str:
        """Liberty timing_type of the clock arc: the edge that clocks Q (a flip-flop), the
        edge that opens the latch, or combinational (the clock gate's CLK->GCLK)."""
        if self.family == "clock gate":
            return "combinational"
        return "rising_edge" if self.clock_waveform == "rising" else "falling_edge"

    @property
    def observation(self) -> str:
        """The observation rule of bench specification, section 5.4, used for this cell."""
        return OBSERVATION[self.family]

    def tie(self, pin: str):
        return dict(self.ties).get(pin)


@dataclass(frozen=True)
class Pulse:
    tau_rise_ps: float
    tau_fall_ps: float


@dataclass(frozen=True)
class Conditions:
    clock_period_ns: float
    clock_duty: float
    input_ramp_ps: float
    output_load_ff: float


@dataclass(frozen=True)
class Search:
    first_bracket_fc: float
    search_limit_fc: float
    max_bracket_steps: int
    resolution_rel: float
    resolution_abs_fc: float
    max_bisection_steps: int
    predict_window_rel: float


def _load(name: str) -> dict:
    path = CONFIG_DIR / name
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except FileNotFoundError as exc:
        raise ConfigError(f"configuration file missing: {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise ConfigError(f"{path}: {exc}") from exc


def _build(cls, name: str, table: dict, source: str, **extra):
    fields = [f for f in cls.__dataclass_fields__ if f not in extra and f != "name"]
    missing = [f for f in fields if f not in table]
    if missing:
        raise ConfigError(f"{source} [{name}]: missing {', '.join(missing)}")
    unknown = sorted(set(table) - set(fields))
    if unknown:
        raise ConfigError(f"{source} [{name}]: unknown key {', '.join(unknown)}")
    kwargs = {f: table[f] for f in fields}
    if "name" in cls.__dataclass_fields__:
        kwargs["name"] = name
    return cls(**kwargs, **extra)


@lru_cache(maxsize=None)
def corners() -> dict[str, Corner]:
    return {k: _build(Corner, k, v, "corners.toml") for k, v in _load("corners.toml").items()}


@lru_cache(maxsize=None)
def option_sets() -> dict[str, OptionSet]:
    return {k: _build(OptionSet, k, v, "options.toml") for k, v in _load("options.toml").items()}


_CELL_REQUIRED = ("kind", "clock_pin", "active", "built")
_ACTIVE = ("rising", "falling", "high", "low", ICG_ACTIVE)


def _cell(name: str, t: dict) -> CellSpec:
    src = f"cells.toml [{name}]"
    missing = [k for k in _CELL_REQUIRED if k not in t]
    if missing:
        raise ConfigError(f"{src}: missing {', '.join(missing)}")
    known = set(CellSpec.__dataclass_fields__) - {"name"}
    unknown = sorted(set(t) - known)
    if unknown:
        raise ConfigError(f"{src}: unknown key {', '.join(unknown)}")
    if t["active"] not in _ACTIVE:
        raise ConfigError(f"{src}: active '{t['active']}' is none of {', '.join(_ACTIVE)}")
    ties = t.get("ties", {})
    if not isinstance(ties, dict) or any(v not in (0, 1) for v in ties.values()):
        raise ConfigError(f"{src}: ties must map pins to 0 or 1, not {ties!r}")
    arcs = []
    for a in t.get("async_arcs", []):
        try:
            arc = AsyncArc(str(a["pin"]), str(a["timing_type"]), str(a["output_edge"]))
        except (KeyError, TypeError) as exc:
            raise ConfigError(f"{src}: async_arcs entry {a!r} needs pin, timing_type, "
                              "output_edge") from exc
        if arc.timing_type not in ("clear", "preset") or arc.output_edge not in ("rise", "fall"):
            raise ConfigError(f"{src}: async arc {a!r}: timing_type clear|preset, "
                              "output_edge rise|fall")
        if arc.pin not in ties:
            raise ConfigError(f"{src}: async arc pin {arc.pin} has no inactive level in ties")
        arcs.append(arc)
    outputs = tuple(t.get("outputs", ["Q"]))
    sampled = "GCLK" if t["active"] == ICG_ACTIVE else "Q"
    if not outputs or outputs[0] != sampled:
        raise ConfigError(f"{src}: outputs must start with the sampled output {sampled}, "
                          f"not {outputs}")
    held = set(ties) | set(t.get("complement", []))
    data_pin = t.get("data_pin", "D")
    if not isinstance(data_pin, str) or not data_pin:
        raise ConfigError(f"{src}: data_pin must be a pin name, not {data_pin!r}")
    if data_pin == t["clock_pin"] or data_pin in outputs or data_pin in held:
        raise ConfigError(f"{src}: data_pin {data_pin} is the clock pin, an output, or a tied "
                          "or complement pin; it must be the input that carries the stored value")
    data_arcs = []
    for a in t.get("data_arcs", []):
        try:
            if set(a) != {"pin", "timing_sense"}:
                raise KeyError(sorted(a))
            arc = DataArc(str(a["pin"]), str(a["timing_sense"]), outputs[0])
        except (KeyError, TypeError) as exc:
            raise ConfigError(f"{src}: data_arcs entry {a!r} needs pin, timing_sense (and no "
                              "other key)") from exc
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise ConfigError(f"{src}: data arc {a!r}: timing_sense positive_unate|negative_unate")
        if arc.pin == t["clock_pin"] or arc.pin in outputs or arc.pin in held:
            raise ConfigError(f"{src}: data arc {a!r}: pin {arc.pin} is the clock pin, an output, "
                              "or a tied or complement pin")
        if arc in data_arcs:
            raise ConfigError(f"{src}: data arc {arc.arc} is given twice")
        data_arcs.append(arc)
    if data_arcs and t["active"] not in ("high", "low"):
        raise ConfigError(f"{src}: data_arcs are arcs through an open latch; the cell is no latch")
    icg = t.get("clock_gating_integrated_cell", "")
    if (t["active"] == ICG_ACTIVE) != bool(icg):
        raise ConfigError(f"{src}: clock_gating_integrated_cell is given for, and only for, the "
                          f"clock gate (active '{ICG_ACTIVE}')")
    if icg and icg != ICG_KIND:
        raise ConfigError(f"{src}: clock_gating_integrated_cell {icg!r} does not fit active "
                          f"'{ICG_ACTIVE}' (a latch transparent while CLK is low, gating with "
                          f"AND: '{ICG_KIND}')")
    return CellSpec(name=name, kind=t["kind"], clock_pin=t["clock_pin"], active=t["active"],
                    built=bool(t["built"]), ties=tuple(sorted(ties.items())),
                    complement=tuple(t.get("complement", [])), outputs=outputs,
                    next_state=t.get("next_state", "D"), clear=t.get("clear", ""),
                    preset=t.get("preset", ""),
                    clear_preset_var1=t.get("clear_preset_var1", ""),
                    clear_preset_var2=t.get("clear_preset_var2", ""), async_arcs=tuple(arcs),
                    data_pin=data_pin, data_arcs=tuple(data_arcs),
                    clock_gating_integrated_cell=icg)


@lru_cache(maxsize=None)
def cells() -> dict[str, CellSpec]:
    return {k: _cell(k, v) for k, v in _load("cells.toml").items()}


@lru_cache(maxsize=None)
def _bench() -> dict:
    return _load("bench.toml")


def pulse() -> Pulse:
    return _build(Pulse, "pulse", _bench()["pulse"], "bench.toml")


def conditions() -> Conditions:
    return _build(Conditions, "conditions", _bench()["conditions"], "bench.toml")


def search() -> Search:
    return _build(Search, "search", _bench()["search"], "bench.toml")


def limits() -> dict[str, float]:
    return dict(_bench()["limits"])


def corner(name: str) -> Corner:
    table = corners()
    if name not in table:
        raise ConfigError(f"unknown corner '{name}' (known: {', '.join(table)})")
    return table[name]


def option_set(name: str) -> OptionSet:
    table = option_sets()
    if name not in table:
        raise ConfigError(f"unknown option set '{name}' (known: {', '.join(table)})")
    return table[name]


def cell(name: str) -> CellSpec:
    table = cells()
    if name not in table:
        raise ConfigError(f"cell '{name}' is not a cell of the bench specification, section 2")
    return table[name]


@lru_cache(maxsize=None)
def written_liberty() -> dict:
    """Grid and off-grid points of the written Liberty (config/liberty.toml)."""
    d = _load("liberty.toml")
    try:
        grid = d["grid"]
        out = {"input_transition_ns": [float(x) for x in grid["input_transition_ns"]],
               "load_pf": [float(x) for x in grid["load_pf"]],
               "offgrid": [(float(a), float(b)) for a, b in d["offgrid"]["points"]]}
    except (KeyError, TypeError, ValueError) as exc:
        raise ConfigError(f"liberty.toml: {exc!r}") from exc
    for k in ("input_transition_ns", "load_pf"):
        v = out[k]
        if len(v) < 3 or any(b <= a for a, b in zip(v, v[1:])):
            raise ConfigError(f"liberty.toml [grid] {k}: needs at least 3 rising values, has {v}")
    return out
