"""Results store and cache: one SQLite file in the workspace.

Tables:
  runs        one row per command run (id, command line, kind, UTC start and finish,
              git commit, kit file hashes, corner, option set, view, other metadata);
  strikes     one StrikeResult per cache key (columns for querying, plus the whole record as JSON);
  sanity      one SanityPoint per cache key (same layout);
  run_items   which results each run used, computed or taken from the cache;
  baselines   a named copy of the strike and sanity rows of one run, as they stood
              (baseline_items holds the copies; they are not links to the live rows);
  baseline_worst  per baseline, the worst-node report (bench specification, section 12a) as
              the code that saved the baseline computed it, one JSON list of rows; a baseline
              without a row here was saved before baselines kept that report.

Every put_* and link commits at once, so results are kept as each strike finishes and an
interrupted measure resumes from the cache (bench specification, section 6). The cache key
is made by the caller (the deck code); the store only keys on it. A result with status
"error" is stored (with its message) but is never returned as a cache hit, so a rerun
tries it again.
"""
from __future__ import annotations

import json
import math
import secrets
import shlex
import sqlite3
from dataclasses import asdict
from datetime import datetime, timezone
from pathlib import Path
from typing import Iterable, Optional

from .errors import OmenError
from .results import STATUSES, SanityPoint, StrikeResult, StrikeSpec

DEFAULT_NAME = "results.sqlite"
SCHEMA_VERSION = 3
# A version-2 store lacks the table baseline_worst; it is added when such a store is opened
# (its baselines then hold no worst-node report, and compare refuses them with a message).
UPGRADE_FROM_2 = ("CREATE TABLE IF NOT EXISTS baseline_worst (name TEXT PRIMARY KEY REFERENCES baselines(name),"
                  " rows TEXT NOT NULL);")
ITEM_KINDS = ("strike", "sanity")
RUN_COLUMNS = ("git_commit", "kit_hashes", "corner", "option_set", "view")


class StoreError(OmenError):
    """The results store cannot be opened or read, or a request names something it lacks."""


_SCHEMA = """
CREATE TABLE runs (
    seq          INTEGER PRIMARY KEY AUTOINCREMENT,
    run_id       TEXT NOT NULL UNIQUE,
    kind         TEXT NOT NULL,
    command      TEXT NOT NULL,
    started_utc  TEXT NOT NULL,
    finished_utc TEXT,
    git_commit   TEXT,
    kit_hashes   TEXT NOT NULL,
    corner       TEXT,
    option_set   TEXT,
    view         TEXT,
    meta         TEXT NOT NULL
);
CREATE TABLE strikes (
    cache_key   TEXT PRIMARY KEY,
    kit         TEXT NOT NULL,
    cell        TEXT NOT NULL,
    corner      TEXT NOT NULL,
    option_set  TEXT NOT NULL,
    view        TEXT NOT NULL,
    sample      INTEGER,
    node        TEXT NOT NULL,
    latch       TEXT NOT NULL,
    state       INTEGER NOT NULL,
    phase       TEXT NOT NULL,
    status      TEXT NOT NULL,
    qcrit_fc    REAL,
    bracket_lo  REAL,
    bracket_hi  REAL,
    transients  INTEGER NOT NULL,
    run         TEXT NOT NULL,
    message     TEXT NOT NULL,
    stored_utc  TEXT NOT NULL,
    record      TEXT NOT NULL
);
CREATE TABLE sanity (
    cache_key           TEXT PRIMARY KEY,
    cell                TEXT NOT NULL,
    corner              TEXT NOT NULL,
    view                TEXT NOT NULL,
    option_set          TEXT NOT NULL,
    arc                 TEXT NOT NULL,
    edge                TEXT NOT NULL,
    quantity            TEXT NOT NULL,
    input_transition_ns REAL NOT NULL,
    load_pf             REAL NOT NULL,
    table_ns            REAL NOT NULL,
    measured_ns         REAL,
    error               REAL,
    run                 TEXT NOT NULL,
    message             TEXT NOT NULL,
    stored_utc          TEXT NOT NULL,
    record              TEXT NOT NULL
);
CREATE TABLE run_items (
    seq       INTEGER PRIMARY KEY AUTOINCREMENT,
    run_id    TEXT NOT NULL REFERENCES runs(run_id),
    kind      TEXT NOT NULL CHECK (kind IN ('strike', 'sanity', 'timing')),
    cache_key TEXT NOT NULL,
    UNIQUE (run_id, kind, cache_key)
);
CREATE TABLE timing (
    cache_key   TEXT PRIMARY KEY,
    run         TEXT NOT NULL,
    stored_utc  TEXT NOT NULL,
    record      TEXT NOT NULL
);
CREATE TABLE baselines (
    name        TEXT PRIMARY KEY,
    created_utc TEXT NOT NULL,
    run_id      TEXT NOT NULL,
    run         TEXT NOT NULL
);
CREATE TABLE baseline_items (
    name      TEXT NOT NULL REFERENCES baselines(name),
    kind      TEXT NOT NULL CHECK (kind IN ('strike', 'sanity')),
    seq       INTEGER NOT NULL,
    cache_key TEXT NOT NULL,
    record    TEXT NOT NULL,
    PRIMARY KEY (name, kind, cache_key)
);
CREATE TABLE baseline_worst (
    name        TEXT PRIMARY KEY REFERENCES baselines(name),
    rows        TEXT NOT NULL
);
"""


