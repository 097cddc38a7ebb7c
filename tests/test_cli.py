"""The command line: refusals that name what is wrong (exit 2), subcommands and formats not
built, and the reports of the session's `measured` workspace (bench specification, sections 12
and 12a). Every exit status is checked exactly: 0, or the 2 that the README's "Subcommands"
promises for bad input and for `fit`.
"""
from __future__ import annotations

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from omen_strike import __version__, config
from omen_strike.store import Store
from omen_strike.unmet import load_unmet

from conftest import CELL, ROOT, jobs, run_cli

# Keys of the example object of bench specification, section 12a, transcribed.
TOP_KEYS = {"tool", "version", "pulse", "strikes", "worst", "deck_sanity", "deck_sanity_summary", "unmet"}
PULSE_KEYS = {"tau_rise_ps", "tau_fall_ps"}
STRIKE_KEYS = {"kit", "cell", "corner", "option_set", "model_set", "view", "sample", "node", "latch", "state",
               "phase", "qcrit_fc", "bracket_fc", "status", "transients", "run"}
WORST_KEYS = {"cell", "corner", "view", "node", "state", "phase", "qcrit_fc"}
SANITY_KEYS = {"cell", "corner", "model_set", "view", "arc", "edge", "quantity", "input_transition_ns",
               "load_pf", "table_ns", "measured_ns", "error"}
SUMMARY_KEYS = {"cell", "corner", "model_set", "view", "arc", "edge", "points", "median_abs_error",
                "signed_median_error", "limit", "gated", "met"}
UNMET_KEYS = {"item", "reason"}
# Keys the report adds (section 12a: keys may be added, none removed). At the top: "runs",
# the runs that made the figures with the kit files' hashes (section 12), and
# "written_liberty", the written tables against the direct runs off their grid (section 9).
# deck_sanity rows carry "run", the run that made the figure (section 12); summary rows carry
# "reason", why a row missed.
TOP_EXTRA = {"runs", "written_liberty", "observation"}   # observation: the rule of section 5.4 per cell
SANITY_EXTRA = {"run"}
SUMMARY_EXTRA = {"reason"}
STRIKE_EXTRA = {"other_outputs_v"}     # outputs read beside Q (Q_N of dfbbn_1), {} for the others

MD_SECTIONS = ["# omen-strike report", "## Conditions", "## Kit files", "## Qcrit per storage node",
               "## Worst node per cell", "## Deck sanity", "## Unmet figures",
               "## Runs that made these figures"]


def cli(workspace: Path, *args: str, drop: tuple = (), env: dict | None = None) -> subprocess.CompletedProcess:
    """run_cli with variables removed from the environment (run_cli can only add them)."""
    e = {k: v for k, v in os.environ.items() if k not in drop}
    e["PYTHONPATH"] = str(ROOT)
    e.update(env or {})
    cmd = [sys.executable, "-m", "omen_strike", "--workspace", str(workspace), "--jobs", str(jobs()), *args]
    return subprocess.run(cmd, capture_output=True, text=True, env=e, cwd=str(ROOT))


def refused(p: subprocess.CompletedProcess, *names: str) -> str:
    assert p.returncode == 2, f"exit {p.returncode}:\n{p.stdout}\n{p.stderr}"
    assert "Traceback" not in p.stderr, p.stderr
    for n in names:
        assert n in p.stderr, f"{n!r} not named in:\n{p.stderr}"
    return p.stderr


def no_run_stored(ws: Path) -> None:
    db = ws / "results.sqlite"
    if db.exists():
        store = Store(ws)
        assert store.runs() == [], "a refused command opened a run"
        store.close()


MEASURE = ("measure", "--cells", CELL, "--corner", "nominal", "--no-timing")


def test_fit_says_it_is_not_built(tmp_path):
    p = run_cli(tmp_path / "ws", "fit", "--cell", "sky130_fd_sc_hd__sdfxtp_1", "--samples", "120", "--seed", "7")
    assert p.returncode == 2, f"exit {p.returncode}:\n{p.stdout}\n{p.stderr}"
    assert "fit" in p.stderr and "not built" in p.stderr, p.stderr
    assert p.stdout == ""


def test_missing_pdk_root_is_named(tmp_path):
    err = refused(cli(tmp_path / "ws", *MEASURE, drop=("PDK_ROOT",)), "PDK_ROOT")
    assert "not set" in err
    no_run_stored(tmp_path / "ws")


def test_made_up_kit_folder_is_named(tmp_path):
    root = tmp_path / "pdk"
    (root / "nokit").mkdir(parents=True)
    err = refused(cli(tmp_path / "ws", *MEASURE, env={"PDK_ROOT": str(root)}), str(root / "sky130A"))
    assert "not found" in err
    no_run_stored(tmp_path / "ws")


