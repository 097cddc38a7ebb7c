"""The checks' own Magic extraction of the kit's layout of a cell (own script,
tests/cases/independent/extract_cell.tcl, with the parasitics of bench specification, section
8.1), not the product's; reading and wrapping netlists (own extraction and kit netlist)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from conftest import CELL

from .common import (
    CASES, IndependentError, kit_layout, kit_magicrc, KIT_PORTS, MAGIC_TIMEOUT_S, pdk_root,
)


# ---------------------------------------------------------------------------------------
# Netlists: the test's own Magic extraction, the kit's netlist, wrapping

EXTRACT_SCRIPT = CASES / "extract_cell.tcl"


def run_magic_extraction(run_dir: Path, cell: str = CELL) -> Path:
    """Extract the kit's layout of `cell` with tests/cases/independent/extract_cell.tcl in
    run_dir (a copy of the layout is placed there first). Returns the SPICE file."""
    magic = shutil.which("magic")
    if not magic:
        raise IndependentError("Magic ('magic') is not on PATH")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_layout(cell), run_dir / f"{cell}.mag")
    return run_magic_script(run_dir, EXTRACT_SCRIPT, cell)


def run_magic_script(run_dir: Path, script: Path, cell: str = CELL) -> Path:
    magic = shutil.which("magic")
    if not magic:
        raise IndependentError("Magic ('magic') is not on PATH")
    script = Path(script).resolve()
    if not script.is_file():
        raise IndependentError(f"{script}: Magic script missing")
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), OMEN_INDEPENDENT_RUN_DIR=str(run_dir),
               OMEN_INDEPENDENT_CELL=cell)
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(kit_magicrc()), str(script)]
    try:
        p = subprocess.run(cmd, cwd=run_dir, env=env, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise IndependentError(f"Magic did not finish within {MAGIC_TIMEOUT_S} s: {' '.join(cmd)}") from None
    log = p.stdout + "\n--- stderr ---\n" + p.stderr
    (run_dir / "magic.log").write_text(" ".join(cmd) + "\n" + log)
    out = run_dir / f"{cell}.spice"
    problems = []
    if p.returncode != 0:
        problems.append(f"exit status {p.returncode}")
    problems += [l.strip() for l in log.splitlines() if "independent extraction error" in l]
    if "independent extraction done" not in log:
        problems.append("the script did not reach its end")
    for f in (run_dir / f"{cell}.ext", out):
        if not f.is_file():
            problems.append(f"no {f.name} written")
    if problems:
        raise IndependentError(f"Magic extraction in {run_dir} failed: {'; '.join(problems)} "
                               f"(log {run_dir / 'magic.log'})")
    return out


def subckt_of(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    """(ports, element lines) of `.subckt cell`: continuation lines joined, comment lines
    and inline `$` comments dropped."""
    try:
        raw = Path(netlist).read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise IndependentError(f"{netlist}: netlist missing") from None
    lines: list[tuple[int, str]] = []
    for i, line in enumerate(raw, 1):
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((i, line))
    start = next((k for k, (_, l) in enumerate(lines)
                  if l.split()[0].lower() == ".subckt" and len(l.split()) > 1 and l.split()[1] == cell), None)
    if start is None:
        raise IndependentError(f"{netlist}: no .subckt {cell}")
    ports = lines[start][1].split()[2:]
    body = []
    for _, line in lines[start + 1:]:
        head = line.split()[0].lower()
        if head.startswith(".ends"):
            return ports, body
        if head == ".subckt":
            break
        body.append(line)
    raise IndependentError(f"{netlist}:{lines[start][0]}: .subckt {cell} has no .ends")


def element_nets(line: str) -> list[str]:
    tok = line.split()
    kind = tok[0][:1].upper()
    if kind in "XM":
        return tok[1:5]
    if kind in "CRL":
        return tok[1:3]
    return []


def extraction_problems(netlist: Path, cell: str, kit: Path) -> list[str]:
    """The extraction carries what bench specification, section 8.1 asks: the kit's
    ports, the kit netlist's number of devices, each with w, l, ad, as, pd, ps; wiring
    capacitors; no resistors."""
    ports, body = subckt_of(netlist, cell)
    kports, kbody = subckt_of(kit, cell)
    out = []
    if sorted(ports) != sorted(kports):
        out.append(f"{netlist}: ports {ports}, the kit netlist's {kports}")
    dev = [l for l in body if l.split()[0][:1].upper() in "XM"]
    kdev = [l for l in kbody if l.split()[0][:1].upper() in "XM"]
    if len(dev) != len(kdev):
        out.append(f"{netlist}: {len(dev)} devices, the kit netlist has {len(kdev)}")
    for l in dev:
        keys = {t.split("=")[0].lower() for t in l.split() if "=" in t}
        miss = {"w", "l", "ad", "as", "pd", "ps"} - keys
        if miss:
            out.append(f"{netlist}: device {l.split()[0]} lacks {', '.join(sorted(miss))}")
    caps = [l for l in body if l.split()[0][:1].upper() == "C"]
    if not caps:
        out.append(f"{netlist}: no wiring capacitor")
    res = [l for l in body if l.split()[0][:1].upper() == "R"]
    if res:
        out.append(f"{netlist}: {len(res)} resistors (none wanted)")
    return out


def wrap_cell(netlist: Path, cell: str, name: str, nodes: list[str],
              kit_ports: list[str] = KIT_PORTS) -> tuple[str, dict]:
    """Text of the cell as subckt `name` (ports in the kit's order, by name) and, per node,
    `name`_probe<i> with that node as an extra port. Returns (text, {node: probe name})."""
    ports, body = subckt_of(netlist, cell)
    if sorted(ports) != sorted(kit_ports) or len(ports) != len(kit_ports):
        raise IndependentError(f"{netlist}: .subckt {cell} has ports {' '.join(ports)}, "
                               f"not the kit's {' '.join(kit_ports)}")
    nets = {n for line in body for n in element_nets(line)}
    missing = [n for n in nodes if n not in nets]
    if missing:
        raise IndependentError(f"{netlist}: cell {cell} has no node {', '.join(missing)}")
    block = "\n".join(body)
    text = [f"* {cell} from {netlist}, copied by tests/independent/",
            f".subckt {name} {' '.join(kit_ports)}", block, f".ends {name}"]
    probes = {}
    for i, n in enumerate(nodes):
        probes[n] = f"{name}_probe{i}"
        text += [f"* node {n} as an extra port", f".subckt {probes[n]} {' '.join(kit_ports)} {n}",
                 block, f".ends {probes[n]}"]
    return "\n".join(text) + "\n", probes


def wrap_cell_probed(netlist: Path, cell: str, name: str, nodes: list[str],
                     kit_ports: list[str]) -> str:
    """The cell as subckt `name` with its kit ports (by name) and then every node of
    `nodes` as an extra port (the strike deck's one copy)."""
    wrap_cell(netlist, cell, name, nodes, kit_ports)       # the ports and the nodes exist
    _, body = subckt_of(netlist, cell)
    return "\n".join([f"* {cell} from {netlist}, copied by tests/independent/, with "
                      f"{', '.join(nodes)} as extra ports",
                      f".subckt {name}_probed {' '.join(kit_ports)} {' '.join(nodes)}", *body,
                      f".ends {name}_probed"]) + "\n"
