"""The model library the decks read: the kit's section, less its legacy discrete models.

A section of the kit's continuous model library (libs.tech/combined/sky130.lib.spice: tt,
ss, ff ...) sets its parameters, includes the continuous models (continuous/models_*.spice),
then `corners/<section>.spice`. That file includes the special FETs of the cells
(sky130_fd_pr__special_nfet_01v8 and special_pfet_01v8_hvt: the libs.ref *.pm3.spice models
and their mismatch files) and, after them, the legacy discrete models that the kit's own
comment calls "RF, vpp caps, SONOS, and SRAM" (corners/all.spice, <section>/legacy.spice,
nonfet.spice, rf.spice). Parsing those took 8.3 s of each ngspice session that loads a
deck (dfxtp_1, tt, on one idle core, 2026-12-18) and no cell of the bench uses a device from
them: the eight cells of bench specification, section 2 instantiate nfet_01v8,
pfet_01v8_hvt and special_nfet_01v8 only.

deck_library() writes into the workspace a library with one section of the same name whose
lines are the kit section's own, in order, each include made absolute, except that the
include of corners/<section>.spice is replaced by that file's includes of the special FETs.
With it a deck loads in 0.21 s, and the transients of dfxtp_1 (extracted view, tt, four
strikes at 5 and 9 fC) gave the same time points and the same node voltages, bit for bit, as
with the kit's library (2026-12-18). tests/test_models.py runs that comparison.

Every device model that a cell's netlist instantiates must be defined (.subckt or .model)
in a file the written library reads; a netlist that uses another is refused, naming it and
the file, so that no deck runs without a model the kit's section would have given it.
"""
from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from .files import _section_lines, files_read
from ..errors import NetlistError

_INC = re.compile(r"^(\s*\.include\s+)(\S+)(\s*)$", re.IGNORECASE)
_DEF = re.compile(r"^\s*\.(?:subckt|model)\s+(\S+)", re.IGNORECASE)
KEPT_FROM_CORNER = "sky130_fd_pr__special_"     # the includes of corners/<section>.spice kept


def _unquote(s: str) -> str:
    return s[1:-1] if s[:1] in "\"'" and s[-1:] == s[:1] else s


def _corner_file(target: Path, kit_lib: Path, section: str) -> bool:
    return target == (kit_lib.parent / "corners" / f"{section}.spice").resolve()


def library_text(kit_lib: Path, section: str) -> str:
    """The text of the written library for one section of the kit's library (module doc)."""
    kit_lib = Path(kit_lib).resolve()
    base = kit_lib.parent
    out = [f"* omen-strike: section {section} of {kit_lib}, without its legacy discrete models",
           "* (decks/models.py): every line of the kit's section in order, each include made",
           f"* absolute; corners/{section}.spice replaced by its includes of the special FETs.",
           f".lib {section}"]
    replaced = 0
    for line in _section_lines(kit_lib, section):
        m = _INC.match(line)
        if not m:
            out.append(line)
            continue
        target = (base / _unquote(m.group(2))).resolve()
        if not target.is_file():
            raise NetlistError(f"{kit_lib}: section {section} includes {target}, which is missing")
        if _corner_file(target, kit_lib, section):
            replaced += 1
            kept = []
            for sub in target.read_text(errors="replace").splitlines():
                n = _INC.match(sub)
                if n and KEPT_FROM_CORNER in n.group(2):
                    p = (target.parent / _unquote(n.group(2))).resolve()
                    if not p.is_file():
                        raise NetlistError(f"{target} includes {p}, which is missing")
                    kept.append(f'.include "{p}"')
            if not kept:
                raise NetlistError(f"{target}: no include of the special FETs "
                                   f"({KEPT_FROM_CORNER}*) to keep")
            out.append(f"* {target.name}: its includes of the special FETs only")
            out += kept
            continue
        out.append(f'.include "{target}"')
    if replaced != 1:
        raise NetlistError(f"{kit_lib}: section {section} includes corners/{section}.spice "
                           f"{replaced} times, not once; the library is not written")
    out.append(f".endl {section}")
    return "\n".join(out) + "\n"


def deck_library(kit_lib: Path, section: str, workspace: Path) -> Path:
    """Write (once per content) and return the library that the decks of `section` read."""
    text = library_text(kit_lib, section)
    tag = hashlib.sha256(text.encode()).hexdigest()[:12]
    path = Path(workspace).resolve() / "models" / f"{Path(kit_lib).stem}-{section}-{tag}.spice"
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return path


_DEFINED: dict = {}


def defined_models(library: Path, section: str) -> dict[str, Path]:
    """Lower-case model or subckt name -> the file that defines it, over every file that the
    section of `library` reads (kept for the process while the library file is unchanged)."""
    library = Path(library).resolve()
    st = library.stat()
    key = (str(library), section, st.st_mtime_ns, st.st_size)
    if key in _DEFINED:
        return _DEFINED[key]
    out: dict[str, Path] = {}
    for f in files_read(f'.lib "{Path(library).resolve()}" {section}', Path(library).parent):
        for line in f.read_text(errors="replace").splitlines():
            m = _DEF.match(line)
            if m:
                out.setdefault(m.group(1).lower(), f)
    _DEFINED[key] = out
    return out


def relative_library(library: Path, deck_dir: Path) -> Path:
    """The written library's path as the deck in deck_dir names it: relative, so that a deck's
    text, and so its cache key, does not hold the workspace's own path (a store copied into
    another workspace keeps its cache hits; the deck key hashes each file read by name and
    contents)."""
    return Path(os.path.relpath(Path(library).resolve(), Path(deck_dir).resolve()))


def library_for(kit_lib: Path, section: str, workspace: Path, netlist_sub) -> Path:
    """deck_library() of the section, checked against the cell's netlist (check_models)."""
    lib = deck_library(kit_lib, section, workspace)
    check_models(netlist_sub, lib, section)
    return lib


def check_models(netlist_sub, library: Path, section: str) -> None:
    """Every device model of the netlist's subckt is defined by the library's section."""
    have = defined_models(library, section)
    used = sorted({d.model for d in netlist_sub.devices})
    missing = [m for m in used if m.lower() not in have]
    if missing:
        raise NetlistError(f"{netlist_sub.path}: cell {netlist_sub.name} uses "
                           f"{', '.join(missing)}, which the model library {library} (section "
                           f"{section}) does not define")
