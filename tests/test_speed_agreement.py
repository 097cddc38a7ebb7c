"""The faster bench agrees with the code before it, and the predicted search with the doubling
one (issue "Speed for corners, variation and FFX"; bench specification, section 5.5).

tests/cases/old_code_reference.json holds a fixed list measured by the code of commit 8863b44
(before the predicted search, the strike comb at the struck instant and the cheaper timing
decks; benchmarks/make_reference.py wrote it from that code's run of the eight cells at
nominal): six strikes (a flip-flop in both phases, the falling clock of dfbbn_1, a latch, the
clock gate, one with no upset up to 200 fC) and, per cell and arc, the extracted-view
deck-sanity points at the two far corners of the sanity grid. The session fixture `latches`
measures the eight cells with this code; its values must agree with the list:

- a strike: the same status; an upset's Qcrit within the larger of the two brackets' widths
  (each at most the search's resolution), so both brackets hold the same threshold;
- a timing point: every delay and transition within 0.5 % or 0.5 ps, whichever is larger, and
  every pin charge within 0.5 %.

The doubling search, run anew on the fixed strikes (tests/strike_runner.py), must find the
fixture's predicted Qcrit within the resolution; so must the search predicted from the
fixture's own brackets (as compare predicts from a baseline: at most 3 transients), and the
same with a copy of the project that has tests/faults/predict_x2.patch (every prediction a
factor of 2 off), with more transients. Each check has planted cases just past its bounds, on each side, that must fail.
"""
from __future__ import annotations

import json
import math
import os
import shutil
import sqlite3
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from test_faults import apply_to_tree, project_copy

REF_FILE = ROOT / "tests" / "cases" / "old_code_reference.json"
RUNNER = ROOT / "tests" / "strike_runner.py"
PATCH = ROOT / "tests" / "faults" / "predict_x2.patch"
VALUE_REL, VALUE_ABS_NS = 0.005, 0.0005       # 0.5 % or 0.5 ps
CHARGE_REL = 0.005                            # pin charges: 0.5 %


def reference() -> dict:
    return json.loads(REF_FILE.read_text())


# ------------------------------------------------------------------ the two checks

def _skey(r: dict) -> tuple:
    return (r["cell"], r["node"], int(r["state"]), r["phase"])


def strike_problems(ref: list[dict], new: list[dict]) -> list[str]:
    """What keeps `new` from agreeing with `ref`, strike by strike (module doc)."""
    out = []
    by = {}
    for r in new:
        by.setdefault(_skey(r), []).append(r)
    if not ref:
        return ["no reference strike to compare"]
    for r in ref:
        k = _skey(r)
        got = by.get(k, [])
        if len(got) != 1:
            out.append(f"{k}: {len(got)} strikes in the new results")
            continue
        n = got[0]
        if n["status"] != r["status"]:
            out.append(f"{k}: status {n['status']} against {r['status']}")
            continue
        if r["status"] != "upset":
            continue
        try:
            wr = r["bracket_fc"][1] - r["bracket_fc"][0]
            wn = n["bracket_fc"][1] - n["bracket_fc"][0]
            d = abs(float(n["qcrit_fc"]) - float(r["qcrit_fc"]))
        except (TypeError, KeyError, IndexError, ValueError):
            out.append(f"{k}: Qcrit or bracket missing or garbled")
            continue
        if not (math.isfinite(d) and d <= max(wr, wn) + 1e-12):
            out.append(f"{k}: Qcrit {n['qcrit_fc']} fC against {r['qcrit_fc']} fC, beyond the "
                       f"brackets' width {max(wr, wn):.4g} fC")
    return out


def _pkey(p: dict) -> tuple:
    return (p["cell"], p["arc"], p["view"], p["purpose"], float(p["input_transition_ns"]),
            float(p["load_pf"]))