@pytest.mark.parametrize("args, name", [
    (("measure", "--cells", "sky130_fd_sc_hd__nocell_1", "--corner", "nominal", "--no-timing"),
     "sky130_fd_sc_hd__nocell_1"),
    (("measure", "--cells", CELL, "--corner", "nocorner", "--no-timing"), "nocorner"),
    (("measure", "--cells", CELL, "--corner", "nominal", "--options", "nooptions", "--no-timing"), "nooptions"),
], ids=["cell", "corner", "option-set"])
def test_unknown_name_is_refused_and_named(tmp_path, args, name):
    refused(run_cli(tmp_path / "ws", *args), name)
    no_run_stored(tmp_path / "ws")


def test_unknown_name_among_known_ones_is_named(tmp_path):
    err = refused(run_cli(tmp_path / "ws", "measure", "--cells", f"{CELL},sky130_fd_sc_hd__nocell_1",
                          "--corner", "nominal", "--no-timing"), "sky130_fd_sc_hd__nocell_1")
    assert f"'{CELL}'" not in err
    no_run_stored(tmp_path / "ws")


@pytest.mark.parametrize("fmt", ["md", "json", "lib"])
def test_report_before_any_measure_says_so(tmp_path, fmt):
    ws = tmp_path / "ws"
    refused(run_cli(ws, "report", "--format", fmt), "no finished measure run", str(ws / "results.sqlite"))


def test_report_csv_holds_the_json_report_figures(measured):
    import csv
    import io
    import json
    p = run_cli(measured, "report", "--format", "csv")
    assert p.returncode == 0, p.stderr
    rows = list(csv.reader(io.StringIO(p.stdout)))
    assert ["pulse", "tau_rise_ps", "5.0"] in rows and ["pulse", "tau_fall_ps", "50.0"] in rows
    assert any(r[0].startswith("kit_file_hash run ") and len(r[2]) == 64 for r in rows if r)
    head = next(r for r in rows if r[:2] == ["table", "kit"])
    strikes = [dict(zip(head, r)) for r in rows if r and r[0] == "strike"]
    j = json.loads(run_cli(measured, "report", "--format", "json").stdout)
    assert len(strikes) == len(j["strikes"]) == 16
    by = {(s["node"], s["state"], s["phase"]): s for s in j["strikes"]}
    for r in strikes:
        s = by[(r["node"], int(r["state"]), r["phase"])]
        assert r["status"] == s["status"] and int(r["transients"]) == s["transients"]
        if s["qcrit_fc"] is None:
            assert r["qcrit_fc"] == "" and r["bracket_lo_fc"] == ""
        else:
            assert float(r["qcrit_fc"]) == s["qcrit_fc"]
            assert [float(r["bracket_lo_fc"]), float(r["bracket_hi_fc"])] == s["bracket_fc"]
    shead = next(r for r in rows if r[:2] == ["table", "cell"])
    sanity = [dict(zip(shead, r)) for r in rows if r and r[0] == "deck_sanity"]
    assert len(sanity) == len(j["deck_sanity"])
    for r, s in zip(sanity, j["deck_sanity"]):
        assert (r["view"], r["edge"], r["quantity"]) == (s["view"], s["edge"], s["quantity"])
        assert float(r["measured_ns"]) == s["measured_ns"] and float(r["table_ns"]) == s["table_ns"]


def test_report_csv_to_a_file(measured, tmp_path):
    out = tmp_path / "r.csv"
    p = run_cli(measured, "report", "--format", "csv", "--out", str(out))
    assert p.returncode == 0, p.stderr
    assert out.read_text().startswith("table,quantity,value")


@pytest.fixture(scope="module")
def report_json(measured) -> dict:
    p = run_cli(measured, "report", "--format", "json")
    assert p.returncode == 0, p.stdout + p.stderr
    return json.loads(p.stdout)


def test_json_report_has_the_keys_of_section_12a(report_json):
    r = report_json
    assert set(r) == TOP_KEYS | TOP_EXTRA
    made_by = {s["run"] for s in r["strikes"]} | {d["run"] for d in r["deck_sanity"]}
    assert {x["run_id"] for x in r["runs"]} == made_by
    for x in r["runs"]:
        assert x["kit_hashes"] and all(len(h) == 64 for h in x["kit_hashes"].values()), x
    assert r["tool"] == "omen-strike" and r["version"] == __version__
    assert set(r["pulse"]) == PULSE_KEYS
    p = config.pulse()
    assert r["pulse"] == {"tau_rise_ps": p.tau_rise_ps, "tau_fall_ps": p.tau_fall_ps} \
        == {"tau_rise_ps": 5, "tau_fall_ps": 50}
    for s in r["strikes"]:
        assert set(s) == STRIKE_KEYS | STRIKE_EXTRA, s
    for w in r["worst"]:
        assert set(w) == WORST_KEYS, w
    assert r["deck_sanity"], "no deck-sanity points in the report"
    for d in r["deck_sanity"]:
        assert set(d) == SANITY_KEYS | SANITY_EXTRA, d
    assert r["deck_sanity_summary"], "no deck-sanity summary rows in the report"
    for g in r["deck_sanity_summary"]:
        assert set(g) == SUMMARY_KEYS | SUMMARY_EXTRA, g
    assert r["unmet"], "the list of unmet figures is empty in the report"
    for u in r["unmet"]:
        assert set(u) == UNMET_KEYS, u


