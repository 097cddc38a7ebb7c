"""Agreement of two results stores: the timing points, and the strikes (issue 15).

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

The strikes, when both stores hold a strikes table: matched by cell, corner, view, option
set, node, stored state and phase among the strikes of each store's measure runs; the same
status, and an upset's Qcrit within the larger of the two brackets' widths (each at most the
search's resolution, bench specification, section 5.5), so that both brackets hold the same
threshold. A strike of OLD with no match, or with two, is outside.

compare(old, new) returns the timing rows (one per point and quantity), strike_rows(old, new)
the strike rows, for reuse by a test or benchmarks/speed.py; no omen_strike import is needed.
"""
from __future__ import annotations

import json
import math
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


def _strike_con(path) -> sqlite3.Connection:
    p = Path(path)
    if not p.is_file():
        raise StoreError(f"store {p} is missing")
    try:
        con = sqlite3.connect(f"file:{p.resolve()}?mode=ro", uri=True)
        con.execute("SELECT COUNT(*) FROM strikes").fetchone()
    except sqlite3.Error as exc:
        raise StoreError(f"store {p} cannot be read: {exc}") from exc
    return con


def has_strikes(path) -> bool:
    try:
        _strike_con(path)
    except StoreError:
        return False
    return True


def _strikes(path) -> dict:
    con = _strike_con(path)
    rows = con.execute(
        "SELECT DISTINCT s.cell, s.corner, s.view, s.option_set, s.node, s.state, s.phase, "
        "s.status, s.qcrit_fc, s.bracket_lo, s.bracket_hi FROM strikes s "
        "JOIN run_items i ON i.cache_key = s.cache_key AND i.kind = 'strike' "
        "JOIN runs r ON r.run_id = i.run_id AND r.kind = 'measure' "
        "WHERE s.sample IS NULL AND s.status != 'error'").fetchall()
    out = {}
    for c, corner, view, opt, node, state, phase, status, q, lo, hi in rows:
        out.setdefault((c, corner, view, opt, node, int(state), phase), []).append(
            {"status": status, "qcrit_fc": q, "bracket_fc": (lo, hi) if lo is not None else None})
    return out


def strike_rows(old, new) -> list[dict]:
    """One row per strike of OLD: {"key", "what", "ok", "dev_fc", "bound_fc"}."""
    a, b = _strikes(old), _strikes(new)
    rows = []
    for k, olds in sorted(a.items()):
        news = b.get(k, [])
        what = f"strike {k[0]} {k[1]} {k[2]} {k[3]} {k[4]} state {k[5]} {k[6]}"
        if len(olds) != 1 or len(news) != 1:
            rows.append({"key": k, "what": f"{what}: {len(olds)} old / {len(news)} new results",
                         "ok": False, "dev_fc": None, "bound_fc": None})
            continue
        o, n = olds[0], news[0]
        if o["status"] != n["status"]:
            rows.append({"key": k, "what": f"{what}: {n['status']} against {o['status']}",
                         "ok": False, "dev_fc": None, "bound_fc": None})
            continue
        if o["status"] != "upset":
            rows.append({"key": k, "what": f"{what}: {o['status']} both", "ok": True,
                         "dev_fc": 0.0, "bound_fc": 0.0})
            continue
        w = max(o["bracket_fc"][1] - o["bracket_fc"][0], n["bracket_fc"][1] - n["bracket_fc"][0])
        d = abs(n["qcrit_fc"] - o["qcrit_fc"])
        ok = math.isfinite(d) and d <= w + 1e-12
        rows.append({"key": k, "what": f"{what}: {n['qcrit_fc']:.5g} fC against {o['qcrit_fc']:.5g} "
                                       f"fC (width {w:.3g} fC)", "ok": ok, "dev_fc": d, "bound_fc": w})
    return rows


def strike_report(rows: list[dict], out=None) -> int:
    out = sys.stdout if out is None else out
    bad = [r for r in rows if not r["ok"]]
    worst = max((r["dev_fc"] / r["bound_fc"] for r in rows if r.get("bound_fc")), default=0.0)
    print(f"{len(rows)} strikes of OLD; {len(bad)} outside (largest Qcrit move {worst:.2f} of "
          "the brackets' width)", file=out)
    for r in bad:
        print(f"  {r['what']}", file=out)
    return 1 if bad or not rows else 0


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python benchmarks/agreement.py OLD.sqlite NEW.sqlite", file=sys.stderr)
        return 2
    try:
        rows = compare(argv[0], argv[1])
        s_rows = strike_rows(argv[0], argv[1]) if all(has_strikes(a) for a in argv) else None
    except StoreError as exc:
        print(f"agreement: {exc}", file=sys.stderr)
        return 2
    rc = report(rows)
    if s_rows is None:
        print("strikes: not compared (a store holds no strikes table)")
        return rc
    return max(rc, strike_report(s_rows))


if __name__ == "__main__":
    sys.exit(main())