def utc_now() -> str:
    return datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def default_path(workspace: Path | str) -> Path:
    """The store file of a workspace: <workspace>/results.sqlite."""
    return Path(workspace) / DEFAULT_NAME


# ---------------------------------------------------------------- records <-> JSON

def strike_to_record(result: StrikeResult) -> dict:
    d = asdict(result)
    if d["bracket_fc"] is not None:
        d["bracket_fc"] = list(d["bracket_fc"])
    return d


def strike_from_record(d: dict) -> StrikeResult:
    d = dict(d)
    spec = StrikeSpec(**d.pop("spec"))
    if d.get("bracket_fc") is not None:
        d["bracket_fc"] = tuple(d["bracket_fc"])
    return StrikeResult(spec=spec, **d)


def sanity_to_record(point: SanityPoint) -> dict:
    return asdict(point)


def sanity_from_record(d: dict) -> SanityPoint:
    return SanityPoint(**d)


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def check_strike(result: StrikeResult) -> None:
    """Raise StoreError (naming the cache key, cell and node) if the record is inconsistent."""
    s = result.spec
    where = f"strike {result.cache_key or '<no cache key>'} ({s.cell} node {s.node} state {s.state} {s.phase})"
    if not result.cache_key:
        raise StoreError(f"{where}: no cache key")
    if result.status not in STATUSES:
        raise StoreError(f"{where}: status '{result.status}' is not one of {', '.join(STATUSES)}")
    if result.status == "upset":
        if not _finite(result.qcrit_fc):
            raise StoreError(f"{where}: status upset without a finite qcrit_fc ({result.qcrit_fc!r})")
        b = result.bracket_fc
        if b is None or len(b) != 2 or not all(_finite(v) for v in b):
            raise StoreError(f"{where}: status upset without a finite two-value bracket ({b!r})")
        if not b[0] <= b[1]:
            raise StoreError(f"{where}: bracket {list(b)} is not ordered (lower, upper)")
    else:
        if result.qcrit_fc is not None or result.bracket_fc is not None:
            raise StoreError(f"{where}: status {result.status} carries a Qcrit or bracket; only upset may")
    if result.status == "error" and not result.message:
        raise StoreError(f"{where}: status error without a message")


