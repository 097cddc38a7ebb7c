"""Measure Qcrit: kit files -> deck -> worker pool -> results in the store.

Each strike's result is stored as soon as it arrives; a strike whose cache
key is already stored with a result is taken from the store and runs no
transient (bench specification, section 6).
"""
from __future__ import annotations

import hashlib
import json
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import config
from .decks.deck import Deck, strike_deck
from .decks.files import code_hash, file_hash
from .decks.models import library_for, relative_library
from .engine.pool import Job, run_jobs
from .errors import OmenError
from .kit.extract import extract_cell
from .kit.netlist import read_subckt
from .kit.nodes import check_nodes_exist, find_storage_nodes
from .kit.pdk import Kit
from .results import StrikeResult, StrikeSpec
from .store import Store

STATES = (0, 1)
PHASES = ("opaque", "transparent")


@dataclass
class Setting:
    """What one measurement is made under."""
    cell: str
    corner: str
    option_set: str = "default"
    view: str = "extracted"
    netlist: Path | None = None     # a netlist file that replaces the view's own


@dataclass
class Measured:
    run_id: str
    results: list = field(default_factory=list)
    computed: int = 0
    cached: int = 0
    transients: int = 0


def git_commit() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "HEAD"], cwd=Path(__file__).parent,
                             capture_output=True, text=True, timeout=10)
        return out.stdout.strip() if out.returncode == 0 else ""
    except (OSError, subprocess.SubprocessError):
        return ""


STRIKE_CODE = ("strike.py", "qcrit.py", "engine/session.py", "decks/deck.py")   # the code that makes a Qcrit


def strike_key(deck: Deck, spec: StrikeSpec, prediction=None, how: str = "predicted") -> str:
    """Cache key of a strike: the deck's key, the strike, the search settings, the way the
    search starts (doubling, or predicted: from a given prediction or from its own
    transients), and the source of the code that strikes and searches."""
    s = config.search()
    h = hashlib.sha256()
    h.update(deck.key.encode())
    h.update(json.dumps({"node": spec.node, "state": spec.state, "phase": spec.phase,
                         "sample": spec.sample, "search": s.__dict__, "how": how,
                         "prediction": None if prediction is None else prediction.key(),
                         "code": code_hash(*STRIKE_CODE)}, sort_keys=True).encode())
    return h.hexdigest()


def view_netlist(kit: Kit, setting: Setting, workspace: Path, log=print) -> Path:
    if setting.netlist is not None:
        p = Path(setting.netlist)
        if not p.is_file():
            raise OmenError(f"--netlist file not found: {p}")
        return p
    if setting.view == "plain":
        return kit.cell_netlist
    if setting.view == "extracted":
        ext = extract_cell(kit, setting.cell, workspace)
        log(f"extracted view of {setting.cell}: {ext.path} "
            f"({'reused' if ext.reused else 'made'} by Magic {ext.magic_version})")
        return ext.path
    raise OmenError(f"unknown view '{setting.view}' (views: extracted, plain)")


def prepare(setting: Setting, workspace: Path, log=print):
    """Kit, cell spec, corner, option set, nodes and the strike deck for a setting."""
    kit = Kit.from_env("sky130A")
    cellspec = config.cell(setting.cell)
    if not cellspec.built:
        raise OmenError(f"cell {setting.cell} is not built in this release "
                        "(it stands on the list of unmet figures, unmet.toml)")
    kit.check_cell(setting.cell)
    corner = config.corner(setting.corner)
    opts = config.option_set(setting.option_set)
    kit_sub = read_subckt(kit.cell_netlist, setting.cell)
    nodes = find_storage_nodes(kit_sub, cellspec.clock_pin, dict(cellspec.ties))
    netlist = view_netlist(kit, setting, workspace, log)
    view_sub = read_subckt(netlist, setting.cell)
    check_nodes_exist(setting.cell, nodes, view_sub)
    models = library_for(kit.model_lib, corner.model_section, workspace, view_sub)
    tag = hashlib.sha256(f"{setting}|{file_hash(netlist)}".encode()).hexdigest()[:12]
    deck_dir = workspace / "decks" / f"{setting.cell}-{corner.name}-{setting.view}-{opts.name}-{tag}"
    deck = strike_deck(kit.name, cellspec, corner, opts, setting.view,
                       relative_library(models, deck_dir), netlist, nodes, deck_dir)
    return kit, cellspec, corner, opts, nodes, netlist, deck


def kit_hashes(kit: Kit, deck: Deck, netlist: Path) -> dict:
    """Hashes of the kit files a run read: cell netlist, model files, the view's netlist."""
    models = hashlib.sha256()
    for p in deck.files:
        models.update(f"{p}:{file_hash(p)}\n".encode())
    return {
        "cell netlist " + kit.cell_netlist.name: file_hash(kit.cell_netlist),
        "model library " + kit.model_lib.name: file_hash(kit.model_lib),
        "model library written by the bench (decks/models.py)": file_hash(deck.files[0]),
        f"all {len(deck.files)} files the deck reads": models.hexdigest(),
        "netlist of the view " + Path(netlist).name: file_hash(netlist),
    }


