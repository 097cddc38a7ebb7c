"""The files a deck reads, found by following .lib and .include lines.

The cache key hashes the contents of every one of them (bench specification,
section 6), so a change to any model or netlist file misses the cache.
"""
from __future__ import annotations

import hashlib
import re
import shlex
from functools import lru_cache
from pathlib import Path

from ..errors import NetlistError

_LIB = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
_INC = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
_LIB_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
_LIB_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)


def _unquote(s: str) -> str:
    return shlex.split(s)[0] if s[:1] in "\"'" else s


def _section_lines(path: Path, section: str) -> list[str]:
    lines = _read_lines(path)
    out, inside = [], False
    for line in lines:
        if not inside:
            m = _LIB_START.match(line)
            if m and m.group(1).lower() == section.lower():
                inside = True
        else:
            if _LIB_END.match(line):
                return out
            out.append(line)
    raise NetlistError(f"{path}: no section '.lib {section}'")


@lru_cache(maxsize=None)
def _read_lines_cached(path: str, mtime: float, size: int) -> tuple:
    with open(path, encoding="utf-8", errors="replace") as fh:
        return tuple(fh.read().splitlines())


def _read_lines(path: Path) -> tuple:
    try:
        st = path.stat()
    except FileNotFoundError as exc:
        raise NetlistError(f"file read by a deck is missing: {path}") from exc
    return _read_lines_cached(str(path), st.st_mtime, st.st_size)


def files_read(deck_text: str, deck_dir: Path) -> list[Path]:
    """Every file the deck reads, in the order first met (no duplicates)."""
    seen: dict[Path, None] = {}

    def walk(lines, base: Path):
        for line in lines:
            m = _LIB.match(line)
            if m:
                p = (base / _unquote(m.group(1))).resolve()
                seen.setdefault(p, None)
                walk(_section_lines(p, m.group(2)), p.parent)
                continue
            m = _INC.match(line)
            if m:
                p = (base / _unquote(m.group(1))).resolve()
                if p in seen:
                    continue
                seen[p] = None
                walk(_read_lines(p), p.parent)

    walk(deck_text.splitlines(), deck_dir)
    return list(seen)


@lru_cache(maxsize=None)
def _file_hash_cached(path: str, mtime: float, size: int) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as fh:
        for chunk in iter(lambda: fh.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def file_hash(path: Path) -> str:
    st = Path(path).stat()
    return _file_hash_cached(str(path), st.st_mtime, st.st_size)


PACKAGE = Path(__file__).resolve().parent.parent


@lru_cache(maxsize=None)
def code_hash(*modules: str) -> str:
    """sha256 over the source of the bench's modules that turn a run into a result (paths
    relative to the package, e.g. "timing.py"): a result measured by other code than the
    running one is not taken from the cache."""
    h = hashlib.sha256()
    for m in modules:
        h.update(f"{m}\0".encode() + (PACKAGE / m).read_bytes())
    return h.hexdigest()

