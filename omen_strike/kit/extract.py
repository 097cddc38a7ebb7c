"""Extract a cell's layout with Magic into the bench's workspace (bench
specification, section 8.1: the "extracted" view).

Magic runs at run time, into <workspace>/extract/<cell>/, never into the
repository:

    magic -dnull -noconsole -rcfile <kit magicrc> <script.tcl>

with PDK_ROOT in its environment. The script is extract.tcl, filled in here.
The written netlist holds `.subckt <cell>` with the ports in the order of the
kit's SPICE netlist, the devices as Magic wrote them (with ad/as/pd/ps) and the
capacitors sorted (Magic writes them in a different order on every run), so
that the file and its hash are the same for two runs of Magic.

Magic reads a copy of the layout placed in <workdir>/run/<cell>.mag (so the
cell is named <cell> whatever the source file is called) and writes its .ext
there; the run folder is emptied first, so a stale .ext is never read.

Each device's w and l are compared with the kit netlist's device on the same
terminals (nets renamed by a changed layout are paired by structure). For the
kit's own layout any difference raises; for another layout (a planted fault)
differences are returned in Extracted.size_changes, and only a unit error (a
ratio of UNIT_RATIO or more) or a device with no counterpart raises. A layout
other than the kit's is extracted into <workdir>/from-<first 12 hex digits of
its sha256>/. An extraction is reused when the layout file's hash, the filled
script and Magic's version are those recorded in extract.json beside it and
the netlist file still has its recorded hash.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..errors import KitError, NetlistError
from .netlist import Device, Element, Subckt, read_subckt
from .pdk import Kit

TEMPLATE = Path(__file__).with_name("extract.tcl")
MAGIC_TIMEOUT_S = 300
_TAIL_LINES = 25
# Magic messages that mean the layout was not read or nothing was extracted,
# although Magic still exits with status 0.
_FAIL_MARKS = ("format error", "nothing here to extract", "couldn't read file",
               "error while reading", "Error:")
# A w or l ratio at least this far from 1 (either way) is a unit error, not a
# change of size: units differ by powers of 1000 (m, u, n), sizes by far less.
UNIT_RATIO = 10.0
_REL_EQ = 1e-9


@dataclass(frozen=True)
class Extracted:
    cell: str
    path: Path               # SPICE file with .subckt <cell>, kit port order
    canonical_hash: str      # sha256 of the canonical netlist text
    source: Path             # layout file extracted
    magic_version: str
    reused: bool = False     # True when an earlier extraction was reused
    size_changes: tuple = field(default=())  # devices whose w/l differ from the kit netlist
    renamed_nets: dict = field(default_factory=dict)  # kit net -> extracted net, when renamed

    def subckt(self) -> Subckt:
        return read_subckt(self.path, self.cell)


def _sha256_file(path: Path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as fh:
        for chunk in iter(lambda: fh.read(1 << 16), b""):
            h.update(chunk)
    return h.hexdigest()


def _magic_exe() -> str:
    exe = shutil.which("magic")
    if not exe:
        raise KitError("Magic ('magic') is not on PATH; it is needed for the extracted view")
    return exe


@lru_cache(maxsize=None)
def magic_version(exe: str | None = None) -> str:
    exe = exe or _magic_exe()
    try:
        out = subprocess.run([exe, "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise KitError(f"cannot run '{exe} --version': {exc}") from exc
    text = (out.stdout + out.stderr).strip()
    if out.returncode != 0 or not text:
        raise KitError(f"'{exe} --version' failed (status {out.returncode}): {text[-500:]}")
    return text.splitlines()[-1].strip()


def fill_script(layout: Path, rundir: Path, output: Path) -> str:
    text = TEMPLATE.read_text()
    for key, val in (("@LAYOUT@", layout), ("@RUNDIR@", rundir), ("@OUTPUT@", output)):
        if key not in text:
            raise KitError(f"{TEMPLATE}: field {key} missing from the Magic script template")
        text = text.replace(key, str(val))
    return text


# -- canonical form -------------------------------------------------------------
def canonical_text(sub: Subckt, port_order: list) -> str:
    """Netlist text that does not depend on Magic's capacitor order.

    Devices keep Magic's order and names (the same on every run); each
    capacitor's two nodes are sorted, the lines sorted by (node, node, value),
    then renamed C0, C1, ... in that order. Comments are dropped.
    """
    devices = [it for it in sub.items if isinstance(it, Device)]
    others = [it for it in sub.items if not isinstance(it, Device)]
    caps, rest = [], []
    for it in others:
        if it.kind != "C":
            rest.append(it)
            continue
        a, b = sorted(it.nodes)
        caps.append((a, b, it.value, it.tokens[2:]))
    caps.sort(key=lambda c: (c[0], c[1], c[2]))
    items = list(devices) + rest
    items += [Element(f"C{i}", (a, b), v, (a, b) + tuple(tail)) for i, (a, b, v, tail)
              in enumerate(caps)]
    canon = Subckt(sub.name, list(sub.ports), items)
    return canon.to_spice(port_order=port_order)


def canonical_hash(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


# -- checks against the kit's netlist --------------------------------------------
def match_nets(kit_sub: Subckt, ext_sub: Subckt) -> dict:
    """Map extracted net names to kit net names (extracted -> kit).

    Nets of the same name map to themselves. Magic names an unlabelled net by
    a corner of its geometry, so a changed layout can rename an internal net;
    such nets are paired by structure: a net's signature is the sorted list of
    (model, its role, the other terminals) of the devices on it, with other
    terminals written by their kit name when known. Nets with a unique equal
    signature are paired, repeatedly, until no more pair. Unpaired nets are
    left out of the map.
    """
    kit_nets, ext_nets = set(kit_sub.nets()), set(ext_sub.nets())
    mapping = {n: n for n in kit_nets & ext_nets}
    k_left, e_left = kit_nets - ext_nets, ext_nets - kit_nets

    def signature(sub, net, canon):
        out = []
        for d in sub.devices:
            if net not in d.terminals:
                continue
            c = lambda x: "@" if x == net else canon(x)
            role = "g" if d.gate == net else ("b" if d.bulk == net else "ds")
            out.append((d.model, role, c(d.gate), tuple(sorted((c(d.drain), c(d.source)))),
                        c(d.bulk)))
        return tuple(sorted(out))

    while k_left and e_left:
        known_kit = set(mapping.values())
        kit_canon = lambda x: x if x in known_kit else "?"
        ext_canon = lambda x: mapping.get(x, "?")
        by_sig: dict = {}
        for n in k_left:
            by_sig.setdefault(signature(kit_sub, n, kit_canon), ([], []))[0].append(n)
        for n in e_left:
            by_sig.setdefault(signature(ext_sub, n, ext_canon), ([], []))[1].append(n)
        paired = [(ks[0], es[0]) for ks, es in by_sig.values() if len(ks) == 1 and len(es) == 1]
        if not paired:
            break
        for k, e in paired:
            mapping[e] = k
            k_left.discard(k)
            e_left.discard(e)
    return mapping


def _size_key(d: Device, rename: dict) -> tuple:
    r = lambda x: rename.get(x, x)
    return (d.model, r(d.gate), tuple(sorted((r(d.drain), r(d.source)))), r(d.bulk))


def _num(d: Device, name: str, cell: str, where) -> float:
    v = d.params.get(name)
    if not isinstance(v, float):
        raise NetlistError(f"{where}:{d.line}: cell {cell}, device {d.name} has no numeric "
                           f"{name} (got {v!r})")
    return v


def compare_sizes(cell: str, kit_sub: Subckt, ext_sub: Subckt, rename: dict | None = None) -> list:
    """Devices whose w or l differ between the kit netlist and the extraction.

    Devices are matched by model, gate, bulk and the unordered drain/source
    pair, with extracted net names translated by rename (extracted -> kit);
    devices sharing all four are compared as sorted (w, l) lists.
    Returns one text per difference. Raises NetlistError when a device has no
    counterpart on the same terminals, or when a ratio is a unit error
    (>= UNIT_RATIO either way).
    """
    rename = rename or {}

    def groups(sub, ren):
        out: dict = {}
        for d in sub.devices:
            out.setdefault(_size_key(d, ren), []).append(d)
        return out

    kg, eg = groups(kit_sub, {}), groups(ext_sub, rename)
    unmatched = []
    for key in sorted(set(kg) | set(eg)):
        nk, ne = len(kg.get(key, [])), len(eg.get(key, []))
        if nk != ne:
            names = [d.name for d in kg.get(key, [])] + [d.name for d in eg.get(key, [])]
            unmatched.append(f"{key[0]} gate {key[1]} d/s {key[2][0]},{key[2][1]} bulk {key[3]}: "
                             f"{nk} in kit netlist, {ne} extracted ({', '.join(names)})")
    if unmatched:
        raise NetlistError(f"cell {cell}: extracted devices ({ext_sub.path}) do not match the "
                           f"kit netlist {kit_sub.path} by terminals: " + "; ".join(unmatched))
    changes = []
    for key in sorted(kg):
        ks = sorted(kg[key], key=lambda d: (_num(d, "w", cell, kit_sub.path),
                                             _num(d, "l", cell, kit_sub.path)))
        es = sorted(eg[key], key=lambda d: (_num(d, "w", cell, ext_sub.path),
                                             _num(d, "l", cell, ext_sub.path)))
        for kd, ed in zip(ks, es):
            for p in ("w", "l"):
                kv, ev = kd.params[p], ed.params[p]
                if math.isclose(kv, ev, rel_tol=_REL_EQ):
                    continue
                ratio = ev / kv if kv else math.inf
                text = (f"cell {cell}: device {ed.name} ({ext_sub.path}:{ed.line}) {p}={ev:g} "
                        f"but kit device {kd.name} ({kit_sub.path}:{kd.line}) {p}={kv:g}")
                if not (1 / UNIT_RATIO < ratio < UNIT_RATIO):
                    raise NetlistError(text + f" (ratio {ratio:g}: a unit error)")
                changes.append(text)
    return changes


def check_ports(cell: str, kit_sub: Subckt, ext_sub: Subckt) -> None:
    kp, ep = set(kit_sub.ports), set(ext_sub.ports)
    if kp != ep:
        raise NetlistError(
            f"cell {cell}: extracted ports {ext_sub.ports} ({ext_sub.path}) differ from the "
            f"kit netlist's {kit_sub.ports} ({kit_sub.path}): missing {sorted(kp - ep)}, "
            f"extra {sorted(ep - kp)}")


# -- running Magic ------------------------------------------------------------------
def _tail(text: str) -> str:
    return "\n".join(text.strip().splitlines()[-_TAIL_LINES:])


def _run_magic(kit: Kit, cell: str, layout: Path, rundir: Path, script: str,
               output: Path) -> None:
    exe = _magic_exe()
    script_path = rundir / "extract.tcl"
    script_path.write_text(script)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.root.parent)
    cmd = [exe, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script_path)]
    try:
        proc = subprocess.run(cmd, cwd=rundir, env=env, capture_output=True, text=True,
                              timeout=MAGIC_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        out = (exc.stdout or "") if isinstance(exc.stdout, str) else ""
        raise KitError(f"Magic timed out after {MAGIC_TIMEOUT_S} s extracting {cell} from "
                       f"{layout}:\n{_tail(out)}") from exc
    log = proc.stdout + proc.stderr
    (rundir / "magic.log").write_text(log)
    ext_file = rundir / f"{cell}.ext"
    problems = []
    if proc.returncode != 0:
        problems.append(f"exit status {proc.returncode}")
    problems += [f"Magic said '{m}'" for m in _FAIL_MARKS if m.lower() in log.lower()]
    if not ext_file.is_file():
        problems.append(f"no {ext_file.name} written")
    if not output.is_file():
        problems.append(f"no {output.name} written")
    if problems:
        raise KitError(f"Magic failed extracting cell {cell} from {layout} "
                       f"({'; '.join(problems)}); log {rundir / 'magic.log'}, tail:\n{_tail(log)}")


def _workdir(kit: Kit, cell: str, layout: Path, workspace: Path, layout_hash: str) -> Path:
    base = Path(workspace) / "extract" / cell
    try:
        own = layout.resolve() == kit.mag(cell).resolve()
    except KitError:
        own = False
    return base if own else base / f"from-{layout_hash[:12]}"


def extract_from_file(kit: Kit, cell: str, layout_path, workspace) -> Extracted:
    """Extract cell from a given layout file (the kit's .mag or a changed copy).

    For a layout other than the kit's own, differences of w or l from the kit
    netlist are returned in size_changes (a planted fault makes them); a
    device without a counterpart, a unit error or a port mismatch raises.
    """
    kit.check_cell(cell)
    layout = Path(layout_path).resolve()
    workspace = Path(workspace).resolve()     # Magic runs in the run folder: absolute paths only
    if not layout.is_file():
        raise KitError(f"layout file of cell {cell} not found: {layout}")
    layout_hash = _sha256_file(layout)
    workdir = _workdir(kit, cell, layout, workspace, layout_hash)
    workdir.mkdir(parents=True, exist_ok=True)
    kit_sub = read_subckt(kit.cell_netlist, cell)
    version = magic_version()
    rundir = workdir / "run"
    out_path = workdir / f"{cell}.spice"
    meta_path = workdir / "extract.json"
    magic_out = rundir / f"{cell}.magic.spice"
    local_layout = rundir / f"{cell}.mag"
    script = fill_script(local_layout, rundir, magic_out)
    script_hash = hashlib.sha256(script.encode()).hexdigest()
    want = {"cell": cell, "layout_sha256": layout_hash, "script_sha256": script_hash,
            "magic_version": version}

    with open(workdir / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        meta = _read_meta(meta_path)
        if (meta is not None and all(meta.get(k) == v for k, v in want.items())
                and out_path.is_file()):
            text = out_path.read_text()
            if canonical_hash(text) == meta.get("canonical_hash"):
                ext_sub = read_subckt(out_path, cell)
                changes, renamed = _check(kit, cell, layout, kit_sub, ext_sub)
                return Extracted(cell, out_path, meta["canonical_hash"], layout, version,
                                 True, tuple(changes), renamed)
        if rundir.exists():
            shutil.rmtree(rundir)
        rundir.mkdir(parents=True)
        shutil.copyfile(layout, local_layout)
        _run_magic(kit, cell, layout, rundir, script, magic_out)
        raw = read_subckt(magic_out, cell)
        check_ports(cell, kit_sub, raw)
        changes, renamed = _check(kit, cell, layout, kit_sub, raw)
        text = canonical_text(raw, kit_sub.ports)
        digest = canonical_hash(text)
        tmp = out_path.with_suffix(".spice.tmp")
        tmp.write_text(text)
        os.replace(tmp, out_path)
        meta_path.write_text(json.dumps({**want, "canonical_hash": digest,
                                         "source": str(layout),
                                         "devices": len(raw.devices),
                                         "capacitors": len(raw.capacitors)}, indent=1))
        return Extracted(cell, out_path, digest, layout, version, False, tuple(changes),
                         renamed)


def _check(kit: Kit, cell: str, layout: Path, kit_sub: Subckt, ext_sub: Subckt) -> tuple:
    """(size changes, renamed nets kit -> extracted); strict for the kit's own layout."""
    mapping = match_nets(kit_sub, ext_sub)
    renamed = {k: e for e, k in mapping.items() if e != k}
    changes = compare_sizes(cell, kit_sub, ext_sub, mapping)
    own = layout.resolve() == kit.mag(cell).resolve()
    if own and (changes or renamed):
        raise NetlistError(f"cell {cell}: extraction of the kit's layout {layout} differs from "
                           f"the kit netlist: sizes {changes}, renamed nets {renamed}")
    return changes, renamed


def _read_meta(path: Path):
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError):
        return None


def extract_cell(kit: Kit, cell: str, workspace) -> Extracted:
    """Extract the kit's own layout of cell (libs.ref/<library>/mag/<cell>.mag)."""
    return extract_from_file(kit, cell, kit.mag(cell), workspace)
