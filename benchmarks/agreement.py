"""Agreement of two results stores: every Qcrit and every timing value of NEW against OLD.

    python benchmarks/agreement.py OLD.sqlite NEW.sqlite

- A strike (matched by cell, corner, view, option set, node, stored state and phase, among
  the strikes of the stores' measure runs): the same status; an upset's Qcrit within the
  larger of the two brackets' widths, so that both brackets hold the same threshold (each
  width is at most the search's resolution, bench specification, section 5.5).
- A timing point (matched by cell, corner, view, option set, arc, purpose, input transition
  and load): every delay and transition within 0.5 % or 0.5 ps, whichever is larger; every
  pin charge within 0.5 %.

Prints per cell (strikes) and per cell and arc (timing) the count matched and the worst
deviation against its bound, then every item outside. Exit 0 when everything of OLD is
matched in NEW and within its bound; 1 otherwise; 2 when a store cannot be read. Reads the
stores with sqlite only (it compares stores of two versions of the code).
"""
from __future__ import annotations

import json
import math
import sqlite3
import sys
from pathlib import Path

VALUE_REL, VALUE_ABS_NS = 0.005, 0.0005
CHARGE_REL = 0.005


class StoreMissing(Exception):
    pass


def _con(path) -> sqlite3.Connection:
    p = Path(path)
    if not p.is_file():
        raise StoreMissing(f"{p}: no such results store")
    try:
        con = sqlite3.connect(f"file:{p}?mode=ro", uri=True)
        con.execute("SELECT COUNT(*) FROM strikes").fetchone()
        con.execute("SELECT COUNT(*) FROM timing").fetchone()
    except sqlite3.DatabaseError as exc:
        raise StoreMissing(f"{p}: not a results store ({exc})") from None
    return con


def _strikes(path) -> dict:
    con = _con(path)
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


def _timing(path) -> dict:
    out = {}
    for (rec,) in _con(path).execute("SELECT record FROM timing").fetchall():
        r = json.loads(rec)
        if r.get("error"):
            continue
        q = r["request"]
        k = (q["cell"], q["corner"], q["view"], q["option_set"], q["arc"], q["purpose"],
             round(float(q["input_transition_ns"]), 12), round(float(q["load_pf"]), 12))
        out.setdefault(k, []).append(r)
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


def timing_rows(old, new) -> list[dict]:
    """One row per value of each timing point of OLD: {"key", "name", "what", "ok", "dev",
    "bound", "unit"}."""
    a, b = _timing(old), _timing(new)
    rows = []
    for k, olds in sorted(a.items()):
        news = b.get(k, [])
        where = f"{k[0]} {k[4]} {k[2]} {k[5]} tr {k[6]:g} ns load {k[7]:g} pF"
        if len(olds) != 1 or len(news) != 1:
            rows.append({"key": k, "name": "", "what": f"{where}: {len(olds)} old / {len(news)} new "
                         "points", "ok": False, "dev": None, "bound": None, "unit": ""})
            continue
        o, n = olds[0], news[0]
        for group, rel, abs_, unit in (("values", VALUE_REL, VALUE_ABS_NS, "ns"),
                                       ("pin_charge_fc", CHARGE_REL, 0.0, "fC")):
            ov, nv = o.get(group) or {}, n.get(group) or {}
            for name in sorted(set(ov) | set(nv)):
                if name not in ov or name not in nv:
                    rows.append({"key": k, "name": name, "what": f"{where} {name}: on one side only",
                                 "ok": False, "dev": None, "bound": None, "unit": unit})
                    continue
                x, y = ov[name], nv[name]
                bound = max(rel * abs(x), abs_)
                d = abs(y - x) if isinstance(y, (int, float)) else float("nan")
                rows.append({"key": k, "name": name, "ok": math.isfinite(d) and d <= bound,
                             "what": f"{where} {name}: {y!r} against {x!r} {unit} (bound {bound:.3g})",
                             "dev": d, "bound": bound, "unit": unit})
    return rows


def summary_lines(s_rows: list[dict], t_rows: list[dict]) -> list[str]:
    """Markdown lines: per cell the strikes and the largest share of the bound used; per cell
    and arc the timing values and the same."""
    out = ["", "| cell | strikes | worst Qcrit move / bound | timing values | worst value move / bound |",
           "|---|---|---|---|---|"]
    cells = sorted({r["key"][0] for r in s_rows} | {r["key"][0] for r in t_rows})

    def worst(rows):
        fr = [r["dev"] / r["bound"] if r.get("bound") else (0.0 if r.get("dev") == 0 else float("inf"))
              for r in rows if r.get("dev") is not None]
        bad = sum(1 for r in rows if not r["ok"])
        return (f"{max(fr):.2f}" if fr else "n/a") + (f" ({bad} outside)" if bad else "")

    for c in cells:
        sr = [dict(r, dev=r["dev_fc"], bound=r["bound_fc"]) for r in s_rows if r["key"][0] == c]
        tr = [r for r in t_rows if r["key"][0] == c]
        out.append(f"| {c} | {len(sr)} | {worst(sr)} | {len(tr)} | {worst(tr)} |")
    return out


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        sys.stderr.write("usage: python benchmarks/agreement.py OLD.sqlite NEW.sqlite\n")
        return 2
    try:
        s_rows, t_rows = strike_rows(*args), timing_rows(*args)
    except StoreMissing as exc:
        sys.stderr.write(f"agreement: {exc}\n")
        return 2
    bad = [r for r in s_rows + t_rows if not r["ok"]]
    print(f"{len(s_rows)} strikes, {sum(1 for r in s_rows if not r['ok'])} outside; "
          f"{len(t_rows)} timing values, {sum(1 for r in t_rows if not r['ok'])} outside")
    print("\n".join(summary_lines(s_rows, t_rows)))
    for r in bad:
        print(f"- outside: {r['what']}")
    return 1 if bad or not (s_rows or t_rows) else 0


if __name__ == "__main__":
    sys.exit(main())
