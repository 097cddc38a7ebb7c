"""The list of unmet figures (bench specification, section 13).

One list, unmet.toml at the repository root: rows `[[unmet]]` with item, reason and kind
(cell | corner | fault | feature | format | figure). `python -m omen_strike.unmet` prints it
(CI calls it); with --release it exits 1 while the list holds a row, since no release is
cut while it does. A garbled file exits 2.
"""
from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path
from typing import Iterable, Optional

from .errors import ConfigError

UNMET_PATH = Path(__file__).resolve().parent.parent / "unmet.toml"
KINDS = ("cell", "corner", "fault", "feature", "format", "figure")
ROW_KEYS = ("item", "reason", "kind")


def load_unmet(path: Optional[Path | str] = None) -> list[dict]:
    """Rows of the list as dicts {item, reason, kind}, in file order. A missing or garbled
    file, a row without item or reason, an unknown kind or key, or a repeated item raises
    ConfigError naming the file (and the row)."""
    path = Path(path) if path is not None else UNMET_PATH
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except FileNotFoundError as exc:
        raise ConfigError(f"list of unmet figures missing: {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise ConfigError(f"{path}: not readable as TOML: {exc}") from exc
    extra = sorted(set(data) - {"unmet"})
    if extra:
        raise ConfigError(f"{path}: unknown top-level key {', '.join(extra)} (only [[unmet]] rows)")
    rows = data.get("unmet", [])
    if not isinstance(rows, list):
        raise ConfigError(f"{path}: 'unmet' must be an array of tables ([[unmet]] rows)")
    out, seen = [], {}
    for i, row in enumerate(rows, start=1):
        where = f"{path}: [[unmet]] row {i}"
        if not isinstance(row, dict):
            raise ConfigError(f"{where}: not a table")
        for k in ROW_KEYS:
            v = row.get(k)
            if not isinstance(v, str) or not v.strip():
                raise ConfigError(f"{where} ({row.get('item', 'no item')!r}): missing or empty '{k}'")
        unknown = sorted(set(row) - set(ROW_KEYS))
        if unknown:
            raise ConfigError(f"{where} ({row['item']!r}): unknown key {', '.join(unknown)}")
        if row["kind"] not in KINDS:
            raise ConfigError(f"{where} ({row['item']!r}): kind '{row['kind']}' is not one of {', '.join(KINDS)}")
        if row["item"] in seen:
            raise ConfigError(f"{where}: item {row['item']!r} repeats row {seen[row['item']]}")
        seen[row["item"]] = i
        out.append({k: row[k] for k in ROW_KEYS})
    return out


def format_unmet(rows: Iterable[dict]) -> str:
    rows = list(rows)
    if not rows:
        return "The list of unmet figures is empty.\n"
    lines = [f"Unmet figures and rows not built ({len(rows)}):"]
    order = {k: i for i, k in enumerate(KINDS)}
    for r in sorted(rows, key=lambda r: order.get(r.get("kind"), len(KINDS))):
        lines.append(f"  [{r.get('kind', 'no kind')}] {r['item']}: {r['reason']}")
    return "\n".join(lines) + "\n"


def stands_on(rows: Iterable[dict], name: str) -> bool:
    """True when `name` appears as a whole word in the item of some row."""
    pat = re.compile(r"(?<![A-Za-z0-9_])" + re.escape(name) + r"(?![A-Za-z0-9_])")
    return any(pat.search(r["item"]) for r in rows)


def missing_names(rows: Iterable[dict], names: Iterable[str]) -> list[str]:
    """The names that stand on no row of the list."""
    rows = list(rows)
    return [n for n in names if not stands_on(rows, n)]


def main(argv: Optional[list[str]] = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    release = "--release" in argv
    args = [a for a in argv if a != "--release"]
    if len(args) > 1 or any(a.startswith("-") for a in args):
        print("usage: python -m omen_strike.unmet [--release] [path/to/unmet.toml]", file=sys.stderr)
        return 2
    try:
        rows = load_unmet(args[0] if args else None)
    except ConfigError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    sys.stdout.write(format_unmet(rows))
    if release and rows:
        print(f"release refused: {len(rows)} row(s) on the list (bench specification, section 13)",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
