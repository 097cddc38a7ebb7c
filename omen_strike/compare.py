"""Compare the Qcrit of a baseline with a re-measurement (bench specification, section 11).

Pure functions. Strikes are matched by StrikeSpec.ident() (kit, cell, corner, view, sample,
node, state, phase); the option set is not part of the match, since compare re-measures
under another option set. A pair is flagged when

  * |q_new - q_base| > max(tol_rel * |q_base|, tol_abs_fc)   (section 9: 0.02 and 0.1 fC);
  * the status changes (upset <-> no_upset_to_limit);
  * either side has status "error" or an unknown status (undecided is never a pass);
  * a strike is on one side only, or on one side twice;
  * neither side holds any strike (nothing compared is not a pass).

Exactly at the limit passes. Each flag says what moved, from what to what, by how much
(fC and %), and against which tolerance.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Iterable, Optional

from . import config
from .errors import ConfigError
from .results import StrikeResult


@dataclass(frozen=True)
class Flag:
    kind: str        # "moved" | "status" | "error" | "missing_in_current" | "missing_in_baseline" | "duplicate" | "empty"
    ident: tuple     # StrikeSpec.ident()
    text: str        # one line saying what, from what to what, by how much, against which tolerance
    delta_fc: Optional[float] = None
    delta_pct: Optional[float] = None
    tolerance_fc: Optional[float] = None


@dataclass
class CompareOutcome:
    flags: list[Flag] = field(default_factory=list)
    matched: int = 0          # idents present once on each side
    passed: int = 0           # matched pairs that raised no flag
    tol_rel: float = 0.0
    tol_abs_fc: float = 0.0

    @property
    def ok(self) -> bool:
        return not self.flags

    @property
    def exit_code(self) -> int:
        return 0 if self.ok else 1

    def format(self) -> str:
        head = (f"compare: {self.matched} strikes matched, {self.passed} within tolerance, "
                f"{len(self.flags)} flagged (tolerance max({self.tol_rel:g} x |Qcrit_base|, "
                f"{self.tol_abs_fc:g} fC))")
        return "\n".join([head] + [f"  FLAG {f.kind}: {f.text}" for f in self.flags])


def describe(ident: tuple) -> str:
    kit, cell, corner, view, sample, node, state, phase = ident
    s = f"{cell} {corner} {view}"
    if sample is not None:
        s += f" sample {sample}"
    return f"{s} node {node} state {state} {phase} ({kit})"


def _label(r: StrikeResult, limit_fc: Optional[float]) -> str:
    if r.status == "upset":
        return f"upset at {r.qcrit_fc:g} fC"
    if r.status == "no_upset_to_limit":
        return f"no upset up to {limit_fc:g} fC" if limit_fc is not None else "no upset up to the search limit"
    if r.status == "error":
        return f"error ({r.message or 'no message'})"
    return f"unknown status '{r.status}'"


def _index(results: Iterable[StrikeResult]) -> tuple[dict, dict]:
    one, dup = {}, {}
    for r in results:
        k = r.spec.ident()
        if k in one or k in dup:
            dup.setdefault(k, [one.pop(k)] if k in one else [])
            dup[k].append(r)
        else:
            one[k] = r
    return one, dup


def tolerance_fc(q_base: float, tol_rel: float, tol_abs_fc: float) -> float:
    """The allowed move of a Qcrit of q_base: max(tol_rel * |q_base|, tol_abs_fc)."""
    return max(tol_rel * abs(q_base), tol_abs_fc)


def _pair(base: StrikeResult, cur: StrikeResult, tol_rel: float, tol_abs_fc: float,
          limit_fc: Optional[float]) -> Optional[Flag]:
    k = base.spec.ident()
    what = describe(k)
    opts = f"(baseline option set {base.spec.option_set}, current {cur.spec.option_set})"
    for side, r in (("baseline", base), ("current", cur)):
        if r.status not in ("upset", "no_upset_to_limit"):
            return Flag("error", k, f"{what}: {side} is {_label(r, limit_fc)}; baseline "
                        f"{_label(base, limit_fc)}, current {_label(cur, limit_fc)}; an undecided strike "
                        f"is never a pass {opts}")
        if r.status == "upset" and not (isinstance(r.qcrit_fc, (int, float)) and math.isfinite(r.qcrit_fc)):
            return Flag("error", k, f"{what}: {side} is upset without a finite Qcrit ({r.qcrit_fc!r}) {opts}")
    if base.status != cur.status:
        return Flag("status", k, f"{what}: status changed from {_label(base, limit_fc)} to "
                    f"{_label(cur, limit_fc)} {opts}")
    if base.status == "no_upset_to_limit":
        return None
    qb, qc = float(base.qcrit_fc), float(cur.qcrit_fc)
    tol = tolerance_fc(qb, tol_rel, tol_abs_fc)
    delta = qc - qb
    if abs(delta) <= tol:
        return None
    pct = delta / qb * 100.0 if qb != 0 else None
    pct_s = f"{pct:+.2f} %" if pct is not None else "n/a %"
    binding = (f"relative term {tol_rel:g} x {abs(qb):g} fC" if tol_rel * abs(qb) >= tol_abs_fc
               else f"absolute floor {tol_abs_fc:g} fC")
    return Flag("moved", k, f"{what}: Qcrit moved from {qb:g} fC to {qc:g} fC, by {delta:+.4g} fC "
                f"({pct_s}); tolerance {tol:.4g} fC ({binding}) {opts}",
                delta_fc=delta, delta_pct=pct, tolerance_fc=tol)


def compare_strikes(baseline: Iterable[StrikeResult], current: Iterable[StrikeResult],
                    tol_rel: Optional[float] = None, tol_abs_fc: Optional[float] = None,
                    limit_fc: Optional[float] = None) -> CompareOutcome:
    """Compare two sets of strikes. Tolerances default to the limits of bench specification,
    section 9 (config.limits()); limit_fc (for wording only) defaults to the search limit."""
    lim = config.limits()
    if tol_rel is None:
        tol_rel = lim["compare_tolerance_rel"]
    if tol_abs_fc is None:
        tol_abs_fc = lim["compare_tolerance_abs_fc"]
    if limit_fc is None:
        limit_fc = config.search().search_limit_fc
    for name, v in (("tol_rel", tol_rel), ("tol_abs_fc", tol_abs_fc)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise ConfigError(f"compare tolerance {name} must be a finite number >= 0, got {v!r}")

    base_one, base_dup = _index(baseline)
    cur_one, cur_dup = _index(current)
    out = CompareOutcome(tol_rel=tol_rel, tol_abs_fc=tol_abs_fc)
    for side, dup in (("baseline", base_dup), ("current", cur_dup)):
        for k, rs in dup.items():
            out.flags.append(Flag("duplicate", k, f"{describe(k)}: {len(rs)} strikes in the {side} "
                                  f"(option sets {', '.join(r.spec.option_set for r in rs)}); cannot "
                                  f"tell which to compare"))
    for k, b in base_one.items():
        if k in cur_dup:
            continue
        c = cur_one.get(k)
        if c is None:
            out.flags.append(Flag("missing_in_current", k, f"{describe(k)}: in the baseline "
                                  f"({_label(b, limit_fc)}) but not re-measured"))
            continue
        out.matched += 1
        f = _pair(b, c, tol_rel, tol_abs_fc, limit_fc)
        if f is None:
            out.passed += 1
        else:
            out.flags.append(f)
    for k, c in cur_one.items():
        if k not in base_one and k not in base_dup:
            out.flags.append(Flag("missing_in_baseline", k, f"{describe(k)}: measured now "
                                  f"({_label(c, limit_fc)}) but not in the baseline"))
    if not out.matched and not out.flags:
        out.flags.append(Flag("empty", (), "no strike on either side: nothing was compared"))
    return out
