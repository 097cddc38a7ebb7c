"""Speed of the bench, the old way against the new, in one run on one machine (not a test).

    python benchmarks/speed.py [--old COMMIT] [--jobs N] [--work DIR] [--out FILE]

It runs, one after the other, with the same python and the same --jobs:

1. the code of commit --old (default: OLD_COMMIT, the code before the predicted search
   and the cheaper decks; read out of this repository's history with `git archive`) and
   the code of this checkout, each on the eight cells at nominal (extracted view, option
   set default), each into a workspace of its own under --work: first `measure
   --no-timing` (the strikes), then `measure` (the strikes come from the cache, the
   timing points run). The Magic extraction is made once beforehand and copied into both
   workspaces, so that neither phase pays for it.
2. with this checkout's code, `baseline save bench` and `compare bench` (an unchanged
   rerun, searches predicted from the baseline's brackets).
3. the agreement of every Qcrit (within the search's resolution) and of every timing
   value (0.5 % or 0.5 ps; pin charges 0.5 %) of the new workspace with the old one
   (benchmarks/agreement.py).

Seconds are CPU seconds of the command and all its worker processes (getrusage of the
children), so they hold on a loaded machine too; per strike transient: the strike phase's
CPU over its transients; per timing point: the timing phase's CPU over its points. Both
include the model loads of the phase's ngspice sessions. Wall times are printed beside.
The report (markdown) goes to standard output and to --out; it names the commit of each
side, the date and the runs.
"""
from __future__ import annotations

import argparse
import json
import os
import resource
import shutil
import sqlite3
import statistics
import subprocess
import sys
import tarfile
import io
import time
from datetime import datetime, timezone
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
OLD_COMMIT = "8863b44"
CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbn_1",
         "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1",
         "sky130_fd_sc_hd__dlrtp_2", "sky130_fd_sc_hd__dlclkp_1")

sys.path.insert(0, str(HERE))
import agreement  # noqa: E402  (benchmarks/agreement.py)


def git(*args: str) -> str:
    return subprocess.run(["git", "-C", str(REPO), *args], check=True, capture_output=True,
                          text=True).stdout.strip()


def old_tree(commit: str, dest: Path) -> str:
    """The omen_strike package of `commit`, unpacked into dest; returns the full hash."""
    full = git("rev-parse", "--verify", f"{commit}^{{commit}}")
    data = subprocess.run(["git", "-C", str(REPO), "archive", "--format=tar", full, "omen_strike"],
                          check=True, capture_output=True).stdout
    dest.mkdir(parents=True, exist_ok=True)
    with tarfile.open(fileobj=io.BytesIO(data)) as tf:
        tf.extractall(dest, filter="data")
    return full


def cli(tree: Path, ws: Path, jobs: int, *args: str) -> dict:
    """Run `python -m omen_strike` of `tree`; returns exit code, CPU and wall seconds."""
    env = dict(os.environ, PYTHONPATH=str(tree))
    env.pop("OMEN_STRIKE_TEST_CACHE", None)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    p = subprocess.run([sys.executable, "-m", "omen_strike", "--workspace", str(ws), "--jobs",
                        str(jobs), *args], cwd=str(tree), env=env, capture_output=True, text=True)
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (ws / "logs").mkdir(exist_ok=True)
    tag = "-".join(a for a in args if not a.startswith("sky130")).replace("/", "_")[:60]
    (ws / "logs" / f"{tag}.out").write_text(p.stdout)
    (ws / "logs" / f"{tag}.err").write_text(p.stderr)
    return {"rc": p.returncode, "cpu_s": cpu, "wall_s": wall, "stdout": p.stdout,
            "stderr": p.stderr}


def latest_run(ws: Path, kind: str) -> str:
    con = sqlite3.connect(f"file:{ws / 'results.sqlite'}?mode=ro", uri=True)
    row = con.execute("SELECT run_id FROM runs WHERE kind = ? ORDER BY seq DESC LIMIT 1",
                      (kind,)).fetchone()
    if row is None:
        raise SystemExit(f"{ws}: no run of kind {kind}")
    return row[0]


def strike_counts(ws: Path, run_id: str) -> dict:
    """Transients per strike of one run, by status: computed strikes only (rows whose run is
    this one)."""
    con = sqlite3.connect(f"file:{ws / 'results.sqlite'}?mode=ro", uri=True)
    rows = con.execute("SELECT s.status, s.transients FROM strikes s JOIN run_items i ON "
                       "i.cache_key = s.cache_key AND i.kind = 'strike' WHERE i.run_id = ?",
                       (run_id,)).fetchall()
    out = {"upset": [], "no_upset_to_limit": [], "error": []}
    for status, n in rows:
        out.setdefault(status, []).append(n)
    return out


def timing_count(ws: Path, run_id: str) -> int:
    con = sqlite3.connect(f"file:{ws / 'results.sqlite'}?mode=ro", uri=True)
    return con.execute("SELECT COUNT(*) FROM timing WHERE run = ?", (run_id,)).fetchone()[0]