def test_json_report_strikes(report_json, measured):
    strikes = report_json["strikes"]
    assert len(strikes) == 16
    assert len({(s["node"], s["state"], s["phase"]) for s in strikes}) == 16
    assert len({s["node"] for s in strikes}) == 4
    store = Store(measured)
    run_ids = {r["run_id"] for r in store.runs()}
    store.close()
    for s in strikes:
        assert (s["kit"], s["cell"], s["corner"], s["option_set"], s["view"], s["sample"]) == \
            ("sky130A", CELL, "nominal", "default", "extracted", None), s
        assert s["latch"] in ("master", "slave") and s["state"] in (0, 1)
        assert s["phase"] in ("opaque", "transparent")
        assert s["status"] in ("upset", "no_upset_to_limit"), s
        assert isinstance(s["transients"], int) and s["transients"] > 0
        assert isinstance(s["run"], str) and s["run"]
        if s["status"] == "upset":
            lo, hi = s["bracket_fc"]
            assert math.isfinite(s["qcrit_fc"]) and lo <= hi == s["qcrit_fc"] <= 200, s
        else:
            assert s["qcrit_fc"] is None and s["bracket_fc"] is None, s
    assert {s["run"] for s in strikes} <= run_ids, "a strike names a run the store does not hold"


def test_json_report_worst_is_the_least_upset_qcrit(report_json):
    strikes, worst = report_json["strikes"], report_json["worst"]
    upset = [s for s in strikes if s["status"] == "upset"]
    assert upset and len(upset) < len(strikes), "the check needs upset and no-upset strikes"
    assert len(worst) == 1
    w = worst[0]
    least = min(s["qcrit_fc"] for s in upset)
    assert w["qcrit_fc"] == least
    assert all(w["qcrit_fc"] <= s["qcrit_fc"] for s in upset)
    match = [s for s in upset if all(s[k] == w[k] for k in WORST_KEYS)]
    assert len(match) == 1, f"worst {w} is not one of the upset strikes"
    assert sorted(s["qcrit_fc"] for s in upset)[0] < sorted(s["qcrit_fc"] for s in upset)[-1]


def test_json_report_deck_sanity_and_unmet(report_json):
    pts = report_json["deck_sanity"]
    assert {(d["view"], d["edge"], d["quantity"]) for d in pts} == {
        (v, e, q) for v in ("extracted", "plain") for e in ("rise", "fall") for q in ("delay", "transition")}
    for d in pts:
        assert (d["cell"], d["corner"], d["arc"]) == (CELL, "nominal", "CLK->Q"), d
        assert d["table_ns"] > 0 and d["measured_ns"] > 0
        assert d["error"] == pytest.approx((d["measured_ns"] - d["table_ns"]) / d["table_ns"], rel=1e-9, abs=1e-12)
    items = {u["item"] for u in report_json["unmet"]}
    missing = [r["item"] for r in load_unmet() if r["item"] not in items]
    assert missing == [], f"rows of unmet.toml not in the report: {missing}"


def test_md_report_has_each_section(measured, report_json):
    p = run_cli(measured, "report", "--format", "md")
    assert p.returncode == 0, p.stdout + p.stderr
    text = p.stdout
    lines = text.splitlines()
    at = []
    for head in MD_SECTIONS:
        assert head in lines, f"section {head!r} missing"
        at.append(lines.index(head))
    assert at == sorted(at), "sections out of order"
    for i, start in enumerate(at):
        end = at[i + 1] if i + 1 < len(at) else len(lines)
        body = [l for l in lines[start + 1:end] if l.strip()]
        assert body, f"section {MD_SECTIONS[i]!r} is empty"
    assert "tau_rise 5 ps" in text and "tau_fall 50 ps" in text
    assert f"### {CELL}, nominal, extracted view, option set default" in text
    # the runs that made the figures (those of the json report; with OMEN_STRIKE_TEST_CACHE
    # they are the seed store's runs, not the session's own)
    assert report_json["runs"]
    for run in report_json["runs"]:
        for h in run["kit_hashes"].values():
            assert h in text, f"kit file hash {h} not in the md report"
        assert f"| {run['run_id']} | measure |" in text, run["run_id"]
    for s in report_json["strikes"]:
        assert f"| {s['node']} | {s['latch']} | {s['state']} | {s['phase']} |" in text, s
    for u in report_json["unmet"]:
        assert u["item"] in text, u