def timing_problems(ref: list[dict], new: list[dict]) -> list[str]:
    """What keeps `new` from agreeing with `ref`, point by point and value by value."""
    out = []
    by = {}
    for p in new:
        by.setdefault(_pkey(p), []).append(p)
    if not ref:
        return ["no reference timing point to compare"]
    for p in ref:
        k = _pkey(p)
        got = by.get(k, [])
        if len(got) != 1:
            out.append(f"{k}: {len(got)} points in the new results")
            continue
        n = got[0]
        for group, rel, abs_ in (("values", VALUE_REL, VALUE_ABS_NS), ("pin_charge_fc", CHARGE_REL, 0.0)):
            a, b = p.get(group) or {}, n.get(group) or {}
            if set(a) != set(b) or not a:
                out.append(f"{k}: {group} {sorted(b)} against {sorted(a)}")
                continue
            for name, old in a.items():
                new_v = b[name]
                ok = isinstance(new_v, (int, float)) and math.isfinite(new_v) and \
                    abs(new_v - old) <= max(rel * abs(old), abs_)
                if not ok:
                    out.append(f"{k}: {name} {new_v!r} against {old!r} (bound "
                               f"{rel:.1%}{f' or {abs_ * 1e3:g} ps' if abs_ else ''})")
    return out


# ------------------------------------------------------------------ the fixture's values

def _con(ws: Path) -> sqlite3.Connection:
    db = ws / "results.sqlite"
    assert db.is_file(), f"{db}: no results store"
    return sqlite3.connect(f"file:{db}?mode=ro", uri=True)


def fixture_strikes(ws: Path) -> list[dict]:
    """The strikes of baseline `eight` (the fixture's run of the eight cells), as saved."""
    con = _con(ws)
    rows = con.execute("SELECT record FROM baseline_items WHERE name = 'eight' AND kind = 'strike'").fetchall()
    out = []
    for (rec,) in rows:
        r = json.loads(rec)
        s = r["spec"]
        out.append({"cell": s["cell"], "node": s["node"], "state": s["state"], "phase": s["phase"],
                    "status": r["status"], "qcrit_fc": r["qcrit_fc"], "bracket_fc": r["bracket_fc"],
                    "transients": r["transients"]})
    return out


def fixture_points(ws: Path) -> list[dict]:
    """Every timing point of the store at nominal, option set default, as measured."""
    out = []
    for (rec,) in _con(ws).execute("SELECT record FROM timing").fetchall():
        r = json.loads(rec)
        q = r["request"]
        if q["corner"] != "nominal" or q["option_set"] != "default" or r.get("error"):
            continue
        out.append({"cell": q["cell"], "arc": q["arc"], "view": q["view"], "purpose": q["purpose"],
                    "input_transition_ns": q["input_transition_ns"], "load_pf": q["load_pf"],
                    "values": r["values"], "pin_charge_fc": r["pin_charge_fc"]})
    return out


def test_fixed_strikes_agree_with_the_old_code(latches):
    ref = reference()
    new = fixture_strikes(latches)
    assert len(new) == 104
    probs = strike_problems(ref["strikes"], new)
    assert not probs, "\n".join(probs)
    kinds = {r["cell"] for r in ref["strikes"]}
    assert {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfbbn_1", "sky130_fd_sc_hd__dlxtp_1",
            "sky130_fd_sc_hd__dlclkp_1"} <= kinds
    assert any(r["status"] == "no_upset_to_limit" for r in ref["strikes"])


def test_fixed_timing_points_agree_with_the_old_code(latches):
    ref = reference()["timing_points"]
    assert len(ref) == 28          # 14 arcs of the eight cells, two corners each
    probs = timing_problems(ref, fixture_points(latches))
    assert not probs, "\n".join(probs)


# ------------------------------------------------------------------ planted cases

def _ref_upset() -> dict:
    return next(r for r in reference()["strikes"] if r["status"] == "upset")


@pytest.mark.parametrize("sign", [1, -1])
def test_strike_check_fails_just_past_the_width(sign):
    r = _ref_upset()
    w = r["bracket_fc"][1] - r["bracket_fc"][0]
    ok = dict(r, qcrit_fc=r["qcrit_fc"] + sign * w * 0.999)
    assert strike_problems([r], [ok]) == []
    bad = dict(r, qcrit_fc=r["qcrit_fc"] + sign * w * 1.001)
    assert strike_problems([r], [bad])
    # one strike of several moves, the rest agree
    refs = reference()["strikes"]
    news = [dict(x) for x in refs]
    i = next(k for k, x in enumerate(news) if x["status"] == "upset" and k > 0)
    wi = news[i]["bracket_fc"][1] - news[i]["bracket_fc"][0]
    news[i]["qcrit_fc"] += sign * wi * 1.001
    assert len(strike_problems(refs, news)) == 1