def med(xs):
    return statistics.median(xs) if xs else float("nan")


def extract_first(tree: Path, ws: Path, cells) -> None:
    """The Magic extraction of each cell, made by `tree`'s code into ws."""
    code = ("import sys; from pathlib import Path; from omen_strike.kit.pdk import Kit; "
            "from omen_strike.kit.extract import extract_cell; k = Kit.from_env('sky130A'); "
            "[extract_cell(k, c, Path(sys.argv[1])) for c in sys.argv[2:]]")
    subprocess.run([sys.executable, "-c", code, str(ws), *cells], check=True, cwd=str(tree),
                   env=dict(os.environ, PYTHONPATH=str(tree)))


def side(name: str, tree: Path, ws: Path, jobs: int, cells, log) -> dict:
    log(f"== {name}: strikes ({tree})")
    s = cli(tree, ws, jobs, "measure", "--cells", ",".join(cells), "--corner", "nominal",
            "--no-timing")
    if s["rc"] not in (0, 1):
        raise SystemExit(f"{name}: measure --no-timing exit {s['rc']}: {s['stderr'][-2000:]}")
    run_s = latest_run(ws, "measure")
    log(f"== {name}: timing")
    t = cli(tree, ws, jobs, "measure", "--cells", ",".join(cells), "--corner", "nominal")
    if t["rc"] not in (0, 1):
        raise SystemExit(f"{name}: measure exit {t['rc']}: {t['stderr'][-2000:]}")
    run_t = latest_run(ws, "measure")
    counts = strike_counts(ws, run_s)
    transients = sum(sum(v) for v in counts.values())
    points = timing_count(ws, run_t)
    if counts["error"]:
        raise SystemExit(f"{name}: {len(counts['error'])} strikes ended in an error")
    return {"run_strikes": run_s, "run_timing": run_t, "counts": counts,
            "transients": transients, "points": points, "strike": s, "timing": t,
            "s_per_transient": s["cpu_s"] / transients if transients else float("nan"),
            "s_per_point": t["cpu_s"] / points if points else float("nan")}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--old", default=OLD_COMMIT, help=f"commit of the old way (default {OLD_COMMIT})")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--work", type=Path, default=None, help="folder for the trees and workspaces "
                    "(default: a new temporary folder)")
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--out", type=Path, default=None, help="also write the report here")
    args = ap.parse_args(argv)
    cells = [c for c in args.cells.split(",") if c]
    work = args.work or Path(__import__("tempfile").mkdtemp(prefix="omen-speed-"))
    work = work.resolve()
    log = lambda m: (sys.stderr.write(m + "\n"), sys.stderr.flush())
    old_dir = work / "old"
    if old_dir.exists():
        shutil.rmtree(old_dir)
    old_hash = old_tree(args.old, old_dir)
    new_hash = git("rev-parse", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    ws_old, ws_new = work / "ws-old", work / "ws-new"
    for w in (ws_old, ws_new):
        if w.exists():
            shutil.rmtree(w)
        w.mkdir(parents=True)
    log(f"== Magic extraction of {len(cells)} cells (once, copied into both workspaces)")
    extract_first(REPO, ws_new, cells)
    shutil.copytree(ws_new / "extract", ws_old / "extract")
    started = datetime.now(timezone.utc)
    old = side("old", old_dir, ws_old, args.jobs, cells, log)
    new = side("new", REPO, ws_new, args.jobs, cells, log)
    log("== new: baseline save bench, compare bench (unchanged rerun)")
    b = cli(REPO, ws_new, args.jobs, "baseline", "save", "bench", "--run", new["run_timing"])
    if b["rc"] != 0:
        raise SystemExit(f"baseline save: {b['stderr']}")
    c = cli(REPO, ws_new, args.jobs, "compare", "bench")
    comp_counts = strike_counts(ws_new, latest_run(ws_new, "compare"))
    comp_all = [n for v in comp_counts.values() for n in v]
    agree_s = agreement.strike_rows(ws_old / "results.sqlite", ws_new / "results.sqlite")
    agree_t = agreement.compare(ws_old / "results.sqlite", ws_new / "results.sqlite")
    s_out = [r for r in agree_s if not r["ok"]]
    t_out = [r for r in agree_t if r.outside]

    def row(label, a, b_, fmt="{:.3g}"):
        return f"| {label} | {fmt.format(a)} | {fmt.format(b_)} |"

    up_o, up_n = old["counts"]["upset"], new["counts"]["upset"]
    no_o, no_n = old["counts"]["no_upset_to_limit"], new["counts"]["no_upset_to_limit"]
    lines = [
        "# omen-strike speed: the old way against the new",
        "",
        f"Run of benchmarks/speed.py, {started:%Y-%m-%d %H:%M} UTC, on {os.uname().nodename} "
        f"({len(os.sched_getaffinity(0))} usable cores, --jobs {args.jobs}); python "
        f"{sys.version.split()[0]}.",
        f"Old: commit {old_hash[:10]} (doubling search, a comb through every strike instant, "
        f"today's timing decks). New: commit {new_hash[:10]}{' with uncommitted changes' if dirty else ''} "
        "(predicted search, the comb at the struck instant only, the new timing decks).",
        f"Cells: the {len(cells)} of bench specification, section 2, at nominal, extracted view, "
        "option set default. Seconds are CPU seconds of the command and its ngspice workers "
        "(model loads included).",
        f"Runs: old strikes {old['run_strikes']}, old timing {old['run_timing']}; new strikes "
        f"{new['run_strikes']}, new timing {new['run_timing']}; compare "
        f"{latest_run(ws_new, 'compare')} (exit {c['rc']}).",
        "",
        "| figure | old | new |",
        "|---|---|---|",
        row("strikes with an upset", len(up_o), len(up_n), "{}"),
        row("transients per upset Qcrit, median", med(up_o), med(up_n), "{:g}"),
        row("transients per upset Qcrit, mean", statistics.mean(up_o), statistics.mean(up_n), "{:.2f}"),
        row("transients per upset Qcrit, max", max(up_o), max(up_n), "{}"),
        row("strikes with no upset up to the limit", len(no_o), len(no_n), "{}"),
        row("transients per no-upset strike, median", med(no_o), med(no_n), "{:g}"),
        row("strike transients in all", old["transients"], new["transients"], "{}"),
        row("CPU seconds per strike transient", old["s_per_transient"], new["s_per_transient"], "{:.3f}"),
        row("strike phase, CPU s / wall s", f"{old['strike']['cpu_s']:.0f} / {old['strike']['wall_s']:.0f}",
            f"{new['strike']['cpu_s']:.0f} / {new['strike']['wall_s']:.0f}", "{}"),
        row("timing points", old["points"], new["points"], "{}"),
        row("CPU seconds per timing point", old["s_per_point"], new["s_per_point"], "{:.3f}"),
        row("timing phase, CPU s / wall s", f"{old['timing']['cpu_s']:.0f} / {old['timing']['wall_s']:.0f}",
            f"{new['timing']['cpu_s']:.0f} / {new['timing']['wall_s']:.0f}", "{}"),
        "",
        f"New per old: transients per upset (median) {med(up_n) / med(up_o):.2f}; CPU seconds per "
        f"strike transient {new['s_per_transient'] / old['s_per_transient']:.2f}; CPU seconds per "
        f"timing point {new['s_per_point'] / old['s_per_point']:.2f}.",
        "",
        f"Compare of an unchanged rerun (new code, baseline `bench` of run {new['run_timing']}): "
        f"{len(comp_all)} strikes, transients per strike (the run with no charge included) "
        f"median {med(comp_all):g}, max {max(comp_all) if comp_all else 'n/a'}; upset strikes max "
        f"{max(comp_counts['upset']) if comp_counts['upset'] else 'n/a'}, no-upset strikes max "
        f"{max(comp_counts['no_upset_to_limit']) if comp_counts['no_upset_to_limit'] else 'n/a'}; "
        f"compare exit {c['rc']}.",
        "",
        f"Agreement, new against old (benchmarks/agreement.py): {len(agree_s)} strikes, "
        f"{len(s_out)} outside the search's resolution; {len({r.key for r in agree_t})} timing "
        f"points with {len(agree_t)} values, {len(t_out)} outside 0.5 % or 0.5 ps (pin charges "
        "0.5 %).",
        "",
        "| cell | strikes | largest Qcrit move / brackets' width | timing values | largest value move / bound |",
        "|---|---|---|---|---|",
    ]
    for cell in sorted({r["key"][0] for r in agree_s} | {r.key[0] for r in agree_t}):
        sr = [r for r in agree_s if r["key"][0] == cell]
        tr = [r for r in agree_t if r.key[0] == cell]
        sw = max((r["dev_fc"] / r["bound_fc"] for r in sr if r.get("bound_fc")), default=0.0)
        tw = max((r.ratio for r in tr), default=0.0)
        lines.append(f"| {cell} | {len(sr)} | {sw:.2f} | {len(tr)} | {tw:.2f} |")
    for r in s_out[:20]:
        lines.append(f"- outside: {r['what']}")
    for r in t_out[:20]:
        lines.append(f"- outside: {agreement._fmt_key(r.key)} {r.quantity}: {r.note or r.deviation}")
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if args.out:
        args.out.write_text(text)
    (work / "report.json").write_text(json.dumps(
        {"old": {k: v for k, v in old.items() if k not in ("strike", "timing")},
         "new": {k: v for k, v in new.items() if k not in ("strike", "timing")},
         "compare_transients": comp_all}, indent=1, default=str))
    return 0 if not s_out and not t_out else 1


if __name__ == "__main__":
    sys.exit(main())
