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

compare_worst judges the worst-node report (bench specification, section 12a: per cell, corner
and view, the upset strike with the least Qcrit): the rows kept with the baseline, as the code
that saved it computed them, against the rows of the re-measurement, as the code that runs the
compare computes them. Rows are matched by (cell, corner, view). A row is flagged when

  * its Qcrit moved beyond the same tolerance ("moved");
  * it names another strike (node, state, phase) and the two strikes are told apart by value
    on both sides: in the baseline the strike now named lay beyond the tolerance from the
    baseline's worst, and in the re-measurement the baseline's worst lies beyond it from the
    row now named ("node"); a change between strikes within the tolerance of each other on
    either side is a tie, printed as a note and not flagged;
  * a stored row is garbled (a key missing, a value of the wrong type, a Qcrit that is not a
    finite positive number) ("garbled"), or a group has two rows on one side ("duplicate");
  * a group has a row on one side only ("missing_in_current", "missing_in_baseline").

Its flags are printed apart from the strike flags ("  WORST <kind>: ..."), under a summary line
of their own; either kind of flag makes the compare exit 1.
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
    #                  worst-node rows: "moved" | "node" | "garbled" | "duplicate" | "missing_in_current"
    #                  | "missing_in_baseline" | "error" (the current rows cannot be computed)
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

    worst: Optional["WorstOutcome"] = None    # the worst-node report's compare, when made

    @property
    def ok(self) -> bool:
        return not self.flags and (self.worst is None or self.worst.ok)

    @property
    def exit_code(self) -> int:
        return 0 if self.ok else 1

    def format(self) -> str:
        head = (f"compare: {self.matched} strikes matched, {self.passed} within tolerance, "
                f"{len(self.flags)} flagged (tolerance max({self.tol_rel:g} x |Qcrit_base|, "
                f"{self.tol_abs_fc:g} fC))")
        lines = [head] + [f"  FLAG {f.kind}: {f.text}" for f in self.flags]
        if self.worst is not None:
            lines.append(self.worst.format())
        return "\n".join(lines)


@dataclass
class WorstOutcome:
    """The compare of the worst-node report: at most one flag per matched (cell, corner, view)."""
    flags: list[Flag] = field(default_factory=list)   # ident: (cell, corner, view)
    notes: list[str] = field(default_factory=list)    # ties within the tolerance, not flagged
    matched: int = 0          # groups with one well-formed row on each side
    passed: int = 0           # matched groups that raised no flag

    @property
    def ok(self) -> bool:
        return not self.flags

    def format(self) -> str:
        head = (f"compare worst-node report: {self.matched} rows matched, {self.passed} within "
                f"tolerance, {len(self.flags)} flagged (baseline rows as saved with the baseline, "
                f"current rows computed from this run's strikes; per cell, corner and view the upset "
                f"strike with the least Qcrit)")
        return "\n".join([head] + [f"  WORST {f.kind}: {f.text}" for f in self.flags] +
                         [f"  note: {n}" for n in self.notes])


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


# ---------------------------------------------------------------- the worst-node report

WORST_GROUP = ("cell", "corner", "view")
WORST_STRIKE = ("node", "state", "phase")


def worst_row_problem(row) -> Optional[str]:
    """Why a worst-node row cannot be compared (None when it is well formed)."""
    if not isinstance(row, dict):
        return f"not a row of keys and values ({row!r})"
    missing = [k for k in WORST_GROUP + WORST_STRIKE + ("qcrit_fc",) if k not in row]
    if missing:
        return f"no {', '.join(missing)} ({row!r})"
    for k in WORST_GROUP + ("node", "phase"):
        if not (isinstance(row[k], str) and row[k]):
            return f"{k} {row[k]!r} is not a name"
    if row["state"] not in (0, 1) or isinstance(row["state"], bool):
        return f"state {row['state']!r} is not 0 or 1"
    q = row["qcrit_fc"]
    if not (isinstance(q, (int, float)) and not isinstance(q, bool) and math.isfinite(q) and q > 0):
        return f"qcrit_fc {q!r} is not a finite positive number of fC"
    return None


def _group_text(key: tuple) -> str:
    return " ".join(str(k) for k in key)


def _strike_text(row: dict) -> str:
    return f"node {row['node']} state {row['state']} {row['phase']}"


def _least_upset(strikes: dict, group: tuple, row: dict) -> Optional[float]:
    """The least upset Qcrit among `strikes` of the group at the row's node, state and phase."""
    qs = strikes.get(group + (row["node"], row["state"], row["phase"]), [])
    return min(qs) if qs else None


def _upset_by_strike(results: Iterable[StrikeResult]) -> dict:
    out: dict[tuple, list] = {}
    for r in results:
        if r.status == "upset" and isinstance(r.qcrit_fc, (int, float)) and math.isfinite(r.qcrit_fc):
            s = r.spec
            out.setdefault((s.cell, s.corner, s.view, s.node, s.state, s.phase), []).append(r.qcrit_fc)
    return out


def _index_rows(rows, side: str, flags: list) -> tuple[dict, set]:
    """(group -> its one well-formed row, groups judged by a garbled or duplicate flag)."""
    one, bad = {}, set()
    for row in rows:
        problem = worst_row_problem(row)
        if problem is not None:
            key = tuple(row.get(k) for k in WORST_GROUP) if isinstance(row, dict) else ()
            flags.append(Flag("garbled", key, f"{_group_text(key) or 'a row'}: the {side}'s worst-node "
                              f"row cannot be compared: {problem}; a row that cannot be read is "
                              f"never a pass"))
            if all(isinstance(k, str) for k in key) and len(key) == 3:
                bad.add(key)       # the group is judged by this flag, not as missing
            continue
        key = tuple(row[k] for k in WORST_GROUP)
        if key in one or key in bad:
            if key in one:
                flags.append(Flag("duplicate", key, f"{_group_text(key)}: two or more worst-node rows "
                                  f"in the {side}; cannot tell which to compare"))
            one.pop(key, None)
            bad.add(key)
            continue
        one[key] = row
    return {k: v for k, v in one.items() if k not in bad}, bad


