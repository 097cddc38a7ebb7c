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
class CellSpec:
    name: str
    kind: str
    clock_pin: str
    active: str
    built: bool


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


@lru_cache(maxsize=None)
def cells() -> dict[str, CellSpec]:
    return {k: _build(CellSpec, k, v, "cells.toml") for k, v in _load("cells.toml").items()}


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
