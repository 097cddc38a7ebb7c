"""Agreement of the timing points of two results stores (issue 15, item 2).

    python benchmarks/agreement.py OLD.sqlite NEW.sqlite

Matches the timing points of two stores (table `timing`, one JSON record per cache key;
omen_strike/store.py) by (cell, corner, view, option_set, arc, purpose, input_transition_ns,
load_pf) and compares every value of every matched point: the delays and transitions
(cell_rise, cell_fall, rise_transition, fall_transition, ns) within 0.5 % or 0.5 ps of
OLD's, whichever is larger, and the pin charges (pin_charge_fc) within 0.5 %.

Prints, per cell and arc, the count of matched points and the worst deviation of each
quantity against its bound, then every point outside. Exit status: 0 when every point of
OLD has a match in NEW and every value of it is within its bound; 1 when a point is
outside, a value is missing, or a point of OLD has no match in NEW; 2 (one line on stderr)
when a store is missing or cannot be read.

compare(old, new) returns the rows (one per point and quantity) for reuse by a test or a
later comparison; no omen_strike import is needed.
"""
from __future__ import annotations

import json
import sqlite3
import sys
from dataclasses import dataclass
from pathlib import Path

REL = 0.005          # 0.5 % of OLD's value
ABS_NS = 0.0005      # 0.5 ps, for the delays and transitions (ns)
KEY_FIELDS = ("cell", "corner", "view", "option_set", "arc", "purpose",
              "input_transition_ns", "load_pf")


class StoreError(Exception):
    """A store that is missing or cannot be read."""


@dataclass
class Row:
    key: tuple                 # KEY_FIELDS values
    quantity: str              # "cell_rise", ... or "pin_charge_fc:CLK_active", ...
    old: float | None
    new: float | None
    deviation: float | None    # |new - old|, in the quantity's unit (ns or fC)
    bound: float               # the allowed deviation
    outside: bool
    note: str = ""             # "no match in NEW", "no value in NEW", "error in NEW: ..."

    @property
    def ratio(self) -> float:
        if self.deviation is None:
            return float("inf")
        return self.deviation / self.bound if self.bound > 0 else (0.0 if self.deviation == 0 else float("inf"))


def bound_of(quantity: str, old: float) -> float:
    if quantity.startswith("pin_charge_fc:"):
        return REL * abs(old)
    return max(REL * abs(old), ABS_NS)


def read_points(path) -> dict:
    """{key: record} of a store's timing table. When a store holds one point more than once
    (runs of two code versions), the latest stored record is taken."""
    p = Path(path)
    if not p.is_file():
        raise StoreError(f"store {p} is missing")
    try:
        con = sqlite3.connect(f"file:{p.resolve()}?mode=ro", uri=True)
        try:
            rows = con.execute("SELECT stored_utc, record FROM timing ORDER BY stored_utc").fetchall()
        finally:
            con.close()
    except sqlite3.Error as exc:
        raise StoreError(f"store {p} cannot be read: {exc}") from exc
    out = {}
    for _utc, text in rows:
        try:
            rec = json.loads(text)
            req = rec["request"]
            key = tuple(req[f] for f in KEY_FIELDS)
        except (ValueError, KeyError, TypeError) as exc:
            raise StoreError(f"store {p}: a timing record cannot be read ({exc})") from exc
        out[key] = rec
    return out


def _quantities(rec: dict) -> dict:
    q = {k: v for k, v in (rec.get("values") or {}).items()}
    q.update({f"pin_charge_fc:{k}": v for k, v in (rec.get("pin_charge_fc") or {}).items()})
    return q