def test_strike_check_fails_on_status_missing_duplicate_or_garbled():
    refs = reference()["strikes"]
    r = _ref_upset()
    assert strike_problems(refs, refs) == []
    assert strike_problems([r], [dict(r, status="no_upset_to_limit", qcrit_fc=None)])
    assert strike_problems([r], [])
    assert strike_problems([r], [r, r])
    assert strike_problems([r], [dict(r, bracket_fc=None)])
    assert strike_problems([r], [dict(r, qcrit_fc=float("nan"))])
    assert strike_problems([], refs)


def _ref_point() -> dict:
    return reference()["timing_points"][0]


@pytest.mark.parametrize("sign", [1, -1])
def test_timing_check_fails_just_past_its_bounds(sign):
    p = _ref_point()
    name, old = max(p["values"].items(), key=lambda kv: kv[1])      # a value past 0.1 ns
    assert old > 0.1
    for f, fails in ((0.999, False), (1.001, True)):
        new = json.loads(json.dumps(p))
        new["values"][name] = old + sign * VALUE_REL * old * f
        assert bool(timing_problems([p], [new])) == fails, (name, f)
    # a small value: 0.5 ps is the bound
    small = json.loads(json.dumps(p))
    small["values"][name] = 0.05
    for f, fails in ((0.999, False), (1.001, True)):
        new = json.loads(json.dumps(small))
        new["values"][name] = 0.05 + sign * VALUE_ABS_NS * f
        assert bool(timing_problems([small], [new])) == fails, f
    # a pin charge: 0.5 %
    cname, cold = next(iter(p["pin_charge_fc"].items()))
    for f, fails in ((0.999, False), (1.001, True)):
        new = json.loads(json.dumps(p))
        new["pin_charge_fc"][cname] = cold + sign * CHARGE_REL * abs(cold) * f
        assert bool(timing_problems([p], [new])) == fails, f
    # one point of many
    refs = reference()["timing_points"]
    news = json.loads(json.dumps(refs))
    k = len(news) // 2
    n2, v2 = next(iter(news[k]["values"].items()))
    news[k]["values"][n2] = v2 + sign * max(VALUE_REL * abs(v2), VALUE_ABS_NS) * 1.01
    assert len(timing_problems(refs, news)) == 1


def test_timing_check_fails_on_missing_or_garbled_points():
    refs = reference()["timing_points"]
    assert timing_problems(refs, refs) == []
    p = refs[0]
    assert timing_problems([p], [])
    assert timing_problems([p], [p, p])
    new = json.loads(json.dumps(p))
    new["values"].pop(next(iter(new["values"])))
    assert timing_problems([p], [new])
    new = json.loads(json.dumps(p))
    new["pin_charge_fc"] = {}
    assert timing_problems([p], [new])
    new = json.loads(json.dumps(p))
    new["values"][next(iter(new["values"]))] = None
    assert timing_problems([p], [new])
    assert timing_problems([], refs)


# ------------------------------------------------------------------ fresh searches

def _run(tree: Path, ws: Path, how: str, strikes: list[dict], out: Path) -> subprocess.Popen:
    spec = ws / f"strikes-{how}.json"
    keep = ("cell", "node", "state", "phase", "predict_bracket", "predict_no_upset")
    spec.write_text(json.dumps([{k: s[k] for k in keep if k in s} for s in strikes]))
    env = dict(os.environ, PYTHONPATH=str(tree))
    return subprocess.Popen([sys.executable, str(RUNNER), str(ws), how, str(spec), str(out)],
                            cwd=str(tree), env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, stdin=subprocess.DEVNULL)