def compare_worst(base_rows: Iterable, current_rows: Iterable, baseline: Iterable[StrikeResult],
                  current: Iterable[StrikeResult], tol_rel: Optional[float] = None,
                  tol_abs_fc: Optional[float] = None) -> WorstOutcome:
    """Compare the worst-node rows of a baseline with those of a re-measurement.

    base_rows are the rows kept with the baseline, current_rows those computed from the
    re-measured strikes; baseline and current are the strikes themselves, read to tell a
    change of the worst strike from a tie within the tolerance and to say which side moved.
    Tolerances default to the limits of bench specification, section 9."""
    lim = config.limits()
    if tol_rel is None:
        tol_rel = lim["compare_tolerance_rel"]
    if tol_abs_fc is None:
        tol_abs_fc = lim["compare_tolerance_abs_fc"]
    for name, v in (("tol_rel", tol_rel), ("tol_abs_fc", tol_abs_fc)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise ConfigError(f"compare tolerance {name} must be a finite number >= 0, got {v!r}")
    out = WorstOutcome()
    base, base_bad = _index_rows(list(base_rows), "baseline", out.flags)
    cur, cur_bad = _index_rows(list(current_rows), "current run", out.flags)
    base_q, cur_q = _upset_by_strike(baseline), _upset_by_strike(current)
    for key in sorted(set(base) | set(cur) | base_bad | cur_bad):
        if key in base_bad or key in cur_bad:
            continue                      # flagged as garbled or duplicate above
        b, c = base.get(key), cur.get(key)
        what = _group_text(key)
        if c is None:
            out.flags.append(Flag("missing_in_current", key, f"{what}: the baseline's worst-node row "
                                  f"({_strike_text(b)}, {b['qcrit_fc']:g} fC) has no row in this run "
                                  f"(no strike of the group upset, or none was re-measured)"))
            continue
        if b is None:
            out.flags.append(Flag("missing_in_baseline", key, f"{what}: this run's worst-node row "
                                  f"({_strike_text(c)}, {c['qcrit_fc']:g} fC) has no row in the baseline"))
            continue
        out.matched += 1
        f = _worst_pair(key, b, c, base_q, cur_q, tol_rel, tol_abs_fc, out.notes)
        if f is None:
            out.passed += 1
        else:
            out.flags.append(f)
    return out


def _worst_pair(key, b, c, base_q, cur_q, tol_rel, tol_abs_fc, notes) -> Optional[Flag]:
    what = _group_text(key)
    qb, qc = float(b["qcrit_fc"]), float(c["qcrit_fc"])
    tol = tolerance_fc(qb, tol_rel, tol_abs_fc)
    binding = (f"relative term {tol_rel:g} x {abs(qb):g} fC" if tol_rel * abs(qb) >= tol_abs_fc
               else f"absolute floor {tol_abs_fc:g} fC")
    same = all(b[k] == c[k] for k in WORST_STRIKE)
    # what each side measured for the strike the other side names
    c_in_base = _least_upset(base_q, key, c)       # the strike now named, in the baseline
    b_in_cur = _least_upset(cur_q, key, b)         # the baseline's worst strike, in this run

    def fc(v):
        return "no upset" if v is None else f"{v:g} fC"
    strikes = "" if same else (
        f"; the strike now named read {fc(c_in_base)} in the baseline, and the baseline's "
        f"worst strike reads {fc(b_in_cur)} in this run")
    delta = qc - qb
    if abs(delta) > tol:
        pct = delta / qb * 100.0
        return Flag("moved", key, f"{what}: worst-node Qcrit moved from {qb:g} fC ({_strike_text(b)}) "
                    f"to {qc:g} fC ({_strike_text(c)}), by {delta:+.4g} fC ({pct:+.2f} %); tolerance "
                    f"{tol:.4g} fC ({binding}){strikes}; it counts because the worst-node report "
                    f"(per cell, corner and view, the upset strike with the least Qcrit) now gives a "
                    f"Qcrit outside the compare tolerance",
                    delta_fc=delta, delta_pct=pct, tolerance_fc=tol)
    if same:
        return None
    apart_base = c_in_base is None or abs(c_in_base - qb) > tol
    apart_cur = b_in_cur is None or abs(b_in_cur - qc) > tol
    if apart_base and apart_cur:
        return Flag("node", key, f"{what}: the worst-node row changed from {_strike_text(b)} "
                    f"({qb:g} fC) to {_strike_text(c)} ({qc:g} fC); its Qcrit is within the tolerance "
                    f"{tol:.4g} fC ({binding}){strikes}; it counts because the two strikes are told "
                    f"apart beyond the tolerance in the baseline and in this run, so the report now "
                    f"names another strike as the worst",
                    delta_fc=delta, delta_pct=delta / qb * 100.0, tolerance_fc=tol)
    side = "the baseline" if not apart_base else "this run"
    notes.append(f"{what}: the worst-node row changed from {_strike_text(b)} ({qb:g} fC) to "
                 f"{_strike_text(c)} ({qc:g} fC){strikes}; not flagged: in {side} the two strikes lie "
                 f"within the tolerance {tol:.4g} fC of each other (a tie)")
    return None