def compare(old_path, new_path) -> list[Row]:
    """One Row per point of OLD and quantity of it (a point of OLD with no match in NEW gives
    one row per quantity, outside). OLD points stored with an error are skipped."""
    old, new = read_points(old_path), read_points(new_path)
    rows = []
    for key in sorted(old, key=lambda k: tuple(str(x) for x in k)):
        rec = old[key]
        if rec.get("error"):
            continue
        other = new.get(key)
        oq = _quantities(rec)
        nq = _quantities(other) if other is not None else {}
        for name, ov in sorted(oq.items()):
            b = bound_of(name, ov)
            if other is None:
                rows.append(Row(key, name, ov, None, None, b, True, "no match in NEW"))
            elif other.get("error"):
                rows.append(Row(key, name, ov, None, None, b, True,
                                "error in NEW: " + str(other["error"]).splitlines()[0][:120]))
            elif name not in nq:
                rows.append(Row(key, name, ov, None, None, b, True, "no value in NEW"))
            else:
                d = abs(nq[name] - ov)
                rows.append(Row(key, name, ov, nq[name], d, b, d > b))
    return rows


def summary(rows: list[Row]) -> dict:
    """{(cell, arc): {"points": n, "worst": {quantity: Row}}}."""
    out: dict = {}
    for r in rows:
        g = out.setdefault((r.key[0], r.key[4]), {"points": set(), "worst": {}})
        g["points"].add(r.key)
        qname = r.quantity
        w = g["worst"].get(qname)
        if w is None or r.ratio > w.ratio:
            g["worst"][qname] = r
    for g in out.values():
        g["points"] = len(g["points"])
    return out


def _fmt_key(key: tuple) -> str:
    d = dict(zip(KEY_FIELDS, key))
    return (f"{d['cell']} {d['arc']} {d['view']} {d['purpose']} {d['corner']} {d['option_set']} "
            f"tr {d['input_transition_ns']:g} ns load {d['load_pf']:g} pF")


def _unit(q: str) -> tuple[float, str]:
    return (1.0, "fC") if q.startswith("pin_charge_fc:") else (1e3, "ps")


def report(rows: list[Row], out=None) -> int:
    """Print the summary and the points outside; return the exit status (0 or 1)."""
    out = sys.stdout if out is None else out
    s = summary(rows)
    points = len({r.key for r in rows})
    print(f"{points} timing points of OLD, {len(rows)} values; bound: 0.5 % or 0.5 ps "
          "(delays, transitions), 0.5 % (pin charges)", file=out)
    for (cell, arc), g in sorted(s.items()):
        print(f"{cell} {arc}: {g['points']} points matched" if all(
            r.note != "no match in NEW" for r in g["worst"].values())
            else f"{cell} {arc}: {g['points']} points of OLD (some without a match)", file=out)
        for q, r in sorted(g["worst"].items()):
            k, unit = _unit(q)
            if r.deviation is None:
                print(f"    {q:28s} worst: {r.note}", file=out)
                continue
            print(f"    {q:28s} worst {r.deviation * k:9.4f} {unit} of {r.bound * k:8.4f} {unit} "
                  f"({r.ratio:5.3f} of the bound; {100 * r.deviation / abs(r.old) if r.old else 0:.3f} %)",
                  file=out)
    bad = [r for r in rows if r.outside]
    unmatched = len({r.key for r in bad if r.note == "no match in NEW"})
    if bad:
        print(f"OUTSIDE: {len(bad)} values of {len({r.key for r in bad})} points "
              f"({unmatched} points of OLD without a match in NEW)", file=out)
        for r in bad:
            k, unit = _unit(r.quantity)
            if r.deviation is None:
                print(f"  {_fmt_key(r.key)}: {r.quantity}: {r.note}", file=out)
            else:
                print(f"  {_fmt_key(r.key)}: {r.quantity} {r.old * k:.4f} -> {r.new * k:.4f} {unit} "
                      f"(deviation {r.deviation * k:.4f} {unit}, bound {r.bound * k:.4f} {unit})",
                      file=out)
        return 1
    print("every point within the bound", file=out)
    return 0


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python benchmarks/agreement.py OLD.sqlite NEW.sqlite", file=sys.stderr)
        return 2
    try:
        rows = compare(argv[0], argv[1])
    except StoreError as exc:
        print(f"agreement: {exc}", file=sys.stderr)
        return 2
    return report(rows)


if __name__ == "__main__":
    sys.exit(main())