class Progress:
    def __init__(self, total: int, stream=sys.stderr):
        self.total, self.n, self.t0, self.stream = total, 0, time.time(), stream

    def step(self, text: str):
        self.n += 1
        el = time.time() - self.t0
        self.stream.write(f"[{self.n:>3}/{self.total}] {el:6.1f} s  {text}\n")
        self.stream.flush()


def strikes_of(setting: Setting, nodes, sample=None) -> list[StrikeSpec]:
    return [StrikeSpec(cell=setting.cell, corner=setting.corner, option_set=setting.option_set,
                       view=setting.view, node=n.node, latch=n.latch, state=s, phase=p,
                       sample=sample)
            for n in nodes for s in STATES for p in PHASES]


def measure(settings: list[Setting], workspace: Path, jobs: int, kind: str = "measure",
            command: str = "", use_cache: bool = True, log=print, store: Store | None = None,
            finish: bool = True, predictions: dict | None = None,
            how: str = "predicted") -> Measured:
    """Qcrit of every storage node, state and phase of each setting's cell.

    Opens a run in the store (kind `kind`); with finish=False the run is left
    open for the caller to add timing points to it. predictions: StrikeSpec.ident() ->
    qcrit.Prediction, where each search starts (compare: the baseline's brackets); a
    strike without one predicts from its own transients (strike.py). how "doubling"
    runs the doubling search of section 5.5 instead (the benchmark's old way).
    """
    if how not in ("predicted", "doubling"):
        raise OmenError(f"unknown search '{how}' (predicted, doubling)")
    predictions = predictions or {}
    workspace = Path(workspace).resolve()     # the workers chdir into their run folders
    workspace.mkdir(parents=True, exist_ok=True)
    own = store is None
    store = store or Store(workspace)
    prepared = [(s, *prepare(s, workspace, log)) for s in settings]
    hashes = {}
    for s, kit, _cs, _c, _o, _n, netlist, deck in prepared:
        hashes.update(kit_hashes(kit, deck, netlist))
    first = settings[0]
    run_id = store.new_run(kind, command or " ".join(sys.argv), git_commit=git_commit(),
                           kit_hashes=hashes, corner=first.corner, option_set=first.option_set,
                           view=first.view,
                           settings=[{**s.__dict__, "netlist": str(s.netlist) if s.netlist else None}
                                     for s in settings])
    out = Measured(run_id=run_id)
    todo: list[tuple] = []
    for s, kit, cs, corner, opts, nodes, netlist, deck in prepared:
        for spec in strikes_of(s, nodes):
            pred = predictions.get(spec.ident()) if how == "predicted" else None
            key = strike_key(deck, spec, pred, how)
            if not use_cache:
                # a re-measure (compare) is stored beside the cached result, not over it
                key = f"{key}@{run_id}"
            hit = store.get_strike(key) if use_cache else None
            if hit is not None:
                store.link(run_id, "strike", key)
                out.results.append(hit)
                out.cached += 1
            else:
                todo.append((deck, spec, key, pred))
    log(f"run {run_id}: {len(todo)} strikes to run, {out.cached} taken from the cache")
    progress = Progress(len(todo))
    runs_dir = workspace / "runs" / run_id
    # one job per (deck, chunk): every worker gets work, each loads its deck once
    by_deck: dict[str, list] = {}
    decks = {}
    for deck, spec, key, pred in todo:
        by_deck.setdefault(deck.key, []).append((spec, key, pred))
        decks[deck.key] = deck
    n_items = max(1, len(todo))
    chunk = max(1, -(-n_items // max(1, jobs)))
    job_list = []
    for dkey, items in by_deck.items():
        for i in range(0, len(items), chunk):
            job_list.append(Job("strike", decks[dkey], items[i:i + chunk], run_id, str(runs_dir),
                                extra={"search": how}))

    def on_result(kind_, item, res: StrikeResult):
        store.put_strike(run_id, res)
        store.link(run_id, "strike", res.cache_key)
        out.results.append(res)
        out.computed += 1
        out.transients += res.transients
        q = f"{res.qcrit_fc:.3f} fC" if res.qcrit_fc is not None else res.status
        progress.step(f"{res.spec.cell} {res.spec.node} state {res.spec.state} "
                      f"{res.spec.phase}: {q} ({res.transients} transients)")

    def on_fail(kind_, item, message):
        spec, key = item[0], item[1]
        res = StrikeResult(spec=spec, status="error", run=run_id, cache_key=key,
                           message=message.strip() or "unknown failure")
        on_result(kind_, item, res)

    run_jobs(job_list, jobs, on_result, on_fail)
    if finish:
        store.finish_run(run_id)
    if own:
        store.close()
    order = {(sp.ident()): i for i, sp in enumerate(
        sp for s, _k, _cs, _c, _o, nodes, _n, _d in prepared for sp in strikes_of(s, nodes))}
    out.results.sort(key=lambda r: order.get(r.spec.ident(), 1 << 30))
    return out