def _with_baseline_predictions(strikes: list[dict], mine: list[dict]) -> list[dict]:
    """The fixed strikes, each predicted as compare predicts it from a baseline: the
    fixture's bracket of the same strike, or no upset."""
    by = {_skey(m): m for m in mine}
    out = []
    for s in strikes:
        m = by[_skey(s)]
        extra = {"predict_bracket": m["bracket_fc"]} if m["status"] == "upset" else \
            {"predict_no_upset": True}
        out.append({**s, **extra})
    return out


@pytest.fixture(scope="module")
def fresh_searches(latches, tmp_path_factory):
    """The fixed strikes searched anew, in three processes (two at a time): by the doubling
    search of this code; by the predicted search of this code from the fixture's brackets (as
    compare predicts from a baseline); and by the same with a copy of the project that has
    predict_x2.patch (every prediction a factor of 2 off)."""
    d = tmp_path_factory.mktemp("fresh")
    strikes = reference()["strikes"]
    mine = [r for r in fixture_strikes(latches) if _skey(r) in {_skey(s) for s in strikes}]
    predicted = _with_baseline_predictions(strikes, mine)
    proj = project_copy(d / "proj")
    apply_to_tree(PATCH, proj)
    plan = [("doubling", ROOT, "doubling", strikes), ("x2", proj, "predicted", predicted),
            ("bracket", ROOT, "predicted", predicted)]
    out = {}
    for batch in (plan[:2], plan[2:]):
        runs = {}
        for name, tree, how, todo in batch:
            ws = d / f"ws-{name}"
            ws.mkdir()
            shutil.copytree(latches / "extract", ws / "extract")
            runs[name] = (_run(tree, ws, how, todo, ws / "out.json"), ws / "out.json")
        for name, (p, path) in runs.items():
            so, se = p.communicate()
            assert p.returncode == 0, f"{name}: exit {p.returncode}\n{so}\n{se[-3000:]}"
            out[name] = json.loads(path.read_text())
    return out


def test_doubling_and_predicted_searches_agree(latches, fresh_searches):
    strikes = reference()["strikes"]
    mine = [r for r in fixture_strikes(latches) if _skey(r) in {_skey(s) for s in strikes}]
    doubling = fresh_searches["doubling"]
    assert len(doubling) == len(strikes) == len(mine)
    probs = strike_problems(doubling, mine)
    assert not probs, "\n".join(probs)
    print("\ntransients, doubling / predicted: " + ", ".join(
        f"{_skey(d)[0][16:]} {d['node']} {d['state']} {d['phase'][:4]}: {d['transients']} / "
        f"{next(m['transients'] for m in mine if _skey(m) == _skey(d))}" for d in doubling))
    assert sum(d["transients"] for d in doubling) > sum(m["transients"] for m in mine)


def test_prediction_off_by_a_factor_of_2_finds_the_same_qcrit(latches, fresh_searches):
    """Each strike predicted from the fixture's own bracket (or no upset), as compare predicts
    it from a baseline: the unpatched search takes at most 3 transients (2 for no upset), the
    run with no charge included; with every prediction a factor of 2 off (predict_x2.patch)
    it finds the same Qcrit within the resolution, with more transients."""
    strikes = reference()["strikes"]
    mine = [r for r in fixture_strikes(latches) if _skey(r) in {_skey(s) for s in strikes}]
    right, off = fresh_searches["bracket"], fresh_searches["x2"]
    assert len(off) == len(right) == len(mine)
    for probs in (strike_problems(mine, right), strike_problems(mine, off)):
        assert not probs, "\n".join(probs)
    for r in right:
        assert r["transients"] <= (3 if r["status"] == "upset" else 2), r
    n_off = sum(o["transients"] for o in off)
    n_right = sum(r["transients"] for r in right)
    print(f"\ntransients, prediction off by 2 / right: {n_off} / {n_right}: " + ", ".join(
        f"{o['node']} {o['state']} {o['phase'][:4]} {o['transients']}" for o in off))
    assert n_off > n_right
    up = [_skey(m) for m in mine if m["status"] == "upset"]
    assert all(o["transients"] > 3 for o in off if _skey(o) in up)


def test_patch_says_it_is_a_deliberate_test_bug():
    text = PATCH.read_text()
    assert text.startswith("DELIBERATE TEST BUG")