def check_sanity(point: SanityPoint) -> None:
    where = (f"sanity point {point.cache_key or '<no cache key>'} ({point.cell} {point.arc} "
             f"{point.edge} {point.quantity})")
    if not point.cache_key:
        raise StoreError(f"{where}: no cache key")
    if point.measured_ns is None or point.error is None:
        if not point.message:
            raise StoreError(f"{where}: no measured value and no message saying why")
    elif not (_finite(point.measured_ns) and _finite(point.error)):
        raise StoreError(f"{where}: measured {point.measured_ns!r} / error {point.error!r} not finite")


def _dumps(obj, where: str) -> str:
    try:
        return json.dumps(obj, allow_nan=False, sort_keys=True)
    except (TypeError, ValueError) as exc:
        raise StoreError(f"{where}: cannot be stored as JSON: {exc}") from exc


# ---------------------------------------------------------------- the store

class Store:
    """The results store over one SQLite file.

    `path` is the file, or a workspace folder (then <folder>/results.sqlite is used).
    """

    def __init__(self, path: Path | str):
        path = Path(path)
        if path.is_dir():
            path = default_path(path)
        self.path = path
        path.parent.mkdir(parents=True, exist_ok=True)
        try:
            self._con = sqlite3.connect(str(path), timeout=30.0, isolation_level=None)
            self._con.row_factory = sqlite3.Row
            self._con.execute("PRAGMA foreign_keys = ON")
            self._open_schema()
        except sqlite3.DatabaseError as exc:
            raise StoreError(f"results store {path} cannot be read as the bench's SQLite store: {exc}") from exc

    def _open_schema(self) -> None:
        tables = {r[0] for r in self._con.execute("SELECT name FROM sqlite_master WHERE type='table'")}
        version = self._con.execute("PRAGMA user_version").fetchone()[0]
        if not tables - {"sqlite_sequence"}:
            try:
                self._con.executescript("BEGIN;" + _SCHEMA + f"PRAGMA user_version = {SCHEMA_VERSION}; COMMIT;")
            except sqlite3.DatabaseError:
                if self._con.in_transaction:
                    self._con.execute("ROLLBACK")
                raise
            return
        if version == 2 and "baseline_worst" not in tables:
            try:
                self._con.executescript("BEGIN;" + UPGRADE_FROM_2 +
                                        f"PRAGMA user_version = {SCHEMA_VERSION}; COMMIT;")
            except sqlite3.DatabaseError:
                if self._con.in_transaction:
                    self._con.execute("ROLLBACK")
                raise
            tables.add("baseline_worst")
            version = SCHEMA_VERSION
        if version != SCHEMA_VERSION:
            raise StoreError(f"results store {self.path}: schema version {version}, expected {SCHEMA_VERSION} "
                             f"(tables found: {', '.join(sorted(tables))})")
        expected = {"runs", "strikes", "sanity", "run_items", "baselines", "baseline_items", "timing",
                    "baseline_worst"}
        missing = expected - tables
        if missing:
            raise StoreError(f"results store {self.path}: missing tables {', '.join(sorted(missing))}")
        # Read one page of each table so that a damaged file fails here, naming the file.
        for t in sorted(expected):
            self._con.execute(f"SELECT * FROM {t} LIMIT 1").fetchall()

    # -- plumbing
    def close(self) -> None:
        self._con.close()

    def __enter__(self) -> "Store":
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    def _exec(self, sql: str, args: Iterable = ()) -> sqlite3.Cursor:
        try:
            return self._con.execute(sql, tuple(args))
        except sqlite3.DatabaseError as exc:
            raise StoreError(f"results store {self.path}: {exc}") from exc

    def _write(self, statements: list[tuple[str, tuple]]) -> None:
        """Run statements in one transaction and commit at once."""
        try:
            self._con.execute("BEGIN IMMEDIATE")
            try:
                for sql, args in statements:
                    self._con.execute(sql, args)
            except BaseException:
                self._con.execute("ROLLBACK")
                raise
            self._con.execute("COMMIT")
        except sqlite3.DatabaseError as exc:
            raise StoreError(f"results store {self.path}: {exc}") from exc

    # -- runs
    def new_run(self, kind: str, command, **meta) -> str:
        """Open a run; returns its id. meta: git_commit, kit_hashes (dict of file -> hash),
        corner, option_set, view; other keys are kept in the run's meta JSON."""
        if not kind or not isinstance(kind, str):
            raise StoreError(f"results store {self.path}: run kind must be a non-empty string, got {kind!r}")
        if not isinstance(command, str):
            command = shlex.join(str(c) for c in command)
        started = utc_now()
        run_id = started.replace("-", "").replace(":", "") + "-" + secrets.token_hex(3)
        kit_hashes = meta.pop("kit_hashes", None) or {}
        if not isinstance(kit_hashes, dict):
            raise StoreError(f"run {run_id}: kit_hashes must be a dict of file -> hash, got {type(kit_hashes).__name__}")
        cols = {k: meta.pop(k, None) for k in RUN_COLUMNS if k != "kit_hashes"}
        self._write([(
            "INSERT INTO runs (run_id, kind, command, started_utc, finished_utc, git_commit, kit_hashes,"
            " corner, option_set, view, meta) VALUES (?, ?, ?, ?, NULL, ?, ?, ?, ?, ?, ?)",
            (run_id, kind, command, started, cols["git_commit"], _dumps(kit_hashes, f"run {run_id} kit_hashes"),
             cols["corner"], cols["option_set"], cols["view"], _dumps(meta, f"run {run_id} meta")))])
        return run_id

    def _run_row(self, row: sqlite3.Row) -> dict:
        d = dict(row)
        d.pop("seq")
        d["kit_hashes"] = json.loads(d["kit_hashes"])
        d["meta"] = json.loads(d["meta"])
        return d

    def run(self, run_id: str) -> dict:
        row = self._exec("SELECT * FROM runs WHERE run_id = ?", (run_id,)).fetchone()
        if row is None:
            raise StoreError(f"results store {self.path}: no run '{run_id}'")
        return self._run_row(row)

    def runs(self, kind: Optional[str] = None) -> list[dict]:
        if kind is None:
            rows = self._exec("SELECT * FROM runs ORDER BY seq").fetchall()
        else:
            rows = self._exec("SELECT * FROM runs WHERE kind = ? ORDER BY seq", (kind,)).fetchall()
        return [self._run_row(r) for r in rows]

    def finish_run(self, run_id: str) -> None:
        run = self.run(run_id)
        if run["finished_utc"] is not None:
            raise StoreError(f"results store {self.path}: run {run_id} already finished at {run['finished_utc']}")
        self._write([("UPDATE runs SET finished_utc = ? WHERE run_id = ?", (utc_now(), run_id))])

    def latest_run(self, kind: str, finished_only: bool = True) -> Optional[dict]:
        """The run of this kind opened last (finished ones only unless told); None if there is none."""
        sql = "SELECT * FROM runs WHERE kind = ?"
        if finished_only:
            sql += " AND finished_utc IS NOT NULL"
        row = self._exec(sql + " ORDER BY seq DESC LIMIT 1", (kind,)).fetchone()
        return None if row is None else self._run_row(row)

    def _open_run(self, run_id: str) -> dict:
        run = self.run(run_id)
        if run["finished_utc"] is not None:
            raise StoreError(f"results store {self.path}: run {run_id} is finished; it takes no more results")
        return run

    # -- strikes
    def put_strike(self, run_id: str, result: StrikeResult) -> None:
        """Store a strike made by run `run_id` (its `run` field is set to that id) and link it."""
        self._open_run(run_id)
        result.run = run_id
        check_strike(result)
        s = result.spec
        b = result.bracket_fc
        rec = _dumps(strike_to_record(result), f"strike {result.cache_key}")
        self._write([
            ("INSERT OR REPLACE INTO strikes (cache_key, kit, cell, corner, option_set, view, sample, node,"
             " latch, state, phase, status, qcrit_fc, bracket_lo, bracket_hi, transients, run, message,"
             " stored_utc, record) VALUES (?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?)",
             (result.cache_key, s.kit, s.cell, s.corner, s.option_set, s.view, s.sample, s.node, s.latch,
              s.state, s.phase, result.status, result.qcrit_fc, b[0] if b else None, b[1] if b else None,
              result.transients, run_id, result.message, utc_now(), rec)),
            ("INSERT OR IGNORE INTO run_items (run_id, kind, cache_key) VALUES (?, 'strike', ?)",
             (run_id, result.cache_key)),
        ])

    def _get_record(self, table: str, cache_key: str) -> Optional[dict]:
        row = self._exec(f"SELECT record FROM {table} WHERE cache_key = ?", (cache_key,)).fetchone()
        return None if row is None else json.loads(row[0])

    def get_strike(self, cache_key: str) -> Optional[StrikeResult]:
        """The cached strike, or None when absent or stored with status error."""
        rec = self._get_record("strikes", cache_key)
        if rec is None or rec["status"] == "error":
            return None
        return strike_from_record(rec)

    def stored_strike(self, cache_key: str) -> Optional[StrikeResult]:
        """The stored strike whatever its status (errors included); None when absent."""
        rec = self._get_record("strikes", cache_key)
        return None if rec is None else strike_from_record(rec)

    # -- sanity points
    def put_sanity(self, run_id: str, point: SanityPoint) -> None:
        """Store a deck-sanity point made by run `run_id` and link it. A point with no
        measured value (a failed run) is stored with its message and is not a cache hit."""
        self._open_run(run_id)
        point.run = run_id
        check_sanity(point)
        rec = _dumps(sanity_to_record(point), f"sanity point {point.cache_key}")
        self._write([
            ("INSERT OR REPLACE INTO sanity (cache_key, cell, corner, view, option_set, arc, edge, quantity,"
             " input_transition_ns, load_pf, table_ns, measured_ns, error, run, message, stored_utc, record)"
             " VALUES (?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?, ?)",
             (point.cache_key, point.cell, point.corner, point.view, point.option_set, point.arc, point.edge,
              point.quantity, point.input_transition_ns, point.load_pf, point.table_ns, point.measured_ns,
              point.error, run_id, point.message, utc_now(), rec)),
            ("INSERT OR IGNORE INTO run_items (run_id, kind, cache_key) VALUES (?, 'sanity', ?)",
             (run_id, point.cache_key)),
        ])

    def get_sanity(self, cache_key: str) -> Optional[SanityPoint]:
        """The cached sanity point, or None when absent or stored without a measured value."""
        rec = self._get_record("sanity", cache_key)
        if rec is None or rec["measured_ns"] is None or rec["error"] is None:
            return None
        return sanity_from_record(rec)

    # -- timing measurements (CLK->Q at one point; for the written Liberty and its gate)
    def put_timing(self, run_id: str, cache_key: str, record: dict) -> None:
        """Store one measured timing point (a dict: request and values) and link it to the run.
        A record with an "error" text is stored but is not a cache hit."""
        self._open_run(run_id)
        if not cache_key:
            raise StoreError(f"results store {self.path}: timing record without a cache key")
        rec = _dumps(record, f"timing point {cache_key}")
        self._write([
            ("INSERT OR REPLACE INTO timing (cache_key, run, stored_utc, record) VALUES (?, ?, ?, ?)",
             (cache_key, run_id, utc_now(), rec)),
            ("INSERT OR IGNORE INTO run_items (run_id, kind, cache_key) VALUES (?, 'timing', ?)",
             (run_id, cache_key)),
        ])

    def get_timing(self, cache_key: str) -> Optional[dict]:
        row = self._exec("SELECT record FROM timing WHERE cache_key = ?", (cache_key,)).fetchone()
        if row is None:
            return None
        rec = json.loads(row[0])
        return None if rec.get("error") else rec

    def link_timing(self, run_id: str, cache_key: str) -> None:
        self._open_run(run_id)
        if self._exec("SELECT 1 FROM timing WHERE cache_key = ?", (cache_key,)).fetchone() is None:
            raise StoreError(f"results store {self.path}: run {run_id} links timing {cache_key}, "
                             "which is not stored")
        self._write([("INSERT OR IGNORE INTO run_items (run_id, kind, cache_key) VALUES (?, 'timing', ?)",
                      (run_id, cache_key))])

    def run_timing(self, run_id: str) -> list[dict]:
        self.run(run_id)
        rows = self._exec(
            "SELECT i.cache_key, t.record FROM run_items i LEFT JOIN timing t ON t.cache_key = i.cache_key"
            " WHERE i.run_id = ? AND i.kind = 'timing' ORDER BY i.seq", (run_id,)).fetchall()
        lost = [r[0] for r in rows if r[1] is None]
        if lost:
            raise StoreError(f"results store {self.path}: run {run_id} links timing rows that are gone: "
                             + ", ".join(lost))
        return [json.loads(r[1]) for r in rows]

    # -- links
    def link(self, run_id: str, kind: str, cache_key: str) -> None:
        """Record that run `run_id` used the stored result `cache_key` (taken from the cache)."""
        if kind not in ITEM_KINDS:
            raise StoreError(f"results store {self.path}: link kind '{kind}' is not one of {', '.join(ITEM_KINDS)}")
        self._open_run(run_id)
        table = "strikes" if kind == "strike" else "sanity"
        if self._get_record(table, cache_key) is None:
            raise StoreError(f"results store {self.path}: run {run_id} links {kind} {cache_key}, which is not stored")
        self._write([("INSERT OR IGNORE INTO run_items (run_id, kind, cache_key) VALUES (?, ?, ?)",
                      (run_id, kind, cache_key))])

    def _run_records(self, run_id: str, kind: str) -> list[tuple[str, dict]]:
        self.run(run_id)
        table = "strikes" if kind == "strike" else "sanity"
        rows = self._exec(
            f"SELECT i.cache_key, t.record FROM run_items i LEFT JOIN {table} t ON t.cache_key = i.cache_key"
            " WHERE i.run_id = ? AND i.kind = ? ORDER BY i.seq", (run_id, kind)).fetchall()
        lost = [r[0] for r in rows if r[1] is None]
        if lost:
            raise StoreError(f"results store {self.path}: run {run_id} links {kind} rows that are gone: "
                             + ", ".join(lost))
        return [(r[0], json.loads(r[1])) for r in rows]

    def run_strikes(self, run_id: str) -> list[StrikeResult]:
        """Every strike the run used (computed or from the cache), in the order it used them."""
        return [strike_from_record(rec) for _, rec in self._run_records(run_id, "strike")]

    def run_sanity(self, run_id: str) -> list[SanityPoint]:
        return [sanity_from_record(rec) for _, rec in self._run_records(run_id, "sanity")]

    # -- baselines
    def save_baseline(self, name: str, run_id: str, replace: bool = False,
                      worst: Optional[list] = None) -> None:
        """Copy the strike and sanity rows of a finished run under `name`.

        worst: the run's worst-node report as the saving code computed it (a list of dicts,
        the "worst" rows of bench specification, section 12a), kept with the baseline as
        given; None keeps none (compare then refuses the baseline)."""
        if not name or not isinstance(name, str):
            raise StoreError(f"results store {self.path}: baseline name must be a non-empty string")
        if worst is not None and not (isinstance(worst, list) and all(isinstance(w, dict) for w in worst)):
            raise StoreError(f"results store {self.path}: baseline '{name}': the worst-node report must be "
                             f"a list of rows (dicts), got {worst!r}")
        run = self.run(run_id)
        if run["finished_utc"] is None:
            raise StoreError(f"results store {self.path}: run {run_id} did not finish; "
                             f"baseline '{name}' is not saved from it")
        old = self._exec("SELECT created_utc, run_id FROM baselines WHERE name = ?", (name,)).fetchone()
        if old is not None and not replace:
            raise StoreError(f"results store {self.path}: baseline '{name}' exists (saved {old[0]} from run "
                             f"{old[1]}); save it with replace=True to overwrite")
        statements = [("DELETE FROM baseline_items WHERE name = ?", (name,)),
                      ("DELETE FROM baseline_worst WHERE name = ?", (name,)),
                      ("DELETE FROM baselines WHERE name = ?", (name,)),
                      ("INSERT INTO baselines (name, created_utc, run_id, run) VALUES (?, ?, ?, ?)",
                       (name, utc_now(), run_id, _dumps(run, f"run {run_id}")))]
        for kind in ITEM_KINDS:
            for seq, (key, rec) in enumerate(self._run_records(run_id, kind)):
                statements.append((
                    "INSERT INTO baseline_items (name, kind, seq, cache_key, record) VALUES (?, ?, ?, ?, ?)",
                    (name, kind, seq, key, json.dumps(rec, allow_nan=False, sort_keys=True))))
        if worst is not None:
            statements.append(("INSERT INTO baseline_worst (name, rows) VALUES (?, ?)",
                               (name, _dumps(worst, f"baseline '{name}' worst-node report"))))
        self._write(statements)

    def baselines(self) -> list[dict]:
        """Every baseline: name, created_utc, run_id, strikes and sanity counts, and whether
        it keeps a worst-node report (worst: True / False)."""
        rows = self._exec(
            "SELECT b.name, b.created_utc, b.run_id,"
            " (SELECT COUNT(*) FROM baseline_items i WHERE i.name = b.name AND i.kind = 'strike'),"
            " (SELECT COUNT(*) FROM baseline_items i WHERE i.name = b.name AND i.kind = 'sanity'),"
            " (SELECT COUNT(*) FROM baseline_worst w WHERE w.name = b.name)"
            " FROM baselines b ORDER BY b.name").fetchall()
        return [{"name": r[0], "created_utc": r[1], "run_id": r[2], "strikes": r[3], "sanity": r[4],
                 "worst": bool(r[5])} for r in rows]

    def baseline(self, name: str) -> tuple[list[StrikeResult], list[SanityPoint], dict]:
        """(strikes, sanity points, meta) of a saved baseline; meta holds name, created_utc,
        run_id and the run row as it stood when saved."""
        meta = self.baseline_meta(name)
        items = self._exec("SELECT kind, record FROM baseline_items WHERE name = ? ORDER BY kind, seq",
                           (name,)).fetchall()
        strikes = [strike_from_record(json.loads(r[1])) for r in items if r[0] == "strike"]
        sanity = [sanity_from_record(json.loads(r[1])) for r in items if r[0] == "sanity"]
        return strikes, sanity, meta

    def baseline_worst(self, name: str) -> Optional[list]:
        """The worst-node report kept with baseline `name`, as the code that saved it computed
        it; None when the baseline keeps none (saved before baselines kept it). The rows are
        returned as stored: compare checks each one."""
        self.baseline_meta(name)
        row = self._exec("SELECT rows FROM baseline_worst WHERE name = ?", (name,)).fetchone()
        if row is None:
            return None
        try:
            rows = json.loads(row[0])
        except (TypeError, ValueError) as exc:
            raise StoreError(f"results store {self.path}: baseline '{name}': its worst-node report cannot "
                             f"be read as JSON: {exc}") from exc
        if not isinstance(rows, list):
            raise StoreError(f"results store {self.path}: baseline '{name}': its worst-node report is "
                             f"{type(rows).__name__}, not a list of rows")
        return rows

    def baseline_meta(self, name: str) -> dict:
        """name, created_utc, run_id and the run row (as it stood when saved) of a baseline."""
        row = self._exec("SELECT name, created_utc, run_id, run FROM baselines WHERE name = ?",
                         (name,)).fetchone()
        if row is None:
            known = [b["name"] for b in self.baselines()]
            raise StoreError(f"results store {self.path}: no baseline '{name}' (known: "
                             f"{', '.join(known) if known else 'none'})")
        return {"name": row[0], "created_utc": row[1], "run_id": row[2], "run": json.loads(row[3])}
