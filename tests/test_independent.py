"""Independent cross-checks of the reported figures and the written Liberty.

"Independent": nothing here goes through the product's code path. This module imports
nothing from omen_strike. It makes its own inputs and runs its own tools:

- its own Magic extraction of the kit's layout of each checked cell, with its own Magic
  script (tests/cases/independent/extract_cell.tcl), the parasitics of bench
  specification, section 8.1 (ad/as/pd/ps, every wiring capacitance, no resistors);
- its own storage-node lists (tests/cases/independent/<cell>_storage_nodes.toml),
  labelled by reading the kit netlist;
- its own Liberty reading, through the PyPI package liberty-parser, for the kit's tt
  Liberty and for the written one;
- the ngspice executable in batch mode (`ngspice -b deck.sp`, not the libngspice the
  product drives), one run folder and one thread (`.spiceinit`: set num_threads=1) per
  ngspice process, at most 4 processes at a time; decks written for these tests
  (tests/cases/independent/*.sp), every quantity taken with `.meas` or `meas`.

What is compared: for sky130_fd_sc_hd__dfxtp_1, `report --format json` and `report
--format lib` of the `measured` workspace (tests/conftest.py); for dfrtp_4, dfbbn_1,
sdfxtp_1 and edfxtp_1 (the tests named test_more_*), `report --format json` of the
five-cell workspace: per cell and stored state the least Qcrit, and every extracted-view
deck-sanity row and summary row of each arc. docs/independent-checks.md lists each check,
its tolerance and what one run gave.

Each comparison is a function that returns a list of problems (empty = agrees), at most
one per compared item. Each is shown to reject planted figures (the figure times 2, rise
and fall or the two stored states swapped, the least taken for the greatest or the
greatest for the least), and to report exactly one problem when one item of several is
wrong.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import statistics
import subprocess
import threading
import time
import tomllib
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import liberty.parser
import pytest

from conftest import CELL, run_cli

CASES = Path(__file__).with_name("cases") / "independent"


class IndependentError(Exception):
    """A check of this module could not be made: an input missing or garbled, a tool
    missing, a run that failed. Never a pass."""


# ---------------------------------------------------------------------------------------
# Conditions and tolerances

CORNER = "nominal"          # bench specification, section 3.1: tt, 1.80 V, 25 C
SECTION = "tt"
VDD = 1.8
TEMP_C = 25
KIT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
# bench specification, section 3.1a: the model library of each model set, under libs.tech
MODEL_FILES = {"continuous": ("combined", "sky130.lib.spice"),
               "discrete": ("ngspice", "sky130.lib.spice")}
STRIKE_MODEL_SET = "continuous"     # section 3.1a: the default of every measurement
WRITTEN_MODEL_SET = "continuous"    # the written tables: measured like the strikes
KIT_PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
VIEWS = ("extracted", "plain")
ARC = "CLK->Q"
NAMES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
         ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}
TABLES = tuple(NAMES.values())
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
# bench specification, section 9: deck sanity median delay error limits per view
SANITY_LIMITS = {"extracted": 0.10, "plain": 0.25}

# Tolerances. Qcrit: own strikes at 0.97 x and 1.03 x the reported figure. Timing (delay
# and transition, deck sanity and written tables): 1 %; the own figures move by less
# than 0.07 % between largest steps of 0.5 and 0.25 ps (runs of 2026-12-17), and rise
# and fall differ by more than 1 % at every deck-sanity point of the kit's table. Pin
# capacitance: 2 % (CLK and D differ by about 12 %: a swap is caught). Values read from
# the same Liberty file: 1e-9 relative. The injected charge: the charge integral limit
# of bench specification, section 9 (0.005).
QCRIT_MARGIN = 0.03
TIMING_REL = 0.01
PIN_CAP_REL = 0.02
SAME_REL = 1e-9
CHARGE_REL = 0.005
SEARCH_LIMIT_FC = 200.0             # bench specification, section 5.5
TAU_R, TAU_F = 5e-12, 50e-12        # bench specification, section 5.1
D_RAMP_S = 50e-12                   # bench specification, section 5.2

MAX_NGSPICE = 4                     # ngspice processes at a time, at most
NGSPICE_TIMEOUT_S = 1800            # hang guard of one ngspice process
MAGIC_TIMEOUT_S = 300               # hang guard of the Magic run
STRIKES_PER_DECK = 9                # copies of the cell in one strike deck
TIMING_PER_DECK = 4                 # copies of the cell in one timing deck

# Strike instants and sampling (strike_head.sp): the clock rises at 2, 6, 10 ns and falls
# at 4, 8 ns; CLK is high 6..8 ns and low 8..10 ns.
T0_CLK = {1: 7e-9, 0: 9e-9}
STRIKE_STOP_S, STRIKE_TMAX_S = 10.2e-9, 1e-12      # its transient

# Timing deck (timing.sp): half period H = 3 ns + the clock ramp + 20 ns per pF of load.
H_BASE_S = 3e-9
H_S_PER_PF = 20e-9


# ---------------------------------------------------------------------------------------
# Kit files (all through $PDK_ROOT)

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IndependentError("PDK_ROOT is not set: the kit cannot be found")
    p = Path(root).resolve() / "sky130A"
    if not p.is_dir():
        raise IndependentError(f"{p}: no sky130A kit under PDK_ROOT")
    return p


def kit_file(what: str, *parts: str) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.is_file():
        raise IndependentError(f"{p}: the kit's {what} is missing")
    return p


def model_lib(model_set: str) -> Path:
    if model_set not in MODEL_FILES:
        raise IndependentError(f"model set {model_set!r} is not one of bench specification, "
                               f"section 3.1a ({', '.join(MODEL_FILES)})")
    return kit_file(f"model library of the {model_set} set", "libs.tech", *MODEL_FILES[model_set])


def kit_liberty() -> Path:
    return kit_file("tt Liberty", "libs.ref", "sky130_fd_sc_hd", "lib", KIT_LIBERTY)


def kit_netlist() -> Path:
    return kit_file("cell netlist", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def kit_layout(cell: str = CELL) -> Path:
    return kit_file("layout of the cell", "libs.ref", "sky130_fd_sc_hd", "mag", f"{cell}.mag")


def kit_magicrc() -> Path:
    return kit_file("Magic set-up", "libs.tech", "magic", "sky130A.magicrc")


# ---------------------------------------------------------------------------------------
# Liberty, read with liberty-parser

def parse_liberty_text(text: str, where: str, cell=None):
    """The library group of a Liberty text; with `cell` (a name or a set of names), the
    other cells are skipped."""
    parser = liberty.parser.LibertyParser()
    if cell is not None:
        wanted = {cell} if isinstance(cell, str) else set(cell)
        parser.set_cell_name_filter(lambda name: name in wanted)
    try:
        lib = parser.parse_liberty(text)
    except Exception as exc:        # liberty-parser raises several types; name the file
        raise IndependentError(f"{where}: liberty-parser could not read it: {exc}") from exc
    if lib.group_name != "library":
        raise IndependentError(f"{where}: the top group is {lib.group_name!r}, not library")
    return lib


def read_liberty(path: Path, cell: str | None = None):
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise IndependentError(f"{path}: Liberty file missing") from None
    return parse_liberty_text(text, str(path), cell)


_KIT_LOCK = threading.Lock()
_KIT_LIB: dict = {}


def kit_cells_lib():
    """The kit's tt Liberty, read once per session for the checked cells (CELL, those of
    MORE and OTHER_KIT_CELLS); a reading that fails raises on every call."""
    with _KIT_LOCK:
        if "lib" not in _KIT_LIB:
            path = kit_liberty()
            _KIT_LIB["lib"] = parse_liberty_text(path.read_text(errors="replace"), str(path),
                                                 {CELL, *(c.cell for c in MORE), *OTHER_KIT_CELLS})
        return _KIT_LIB["lib"]


def kit_cells_background() -> threading.Thread:
    """kit_cells_lib() started in a background thread (about 15 s); join the thread, then
    call kit_cells_lib() for the result or the error."""
    def work():
        try:
            kit_cells_lib()
        except IndependentError:
            pass                    # raised again by the caller's own kit_cells_lib()
    th = threading.Thread(target=work, daemon=True)
    th.start()
    return th


def liberty_header_text(text: str, where: str) -> str:
    """The library header (text before the first cell group) closed as a library: the
    kit's header is read from it while the whole file is parsed in the background."""
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise IndependentError(f"{where}: no cell group")
    return text[:m.start()] + "\n}\n"


def plain(v):
    """A liberty-parser value as a plain str/float (quoted strings come as EscapedString)."""
    return v.value if hasattr(v, "value") else v


def one(group, name: str, where: str):
    vals = group.get_attributes(name)
    if len(vals) != 1:
        raise IndependentError(f"{where}: {len(vals)} '{name}' attributes, expected 1")
    return plain(vals[0])


def number(group, name: str, where: str) -> float:
    v = one(group, name, where)
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise IndependentError(f"{where}: {name} is not a number: {v!r}") from None
    if not math.isfinite(x):
        raise IndependentError(f"{where}: {name} is not finite: {v!r}")
    return x


def group_one(parent, kind: str, name: str | None, where: str):
    gs = parent.get_groups(kind, name)
    if len(gs) != 1:
        raise IndependentError(f"{where}: {len(gs)} {kind} groups"
                               f"{'' if name is None else ' named ' + name}, expected 1")
    return gs[0]


_TIME_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
_CAP_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}


def time_unit_ns(lib, where: str) -> float:
    s = str(one(lib, "time_unit", where)).strip().lower()
    m = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(ps|ns|us)", s)
    if not m:
        raise IndependentError(f"{where}: time_unit {s!r} is not a number and ps/ns/us")
    return float(m.group(1)) * _TIME_NS[m.group(2)]


def cap_unit_pf(lib, where: str) -> float:
    v = one(lib, "capacitive_load_unit", where)
    if not (isinstance(v, list) and len(v) == 2):
        raise IndependentError(f"{where}: capacitive_load_unit {v!r} is not (number, unit)")
    unit = str(plain(v[1])).strip().lower()
    try:
        scale = float(plain(v[0]))
    except (TypeError, ValueError):
        raise IndependentError(f"{where}: capacitive_load_unit {v!r}: no number") from None
    if unit not in _CAP_PF or not scale > 0:
        raise IndependentError(f"{where}: capacitive_load_unit {v!r}: unit not ff/pf/nf")
    return scale * _CAP_PF[unit]


def header_thresholds(lib, where: str) -> dict:
    return {name: number(lib, name, where) for name in THRESHOLDS}


def full_ramp_s(tr_ns: float, th: dict, edge: str = "rise") -> float:
    """The full 0-100 % length of a linear ramp for a table input transition: the table
    value times the derating lies between the slew thresholds."""
    span = (th[f"slew_upper_threshold_pct_{edge}"] - th[f"slew_lower_threshold_pct_{edge}"]) / 100
    if not span > 0:
        raise IndependentError(f"slew thresholds of {edge} give no span ({span})")
    return tr_ns * 1e-9 * th["slew_derate_from_library"] / span


@dataclass
class Table:
    """One CLK->Q table in ns and pF: values[i][j] at tr_ns[i], ld_pf[j]."""
    name: str
    tr_ns: list
    ld_pf: list
    values: list

    def at(self, tr_ns: float, ld_pf: float):
        """The table's own value at a grid point (no interpolation); None off the grid."""
        i = [k for k, v in enumerate(self.tr_ns) if math.isclose(v, tr_ns, rel_tol=SAME_REL)]
        j = [k for k, v in enumerate(self.ld_pf) if math.isclose(v, ld_pf, rel_tol=SAME_REL)]
        if len(i) != 1 or len(j) != 1:
            return None
        return self.values[i[0]][j[0]]


def _flat(arr) -> list:
    return [float(x) for x in arr.flatten()]


def q_timings(lib, cell: str, where: str, related: str = "CLK", pin: str = "Q") -> list:
    c = group_one(lib, "cell", cell, where)
    q = group_one(c, "pin", pin, f"{where} cell {cell}")
    return [t for t in q.get_groups("timing")
            if plain(t.get_attributes("related_pin")[0] if t.get_attributes("related_pin") else None) == related]


def q_arc(lib, cell: str, where: str, related: str, timing_type: str | None = None, pin: str = "Q"):
    """The timing group of output `pin` (Q unless given) related to `related` (of the given
    timing_type, if given)."""
    arcs = q_timings(lib, cell, where, related, pin)
    if timing_type is not None:
        arcs = [t for t in arcs if t.get_attributes("timing_type")
                and plain(t.get_attributes("timing_type")[0]) == timing_type]
    if len(arcs) != 1:
        raise IndependentError(f"{where}: cell {cell} pin {pin} has {len(arcs)} timing groups "
                               f"related to {related}{'' if timing_type is None else ' of ' + timing_type}, "
                               "expected 1")
    return arcs[0]


def clk_q_arc(lib, cell: str, where: str, timing_type: str | None = None):
    """The timing group of pin Q related to CLK (of the given timing_type, if given)."""
    return q_arc(lib, cell, where, "CLK", timing_type)


def read_table(lib, arc, name: str, where: str) -> Table:
    g = group_one(arc, name, None, where)
    if not g.args:
        raise IndependentError(f"{where}: {name} names no template")
    tname = plain(g.args[0])
    tpl = group_one(lib, "lu_table_template", tname, where)
    v1 = one(tpl, "variable_1", f"{where} template {tname}")
    v2 = one(tpl, "variable_2", f"{where} template {tname}")
    idx = []
    for k in ("index_1", "index_2"):
        src = g if g.get_attributes(k) else tpl
        if not src.get_attributes(k):
            raise IndependentError(f"{where}: {name} has no {k}")
        idx.append(_flat(src.get_array(k)))
    if not g.get_attributes("values"):
        raise IndependentError(f"{where}: {name} has no values")
    vals = [[float(x) for x in row] for row in g.get_array("values")]
    if len(vals) != len(idx[0]) or any(len(r) != len(idx[1]) for r in vals):
        raise IndependentError(f"{where}: {name} values are not {len(idx[0])} x {len(idx[1])}")
    if (v1, v2) == ("input_net_transition", "total_output_net_capacitance"):
        tr, ld = idx
    elif (v2, v1) == ("input_net_transition", "total_output_net_capacitance"):
        ld, tr = idx
        vals = [list(col) for col in zip(*vals)]
    else:
        raise IndependentError(f"{where}: template {tname} variables {v1!r}, {v2!r}")
    tu, cu = time_unit_ns(lib, where), cap_unit_pf(lib, where)
    return Table(name, [x * tu for x in tr], [x * cu for x in ld],
                 [[x * tu for x in row] for row in vals])


def arc_tables(lib, cell: str, where: str, timing_type: str | None = None) -> dict:
    arc = clk_q_arc(lib, cell, where, timing_type)
    return {name: read_table(lib, arc, name, f"{where} cell {cell} {name}") for name in TABLES}


def pin_capacitance_pf(lib, cell: str, pin: str, where: str) -> float:
    c = group_one(lib, "cell", cell, where)
    p = group_one(c, "pin", pin, f"{where} cell {cell}")
    return number(p, "capacitance", f"{where} cell {cell} pin {pin}") * cap_unit_pf(lib, where)


# ---------------------------------------------------------------------------------------
# Storage nodes: the test's own list

@dataclass(frozen=True)
class Node:
    name: str
    latch: str
    opaque_while_clk: int
    partner: str
    level: str          # "Q" or "not Q"

    def holds(self, state: int) -> int:
        return state if self.level == "Q" else 1 - state


def read_nodes(path: Path, header_ok, header_what: str, entry_problem, count: int,
               count_what: str, pair_what: str) -> dict:
    """{name: Node} from the node list at `path` (TOML): `header_ok(data)` or it is not the
    node list of `header_what`; every [[node]] with all its keys and `entry_problem(i,
    node, nodes so far)` None (else that message); `count` nodes (`count_what` has that
    many); each node's partner the node of the same latch and clock level at the other
    level (else not the two opposite nodes of `pair_what`). Anything else raises
    IndependentError naming the file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise IndependentError(f"{path}: node list missing") from None
    except tomllib.TOMLDecodeError as exc:
        raise IndependentError(f"{path}: not TOML: {exc}") from None
    if not header_ok(data):
        raise IndependentError(f"{path}: not the node list of {header_what}")
    nodes = {}
    for i, n in enumerate(data.get("node", [])):
        try:
            node = Node(n["name"], n["latch"], n["opaque_while_clk"], n["partner"], n["level"])
        except KeyError as exc:
            raise IndependentError(f"{path}: node {i} lacks {exc.args[0]}") from None
        problem = entry_problem(i, node, nodes)
        if problem:
            raise IndependentError(f"{path}: {problem}")
        nodes[node.name] = node
    if len(nodes) != count:
        raise IndependentError(f"{path}: {len(nodes)} nodes, {count_what} has {count}")
    for n in nodes.values():
        p = nodes.get(n.partner)
        if p is None or p.partner != n.name or p.latch != n.latch \
                or p.opaque_while_clk != n.opaque_while_clk or p.level == n.level:
            raise IndependentError(f"{path}: node {n.name} and its partner {n.partner} are not "
                                   f"the two opposite nodes of {pair_what}")
    return nodes


def load_nodes(path: Path = CASES / "dfxtp_1_storage_nodes.toml", cell: str = CELL,
               clock_pin: str = "CLK", active: str = "rising") -> dict:
    """{name: Node} from the node list of `cell` (clocked by `clock_pin` on its `active`
    edge); a missing or inconsistent entry raises. opaque_while_clk is the level of the
    clock pin at which the node's latch holds."""
    def entry_problem(i, node, nodes):
        if node.latch not in ("master", "slave") or node.opaque_while_clk not in (0, 1) \
                or node.level not in ("Q", "not Q") or node.name in nodes:
            return (f"node {i} ({node}) is not a master/slave node with a clock level, a level "
                    "and a new name")
        return None
    nodes = read_nodes(path, lambda d: d.get("cell") == cell and d.get("clock_pin") == clock_pin
                       and d.get("active_edge") == active, f"{cell} clocked by a {active} {clock_pin}",
                       entry_problem, 4, "a flip-flop", "one latch")
    m = 1 if active == "rising" else 0      # the master holds while the clock is active
    if {(n.latch, n.opaque_while_clk) for n in nodes.values()} != {("master", m), ("slave", 1 - m)}:
        raise IndependentError(f"{path}: a {active}-edge flip-flop's master is opaque while "
                               f"{clock_pin} is {m} and its slave while {clock_pin} is {1 - m}")
    return nodes


def strike_t0(node: Node, phase: str) -> float:
    """Mid-phase strike instant: the node's latch is opaque while CLK is at its level."""
    if phase == "opaque":
        return T0_CLK[node.opaque_while_clk]
    if phase == "transparent":
        return T0_CLK[1 - node.opaque_while_clk]
    raise IndependentError(f"strike phase {phase!r} is not opaque or transparent")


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
    text = [f"* {cell} from {netlist}, copied by tests/test_independent.py",
            f".subckt {name} {' '.join(kit_ports)}", block, f".ends {name}"]
    probes = {}
    for i, n in enumerate(nodes):
        probes[n] = f"{name}_probe{i}"
        text += [f"* node {n} as an extra port", f".subckt {probes[n]} {' '.join(kit_ports)} {n}",
                 block, f".ends {probes[n]}"]
    return "\n".join(text) + "\n", probes


# ---------------------------------------------------------------------------------------
# ngspice in batch mode: one run folder and one thread per process

SPICEINIT_MARK = "omen-independent spiceinit: num_threads="
SPICEINIT = ("* written by tests/test_independent.py: one thread for this ngspice process\n"
             "set num_threads=1\n"
             f"echo {SPICEINIT_MARK}$num_threads\n")


def ngspice_procs() -> int:
    """ngspice processes at a time: OMEN_STRIKE_TEST_JOBS, else the core count; at most 4."""
    raw = os.environ.get("OMEN_STRIKE_TEST_JOBS")
    if raw is None:
        try:
            n = len(os.sched_getaffinity(0))
        except (AttributeError, OSError):
            n = os.cpu_count() or 1
    else:
        try:
            n = int(raw)
        except ValueError:
            raise IndependentError(f"OMEN_STRIKE_TEST_JOBS={raw!r} is not a whole number") from None
        if n < 1:
            raise IndependentError(f"OMEN_STRIKE_TEST_JOBS={raw!r}: at least 1 needed")
    return max(1, min(n, MAX_NGSPICE))


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)


def parse_meas(output: str, names: list[str], where: str) -> dict:
    """The .meas results named in `names` from ngspice's batch output; a failed or missing
    measurement, or an error line, raises IndependentError naming the deck."""
    bad = [l.strip() for l in output.splitlines()
           if re.search(r"\berror\b", l, re.I) or re.search(r"\bfailed\b", l, re.I)]
    if bad:
        raise IndependentError(f"{where}: ngspice reported: " + " | ".join(bad[:5]))
    marker = output.find("Measurements for Transient Analysis")
    if marker < 0:
        raise IndependentError(f"{where}: ngspice printed no transient measurements")
    found = {m.group(1): float(m.group(2)) for m in _MEAS.finditer(output[marker:])}
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise IndependentError(f"{where}: measurement(s) missing: {', '.join(missing)}")
    out = {n: found[n.lower()] for n in names}
    nonfinite = [n for n, v in out.items() if not math.isfinite(v)]
    if nonfinite:
        raise IndependentError(f"{where}: measurement(s) not finite: {', '.join(nonfinite)}")
    return out


RUN_LOG: list = []          # (deck, seconds) of every ngspice run of this session
_RUN_LOG_LOCK = threading.Lock()


def parse_control_meas(output: str, names: list[str], where: str, end_mark: str) -> dict:
    """The results of `meas` commands of a .control block (each prints `name = value`),
    named in `names`; an error or failed line, a missing end mark (the block did not run
    to its end), a missing, repeated or not finite measurement raises IndependentError."""
    bad = [l.strip() for l in output.splitlines()
           if re.search(r"\berror\b", l, re.I) or re.search(r"\bfailed\b", l, re.I)]
    if bad:
        raise IndependentError(f"{where}: ngspice reported: " + " | ".join(bad[:5]))
    if not re.search(r"^\s*" + re.escape(end_mark) + r"\s*$", output, re.M):
        raise IndependentError(f"{where}: the .control block did not reach its end "
                               f"(no line {end_mark!r})")
    found: dict = {}
    for m in _MEAS.finditer(output):
        found.setdefault(m.group(1), []).append(float(m.group(2)))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise IndependentError(f"{where}: measurement(s) missing: {', '.join(missing[:8])}")
    twice = [n for n in names if len(found[n.lower()]) != 1]
    if twice:
        raise IndependentError(f"{where}: measurement(s) printed more than once: {', '.join(twice[:8])}")
    out = {n: found[n.lower()][0] for n in names}
    nonfinite = [n for n, v in out.items() if not math.isfinite(v)]
    if nonfinite:
        raise IndependentError(f"{where}: measurement(s) not finite: {', '.join(nonfinite)}")
    return out


def run_ngspice(deck_text: str, run_dir: Path, names: list[str],
                timeout: float = NGSPICE_TIMEOUT_S, end_mark: str | None = None) -> dict:
    """`ngspice -b deck.sp` in its own new run folder (with a .spiceinit for one thread),
    that folder as the working folder; returns the named .meas results (with `end_mark`:
    the `meas` results of the deck's .control block, which echoes end_mark last)."""
    exe = shutil.which("ngspice")
    if not exe:
        raise IndependentError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=False)     # one folder per ngspice process
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / "deck.sp"
    deck.write_text(deck_text)
    t0 = time.monotonic()
    try:
        p = subprocess.run([exe, "-b", deck.name], cwd=run_dir, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise IndependentError(f"{deck}: ngspice did not finish within {timeout} s") from None
    with _RUN_LOG_LOCK:
        RUN_LOG.append((str(deck), time.monotonic() - t0))
    out = p.stdout + "\n--- stderr ---\n" + p.stderr
    (run_dir / "ngspice.log").write_text(out)
    if p.returncode != 0:
        tail = " | ".join(out.strip().splitlines()[-6:])
        raise IndependentError(f"{deck}: ngspice exited {p.returncode}: {tail}")
    if SPICEINIT_MARK + "1" not in out:
        raise IndependentError(f"{deck}: ngspice did not read the .spiceinit of its run folder "
                               "(no num_threads=1 line)")
    if end_mark is not None:
        return parse_control_meas(out, names, str(deck), end_mark)
    return parse_meas(out, names, str(deck))


# ---------------------------------------------------------------------------------------
# Deck builders

def fill(template: str, values: dict, where: str) -> str:
    """Replace {{KEY}} placeholders; a placeholder left without a value is an error."""
    text = template
    for k, v in values.items():
        text = text.replace("{{" + k + "}}", str(v))
    left = sorted(set(re.findall(r"\{\{(\w+)\}\}", text)))
    if left:
        raise IndependentError(f"{where}: no value for {', '.join(left)}")
    return text


def case(name: str) -> str:
    p = CASES / name
    if not p.is_file():
        raise IndependentError(f"{p}: deck template missing")
    return p.read_text()


def _g(x: float) -> str:
    return f"{x:.9g}"


def common_values(model_set: str, wrapped: Path) -> dict:
    return {"MODEL_LIB": model_lib(model_set), "MODEL_SET": model_set, "SECTION": SECTION,
            "TEMP": TEMP_C, "VDD": _g(VDD), "WRAPPED": Path(wrapped).resolve()}


Q_READS = {"qa": 1.9, "qb": 2.9, "qc": 3.9, "qd": 4.9, "qe": 5.9}
TIMING_MEAS = ["drise", "dfall", "trise", "tfall", *Q_READS]
PINCAP_MEAS = ["qclk", "qdrise", "qdfall", "qlo", "qhi"]
PINCAP_STOP_S = 9e-9
# Largest time step of the timing copies: Q's 20-80 % edges take 11 to 25 ps at the least
# loads, 45 ps and more from 0.008 pF up. Runs of 2026-12-17 (own decks, extracted and
# plain view): at 0.0005 pF a 2 ps step put the transitions up to 1.1 % above those of a
# 0.5 ps step; at 0.009 pF 2 ps and 0.5 ps agree within 0.03 %. So 0.5 ps below 5 fF of
# load, 2 ps above; 1 ps for the pin capacitance copy.
TMAX_FAST, FAST_LOAD_PF = 0.5e-12, 0.005
TMAX_TIMING, TMAX_PINCAP = 2e-12, 1e-12


@dataclass
class TimingCopy:
    """One copy of the cell in a timing deck: a table point (kind "timing") or the pin
    capacitance copy (kind "pincap")."""
    kind: str
    key: tuple              # what the result is filed under
    model_set: str
    view: str
    label: str
    block: str              # its lines of the deck
    names: list             # its .meas names
    tstop: float
    tmax: float
    th: dict
    h: float = 0.0


def timing_copy(kind: str, key: tuple, label: str, tr_ns: float, ld_pf: float, th: dict,
                model_set: str, view: str, cell_name: str) -> TimingCopy:
    """timing_copy.sp for one (input transition, load) point: half period H = 3 ns +
    the clock ramp + 20 ns per pF of load."""
    r = full_ramp_s(tr_ns, th, "rise")
    h = H_BASE_S + r + H_S_PER_PF * ld_pf
    v = {"K": label, "VDD": _g(VDD), "CELL": cell_name, "TR_NS": _g(tr_ns), "RAMP": _g(r),
         "H": _g(h), "CLK_TD": _g(h - r / 2), "CLK_PW": _g(h - r), "PERIOD": _g(2 * h),
         "D_UP0": _g(1.5 * h), "D_UP1": _g(1.5 * h + D_RAMP_S),
         "D_DN0": _g(3.5 * h), "D_DN1": _g(3.5 * h + D_RAMP_S),
         "LOAD_F": _g(ld_pf * 1e-12),
         "V_IN_RISE": _g(th["input_threshold_pct_rise"] / 100 * VDD),
         "V_OUT_RISE": _g(th["output_threshold_pct_rise"] / 100 * VDD),
         "V_OUT_FALL": _g(th["output_threshold_pct_fall"] / 100 * VDD),
         "V_LO_RISE": _g(th["slew_lower_threshold_pct_rise"] / 100 * VDD),
         "V_HI_RISE": _g(th["slew_upper_threshold_pct_rise"] / 100 * VDD),
         "V_LO_FALL": _g(th["slew_lower_threshold_pct_fall"] / 100 * VDD),
         "V_HI_FALL": _g(th["slew_upper_threshold_pct_fall"] / 100 * VDD),
         "T_Q_RISE_AFTER": _g(2.5 * h), "T_Q_FALL_AFTER": _g(4.5 * h)}
    for name, k in Q_READS.items():
        v[f"T_{name[1].upper()}"] = _g(k * h)
    block = fill(case("timing_copy.sp"), v, f"timing_copy.sp ({label}: {tr_ns} ns, {ld_pf} pF)")
    tmax = TMAX_FAST if ld_pf < FAST_LOAD_PF else TMAX_TIMING
    return TimingCopy(kind, key, model_set, view, label, block,
                      [f"{n}_{label}" for n in TIMING_MEAS], 6 * h, tmax, th, h)


def pincap_copy(label: str, tr_ns: float, ld_pf: float, th: dict, model_set: str,
                view: str, cell_name: str) -> TimingCopy:
    r = full_ramp_s(tr_ns, th, "rise")
    v = {"K": label, "VDD": _g(VDD), "CELL": cell_name, "TR_NS": _g(tr_ns), "RAMP": _g(r),
         "CLK_TD": _g(2e-9 - r / 2), "CLK_PW": _g(2e-9 - r), "LOAD_F": _g(ld_pf * 1e-12),
         "CLK_FROM": _g(6e-9 - r / 2), "CLK_TO": _g(6e-9 + r / 2 + 0.1e-9)}
    block = fill(case("pincap.sp"), v, "pincap.sp")
    return TimingCopy("pincap", ("pincap",), model_set, view, label, block,
                      [f"{n}_{label}" for n in PINCAP_MEAS], PINCAP_STOP_S, TMAX_PINCAP, th)


def timing_deck(copies: list[TimingCopy], wrapped: Path, title: str) -> str:
    """timing.sp holding the copies (one model set), to the latest stop they need, with
    the least largest step they need."""
    sets = {c.model_set for c in copies}
    if len(sets) != 1:
        raise IndependentError(f"{title}: copies of model sets {sorted(sets)} in one deck")
    v = dict(common_values(copies[0].model_set, wrapped))
    v.update({"COPIES": "\n".join(c.block for c in copies),
              "TSTOP": _g(max(c.tstop for c in copies)), "TMAX": _g(min(c.tmax for c in copies))})
    return fill(case("timing.sp"), v, title)


def group_copies(copies: list[TimingCopy], per_deck: int) -> list[list[TimingCopy]]:
    """Decks of at most per_deck copies, each of one model set and view, copies of like
    largest step (the pin capacitance copy with the fine ones) and length together."""
    out = []
    by: dict[tuple, list] = {}
    for c in copies:
        by.setdefault((c.model_set, c.view, c.tmax < TMAX_TIMING), []).append(c)
    for _, cs in sorted(by.items()):
        cs = sorted(cs, key=lambda c: (c.tstop, c.label))
        out += _chunks(cs, per_deck)
    return out


def timing_values(meas: dict, c: TimingCopy) -> dict:
    d = c.th["slew_derate_from_library"]
    k = c.label
    return {"cell_rise": meas[f"drise_{k}"] * 1e9, "cell_fall": meas[f"dfall_{k}"] * 1e9,
            "rise_transition": meas[f"trise_{k}"] * 1e9 / d,
            "fall_transition": meas[f"tfall_{k}"] * 1e9 / d,
            "half_period_ns": c.h * 1e9, "levels": {q: meas[f"{q}_{k}"] for q in Q_READS}}


def pin_caps_pf(meas: dict, k: str) -> dict:
    """C = charge the source gives over an edge / vdd (CLK: its rising edge at which Q
    rises; D: the mean of its rising and falling edge). A rising edge draws charge out of
    its source (negative integral of i(V)), a falling one gives it back; Q must rise at
    the clock edge."""
    qclk, qr, qf = meas[f"qclk_{k}"], meas[f"qdrise_{k}"], meas[f"qdfall_{k}"]
    lo, hi = meas[f"qlo_{k}"], meas[f"qhi_{k}"]
    if not (lo < 0.2 * VDD and hi > 0.8 * VDD):
        raise IndependentError(f"pincap copy {k}: Q {lo:.3f} V before and {hi:.3f} V after the "
                               "clock edge: Q did not rise there")
    if not qclk < 0:
        raise IndependentError(f"pincap copy {k}: CLK rising edge charge {qclk:.4g} C: wrong sign")
    if not (qr < 0 < qf):
        raise IndependentError(f"pincap copy {k}: D edge charges {qr:.4g} C rising, {qf:.4g} C "
                               "falling: wrong signs")
    return {"CLK": -qclk / VDD * 1e12, "D": (abs(qr) + abs(qf)) / 2 / VDD * 1e12}


@dataclass(frozen=True)
class Copy:
    label: str
    node: str
    latch: str
    state: int
    phase: str
    t0: float
    q_fc: float
    push: bool


def strike_deck(copies: list[Copy], wrapped: Path, probes: dict, title: str) -> str:
    tpl = case("strike_copy.sp")
    blocks = []
    for c in copies:
        m = f"m{c.label}"
        blocks.append(fill(tpl, {
            "K": c.label, "LATCH": c.latch, "NODE": c.node, "STATE": c.state, "PHASE": c.phase,
            "T0": _g(c.t0), "Q_FC": _g(c.q_fc),
            "DIRECTION": "pushed in" if c.push else "pulled out",
            "PROBE_CELL": probes[c.node],
            "FROM": "0" if c.push else m, "TO": m if c.push else "0",
            "AMP": f"{c.q_fc * 1e-15 / (TAU_F - TAU_R):.9g}",
        }, f"strike_copy.sp ({c.label})"))
    v = common_values(STRIKE_MODEL_SET, wrapped)
    v["COPIES"] = "\n".join(blocks)
    return fill(case("strike_head.sp"), v, title)


def strike_names(copies: list[Copy]) -> list[str]:
    return [f"{p}{c.label}" for c in copies for p in ("vn", "vq", "qi")]


# ---------------------------------------------------------------------------------------
# Comparisons (each returns a list of problems, at most one per item; empty = agrees)

def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def rel_err(what: str, reported, independent, rel: float) -> str | None:
    """None when |reported - independent| <= rel * |independent|, else the reason."""
    if not _finite(reported):
        return f"{what}: reported value {reported!r} is not a number"
    if not _finite(independent) or independent == 0:
        return f"{what}: independent value {independent!r} is not a usable number"
    err = (reported - independent) / abs(independent)
    if abs(err) > rel:
        return (f"{what}: reported {reported:.6g}, independent {independent:.6g}, "
                f"error {err:+.3%} beyond {rel:.3g}")
    return None


def rel_problems(what: str, reported, independent, rel: float) -> list[str]:
    r = rel_err(what, reported, independent, rel)
    return [] if r is None else [r]


@dataclass
class Strike:
    """One independent strike: set charge, Q at the sampling edge, node level at t0, and
    the charge the sense source saw go into the node (negative: pulled out)."""
    q_fc: float
    push: bool
    state: int
    vq: float
    vn: float
    injected_fc: float

    @property
    def upset(self) -> bool:
        return (self.vq > VDD / 2) != (self.state == 1)


def charge_problems(what: str, s: Strike, rel: float = CHARGE_REL) -> list[str]:
    want = s.q_fc if s.push else -s.q_fc
    if s.q_fc == 0:
        return [] if abs(s.injected_fc) < 1e-3 else [f"{what}: {s.injected_fc:.4g} fC injected "
                                                      "with no charge set"]
    err = (s.injected_fc - want) / abs(want)
    if not math.isfinite(err) or abs(err) > rel:
        return [f"{what}: injected {s.injected_fc:.5g} fC against {want:.5g} fC set "
                f"({err:+.3%}, limit {rel:.1%})"]
    return []


def qcrit_problems(what: str, reported_fc, below: Strike, above: Strike,
                   margin: float = QCRIT_MARGIN) -> list[str]:
    """A reported Qcrit agrees when a strike of (1 - margin) x it does not upset and a
    strike of (1 + margin) x it does, each with the charge it was set to. One problem
    (naming every reason) per row."""
    if not _finite(reported_fc) or reported_fc <= 0:
        return [f"{what}: reported Qcrit {reported_fc!r} is not a positive number"]
    out = []
    for s, f in ((below, 1 - margin), (above, 1 + margin)):
        if not math.isclose(s.q_fc, f * reported_fc, rel_tol=1e-6):
            out.append(f"strike of {s.q_fc:.5g} fC is not {f:g} x {reported_fc:.5g} fC")
        out += charge_problems(f"at {s.q_fc:.5g} fC", s)
    if below.upset:
        out.append(f"upset at {below.q_fc:.5g} fC = {1 - margin:g} x the reported "
                   f"{reported_fc:.5g} fC (Q {below.vq:.3f} V): reported Qcrit too high")
    if not above.upset:
        out.append(f"no upset at {above.q_fc:.5g} fC = {1 + margin:g} x the reported "
                   f"{reported_fc:.5g} fC (Q {above.vq:.3f} V): reported Qcrit too low")
    return [f"{what}: " + "; ".join(out)] if out else []


def no_upset_problems(what: str, status: str, at_limit: Strike) -> list[str]:
    """A row reported "no upset up to 200 fC" agrees when a 200 fC strike does not upset."""
    out = charge_problems(f"at {at_limit.q_fc:g} fC", at_limit)
    if status != "no_upset_to_limit":
        out.append(f"status {status!r}, not no_upset_to_limit")
    if not math.isclose(at_limit.q_fc, SEARCH_LIMIT_FC):
        out.append(f"strike of {at_limit.q_fc:g} fC, not the search limit")
    if at_limit.upset:
        out.append(f"upset at {at_limit.q_fc:g} fC (Q {at_limit.vq:.3f} V) although "
                   "reported as no upset up to the limit")
    return [f"{what}: " + "; ".join(out)] if out else []


def strike_key(row: dict) -> tuple:
    return (row["node"], row["state"], row["phase"])


def least(rows: list[dict]) -> dict:
    """The row of least qcrit_fc (ties: first in (node, state, phase) order)."""
    if not rows:
        raise IndependentError("no rows to take the least Qcrit of")
    return min(rows, key=lambda r: (r["qcrit_fc"], strike_key(r)))


def greatest(rows: list[dict]) -> dict:
    """The row of greatest qcrit_fc (ties: first in (node, state, phase) order)."""
    if not rows:
        raise IndependentError("no rows to take the greatest Qcrit of")
    return min(rows, key=lambda r: (-r["qcrit_fc"], strike_key(r)))


def worst_problems(strikes: list[dict], worst: list[dict]) -> list[str]:
    """Per (cell, corner, view), the reported worst must be the upset strike of least
    Qcrit, and (when the Qcrit values differ) not the greatest."""
    groups: dict[tuple, list[dict]] = {}
    for r in strikes:
        if r.get("status") == "upset":
            if not _finite(r.get("qcrit_fc")):
                return [f"strike {strike_key(r)}: status upset without a Qcrit"]
            groups.setdefault((r["cell"], r["corner"], r["view"]), []).append(r)
    out = []
    by_group: dict[tuple, list[dict]] = {}
    for w in worst:
        by_group.setdefault((w.get("cell"), w.get("corner"), w.get("view")), []).append(w)
    for g, rows in sorted(groups.items()):
        ws = by_group.pop(g, [])
        if len(ws) != 1:
            out.append(f"{g}: {len(ws)} worst entries, expected 1")
            continue
        w = ws[0]
        lo, hi = least(rows), greatest(rows)
        why = []
        same = [r for r in rows if strike_key(r) == strike_key(w)]
        if not same:
            why.append(f"worst {strike_key(w)} is not one of the upset strikes")
        elif not math.isclose(same[0]["qcrit_fc"], w.get("qcrit_fc") or float("nan"), rel_tol=1e-12):
            why.append(f"worst {strike_key(w)} carries {w.get('qcrit_fc')!r} fC, "
                       f"its strike {same[0]['qcrit_fc']!r} fC")
        if not (_finite(w.get("qcrit_fc")) and w["qcrit_fc"] == lo["qcrit_fc"]):
            why.append(f"worst {strike_key(w)} {w.get('qcrit_fc')!r} fC is not the least "
                       f"Qcrit {lo['qcrit_fc']!r} fC of {strike_key(lo)}")
        if hi["qcrit_fc"] > lo["qcrit_fc"] and w.get("qcrit_fc") == hi["qcrit_fc"]:
            why.append(f"worst {strike_key(w)} is the greatest Qcrit, not the least")
        if why:
            out.append(f"{g}: " + "; ".join(why))
    for g in by_group:
        out.append(f"{g}: worst entry for a group with no upset strike")
    return out


def node_list_problems(rows: list[dict], nodes: dict) -> list[str]:
    """The report's strikes of one view hold every node of the own list in both stored
    states and both phases, each once, with the latch the list gives it."""
    out = []
    seen: dict[tuple, int] = {}
    for r in rows:
        n = nodes.get(r["node"])
        if n is None:
            out.append(f"strike {strike_key(r)}: node not in the own node list")
            continue
        if r["latch"] != n.latch:
            out.append(f"strike {strike_key(r)}: latch {r['latch']!r}, the own list says {n.latch!r}")
        seen[strike_key(r)] = seen.get(strike_key(r), 0) + 1
    for n in nodes:
        for s in (0, 1):
            for ph in ("opaque", "transparent"):
                k = seen.get((n, s, ph), 0)
                if k != 1:
                    out.append(f"strike {(n, s, ph)}: {k} rows in the report, expected 1")
    return out


# -- deck sanity -------------------------------------------------------------------------

def sanity_key(row: dict) -> tuple:
    return (row["model_set"], row["view"], row["input_transition_ns"], row["load_pf"])


def sanity_row_problems(rows: list[dict], own: dict, kit_tables: dict,
                        rel: float = TIMING_REL, cell: str = CELL, arc: str = ARC) -> list[str]:
    """Each deck_sanity row of `cell` and `arc` against the own figures: table_ns (the
    kit's table of that arc at that point, read here), measured_ns (own deck), error =
    (measured - table) / table (the row's own numbers, and the own figures within what the
    measured tolerance lets through). own: {(model_set, view, tr, ld): timing values};
    kit_tables: {table name: Table} of the arc. One problem per row."""
    out = []
    seen = set()
    for r in rows:
        try:
            name = NAMES[(r["edge"], r["quantity"])]
            key = sanity_key(r)
            what = (f"deck sanity {r.get('cell')} {r.get('arc')} {r['model_set']} {r['view']} "
                    f"{r['edge']} {r['quantity']} at {r['input_transition_ns']} ns, {r['load_pf']} pF")
        except (KeyError, TypeError):
            out.append(f"deck sanity row {r!r}: fields missing or not known")
            continue
        why = []
        if r.get("cell") != cell or r.get("corner") != CORNER or r.get("arc") != arc:
            why.append(f"cell/corner/arc {r.get('cell')}/{r.get('corner')}/{r.get('arc')}")
        if key + (name,) in seen:
            why.append("a second row for the same point")
        seen.add(key + (name,))
        if name not in kit_tables:
            out.append(f"{what}: the kit's {arc} arc has no {name} table")
            continue
        table = kit_tables[name].at(r["input_transition_ns"], r["load_pf"])
        meas = own.get(key, {}).get(name)
        if table is None:
            why.append("the point is not on the kit's table grid")
        if meas is None:
            why.append("no independent run at this point")
        if why:
            out.append(f"{what}: " + "; ".join(why))
            continue
        e = rel_err("table_ns", r.get("table_ns"), table, SAME_REL)
        if e:
            why.append(e)
        e = rel_err("measured_ns", r.get("measured_ns"), meas, rel)
        if e:
            why.append(e)
        err = r.get("error")
        own_err = (meas - table) / table
        if not _finite(err):
            why.append(f"error {err!r} is not a number")
        else:
            if _finite(r.get("measured_ns")) and _finite(r.get("table_ns")) and r["table_ns"]:
                implied = (r["measured_ns"] - r["table_ns"]) / r["table_ns"]
                if not math.isclose(err, implied, rel_tol=1e-9, abs_tol=1e-12):
                    why.append(f"error {err:.6g} is not (measured - table) / table = {implied:.6g}")
            bound = rel * abs(meas / table)
            if abs(err - own_err) > bound:
                why.append(f"error {err:+.4%}, independent {own_err:+.4%}, apart by more than "
                           f"{bound:.3%}")
        if why:
            out.append(f"{what}: " + "; ".join(why))
    return out


def sanity_coverage_problems(rows: list[dict], kit_tables: dict, views: tuple = VIEWS) -> list[str]:
    """Per model set and view (rows of one cell and arc): 9 points, three input
    transitions by three loads, the kit table's four corners among them, each with a row
    per table of the arc (four for a clock arc, two for an asynchronous one); the views
    `views`."""
    out = []
    groups: dict[tuple, set] = {}
    count: dict[tuple, int] = {}
    for r in rows:
        g = (r["model_set"], r["view"])
        groups.setdefault(g, set()).add((r["input_transition_ns"], r["load_pf"]))
        count[g] = count.get(g, 0) + 1
    got_views = {v for _, v in groups}
    if got_views != set(views):
        out.append(f"deck sanity views {sorted(got_views)}, expected {list(views)}")
    t = kit_tables.get("cell_rise") or kit_tables["cell_fall"]
    corners = {(a, b) for a in (t.tr_ns[0], t.tr_ns[-1]) for b in (t.ld_pf[0], t.ld_pf[-1])}
    for g, pts in sorted(groups.items()):
        trs, lds = {p[0] for p in pts}, {p[1] for p in pts}
        why = []
        if len(pts) != 9 or len(trs) != 3 or len(lds) != 3:
            why.append(f"{len(pts)} points over {len(trs)} transitions and {len(lds)} loads, "
                       "expected 3 x 3")
        if count[g] != len(kit_tables) * len(pts):
            why.append(f"{count[g]} rows for {len(pts)} points, expected {len(kit_tables)} per point")
        for c in sorted(corners):
            if not any(math.isclose(c[0], p[0], rel_tol=SAME_REL) and
                       math.isclose(c[1], p[1], rel_tol=SAME_REL) for p in pts):
                why.append(f"the table corner {c} is not among the points")
        if why:
            out.append(f"deck sanity {g}: " + "; ".join(why))
    return out


def own_sanity_errors(rows: list[dict], own: dict, kit_tables: dict) -> dict:
    """{(model_set, view, edge): [(own error, own measured / table)]} of the delay points
    the report names, from the own runs and the kit's table alone."""
    out: dict[tuple, list] = {}
    for r in rows:
        if r.get("quantity") != "delay":
            continue
        name = NAMES[(r["edge"], "delay")]
        table = kit_tables[name].at(r["input_transition_ns"], r["load_pf"])
        meas = own.get(sanity_key(r), {}).get(name)
        if table is None or meas is None:
            raise IndependentError(f"deck sanity {sanity_key(r)} {name}: no own figure")
        out.setdefault((r["model_set"], r["view"], r["edge"]), []).append(((meas - table) / table, meas / table))
    return out


def summary_problems(summary: list[dict], rows: list[dict], own_errors: dict,
                     rel: float = TIMING_REL, cell: str = CELL, arc: str = ARC) -> list[str]:
    """Each deck_sanity_summary row against: its own deck_sanity rows (the medians of their
    errors, their count), the own figures (median of the own absolute and signed delay
    errors, within what the timing tolerance lets through), the section 9 limit and the
    verdict. One problem per row; a missing or extra row is one problem."""
    out = []
    rep_groups = {}
    for s in summary:
        g = (s.get("model_set"), s.get("view"), s.get("edge"))
        if g in rep_groups:
            out.append(f"summary {g}: a second row")
        rep_groups[g] = s
    for g in sorted(set(own_errors) - set(rep_groups)):
        out.append(f"summary {g}: no row in the report")
    for g, s in sorted(rep_groups.items(), key=lambda kv: str(kv[0])):
        if g not in own_errors:
            out.append(f"summary {g}: no deck_sanity delay points of its own")
            continue
        why = []
        if s.get("cell") != cell or s.get("corner") != CORNER or s.get("arc") != arc:
            why.append(f"cell/corner/arc {s.get('cell')}/{s.get('corner')}/{s.get('arc')}")
        errs = [r["error"] for r in rows if (r["model_set"], r["view"], r["edge"]) == g
                and r["quantity"] == "delay"]
        own = own_errors[g]
        if s.get("points") != len(own) or len(own) < 9:
            why.append(f"points {s.get('points')!r}, {len(own)} delay points measured (9 needed)")
        mabs, smed = s.get("median_abs_error"), s.get("signed_median_error")
        if not (_finite(mabs) and _finite(smed)):
            why.append(f"medians {mabs!r}, {smed!r} are not numbers")
        else:
            if all(_finite(e) for e in errs) and errs:
                for label, got, want in (("median_abs_error", mabs, statistics.median(abs(e) for e in errs)),
                                         ("signed_median_error", smed, statistics.median(errs))):
                    if not math.isclose(got, want, rel_tol=1e-9, abs_tol=1e-12):
                        why.append(f"{label} {got:.6g} is not the median of its rows' errors {want:.6g}")
            bound = rel * max(ratio for _, ratio in own)
            own_abs = statistics.median(abs(e) for e, _ in own)
            own_signed = statistics.median(e for e, _ in own)
            for label, got, want in (("median_abs_error", mabs, own_abs),
                                     ("signed_median_error", smed, own_signed)):
                if abs(got - want) > bound:
                    why.append(f"{label} {got:+.4%}, independent {want:+.4%}, apart by more "
                               f"than {bound:.3%}")
            lim = SANITY_LIMITS.get(g[1])
            if lim is None or s.get("limit") != lim:
                why.append(f"limit {s.get('limit')!r}, bench specification section 9 gives {lim!r}")
            elif abs(own_abs - lim) <= bound:
                why.append(f"independent median {own_abs:.4%} is within {bound:.3%} of the limit "
                           f"{lim:.0%}: the verdict cannot be decided")
            elif s.get("met") is not (own_abs <= lim):
                why.append(f"met {s.get('met')!r}, the independent median {own_abs:.4%} against "
                           f"{lim:.0%} gives {own_abs <= lim}")
        if why:
            out.append(f"summary {g}: " + "; ".join(why))
    return out


# -- the written Liberty -------------------------------------------------------------------

def written_timing_problems(lib, where: str, own: dict, rel: float = TIMING_REL, cell: str = CELL,
                            related: str = "CLK", pin: str = "Q", timing_type: str | None = None,
                            names: tuple = TABLES) -> list[str]:
    """The written tables `names` of the arc `related`->`pin` of `cell` (CLK->Q of CELL
    unless given) at the points of `own` ({(tr, ld): timing values}, each an own run at a
    grid point of the written table) against those runs. One problem per (point, table)."""
    try:
        arc = q_arc(lib, cell, where, related, timing_type, pin)
        tables = {n: read_table(lib, arc, n, f"{where} cell {cell} {n}") for n in names}
    except IndependentError as exc:
        return [str(exc)]
    out = []
    for (tr, ld), vals in sorted(own.items()):
        for name in names:
            got = tables[name].at(tr, ld)
            what = (f"written {name} at {tr} ns, {ld} pF" if cell == CELL and related == "CLK"
                    else f"written {cell} {related}->{pin} {name} at {tr} ns, {ld} pF")
            if got is None:
                out.append(f"{what}: not on the written table's grid")
                continue
            e = rel_err(what, got, vals[name], rel)
            if e:
                out.append(e)
    return out


def pin_cap_problems(lib, where: str, own_pf: dict, rel: float = PIN_CAP_REL, cell: str = CELL,
                     pins: tuple = ("CLK", "D")) -> list[str]:
    """The written capacitance of each pin of `pins` of `cell` against own_pf[pin]."""
    out = []
    for pin in pins:
        try:
            got = pin_capacitance_pf(lib, cell, pin, where)
        except IndependentError as exc:
            out.append(str(exc))
            continue
        e = rel_err(f"written pin {pin} capacitance (pF)" if cell == CELL else
                    f"written {cell} pin {pin} capacitance (pF)", got, own_pf.get(pin), rel)
        if e:
            out.append(e)
    return out


def header_problems(lib, where: str, kit_th: dict) -> list[str]:
    """The written header: its units readable, its thresholds and derating the kit's
    (the product measures with the kit's header, bench specification, section 8.2)."""
    out = []
    for f in (time_unit_ns, cap_unit_pf):
        try:
            f(lib, where)
        except IndependentError as exc:
            out.append(str(exc))
    for name in THRESHOLDS:
        try:
            got = number(lib, name, where)
        except IndependentError as exc:
            out.append(str(exc))
            continue
        if not math.isclose(got, kit_th[name], rel_tol=SAME_REL):
            out.append(f"{where}: {name} {got!r}, the kit's header {kit_th[name]!r}")
    return out


def other_entry_problems(lib, where: str, kit_lib, cell: str = CELL,
                         pins: tuple = ("CLK", "D", "Q"), clock_pin: str = "CLK") -> list[str]:
    """The rest of the written entries against what the own runs used or the kit's
    Liberty says: nom_voltage, nom_temperature, the operating conditions and voltage_unit
    (the runs' 1.8 V, 25 C); the pulse time constants (bench specification, section 5.1,
    those of the own strikes); the cell's area and its pins' direction and clock flag
    (the kit's Liberty); `cell`, its `pins` and its `clock_pin` (dfxtp_1's unless given).
    One problem per entry."""
    out = []

    def check(what, got_fn, want, same=lambda a, b: a == b):
        try:
            got = got_fn()
        except IndependentError as exc:
            out.append(str(exc))
            return
        if not same(got, want):
            out.append(f"{where}: {what} {got!r}, expected {want!r}")

    close = lambda a, b: isinstance(a, float) and math.isclose(a, b, rel_tol=SAME_REL)
    check("nom_voltage", lambda: number(lib, "nom_voltage", where), VDD, close)
    check("nom_temperature", lambda: number(lib, "nom_temperature", where), float(TEMP_C), close)
    check("voltage_unit", lambda: str(one(lib, "voltage_unit", where)), "1V")

    def opcond(attr):
        name = str(one(lib, "default_operating_conditions", where))
        return number(group_one(lib, "operating_conditions", name, where), attr, f"{where} {name}")
    check("operating voltage", lambda: opcond("voltage"), VDD, close)
    check("operating temperature", lambda: opcond("temperature"), float(TEMP_C), close)
    check("omen_pulse_tau_rise_ps", lambda: number(lib, "omen_pulse_tau_rise_ps", where), TAU_R * 1e12, close)
    check("omen_pulse_tau_fall_ps", lambda: number(lib, "omen_pulse_tau_fall_ps", where), TAU_F * 1e12, close)
    kc = group_one(kit_lib, "cell", cell, "kit Liberty")
    c = lambda: group_one(lib, "cell", cell, where)
    check("area", lambda: number(c(), "area", where), number(kc, "area", "kit Liberty"), close)
    for pin in pins:
        kp = group_one(kc, "pin", pin, "kit Liberty")
        check(f"pin {pin} direction", lambda: str(one(group_one(c(), "pin", pin, where), "direction", where)),
              str(one(kp, "direction", "kit Liberty")))
    kclk = str(one(group_one(kc, "pin", clock_pin, "kit Liberty"), "clock", "kit Liberty"))
    check(f"pin {clock_pin} clock", lambda: str(one(group_one(c(), "pin", clock_pin, where), "clock", where)),
          kclk)
    return out


# Stimulus of timing.sp in units of the half period H: clock rising at 1, 3, 5 and falling
# at 2, 4, 6; D rises at 1.5 and falls at 3.5; Q levels are read at 1.9, 2.9, 3.9, 4.9, 5.9.
CLK_EDGES = [(1.0, 1), (2.0, 0), (3.0, 1), (4.0, 0), (5.0, 1), (6.0, 0)]
D_EDGES = [(1.5, 1), (3.5, 0)]


def predicted_q(clocked_on: str, next_state: str) -> dict:
    """Q at the read instants of the stimulus for an ff group's clocked_on and next_state
    (only the forms CLK, !CLK, CLK', D, !D, D' are known). None where Q is not yet set."""
    forms = {"CLK": 1, "!CLK": 0, "CLK'": 0}
    dforms = {"D": False, "!D": True, "D'": True}
    co, ns = clocked_on.replace(" ", ""), next_state.replace(" ", "")
    if co not in forms or ns not in dforms:
        raise IndependentError(f"ff group: clocked_on {clocked_on!r} / next_state {next_state!r} "
                               "not of a D flip-flop clocked by CLK")
    trigger, inv = forms[co], dforms[ns]
    events = sorted([(t, "clk", v) for t, v in CLK_EDGES] + [(t, "d", v) for t, v in D_EDGES])
    q, d = None, 0
    out = {}
    for name, t_read in sorted(Q_READS.items(), key=lambda kv: kv[1]):
        while events and events[0][0] < t_read:
            t, kind, v = events.pop(0)
            if kind == "d":
                d = v
            elif v == trigger:
                q = (1 - d) if inv else d
        out[name] = q
    return out


def sequential_problems(lib, where: str, timing: dict) -> list[str]:
    """The written ff group (clocked_on, next_state), pin Q function and the arc's
    timing_type and timing_sense against an own timing run: Q levels at the read instants
    and Q both rising and falling within half a period after rising CLK edges."""
    out = []
    try:
        c = group_one(lib, "cell", CELL, where)
        ff = group_one(c, "ff", None, f"{where} cell {CELL}")
        arc = clk_q_arc(lib, CELL, where)
        co = one(ff, "clocked_on", f"{where} ff")
        ns = one(ff, "next_state", f"{where} ff")
        func = str(one(group_one(c, "pin", "Q", where), "function", f"{where} pin Q")).replace(" ", "")
        ttype = one(arc, "timing_type", f"{where} Q arc")
        tsense = one(arc, "timing_sense", f"{where} Q arc")
        pred = predicted_q(co, ns)
    except IndependentError as exc:
        return [str(exc)]
    want_type = "rising_edge" if co.replace(" ", "") == "CLK" else "falling_edge"
    if ttype != want_type:
        out.append(f"{CELL}: Q arc timing_type {ttype!r}, clocked_on {co!r} needs {want_type!r}")
    if ttype != "rising_edge":
        out.append(f"{CELL}: Q arc timing_type {ttype!r}, the run shows Q changing after rising "
                   "CLK edges")
    h = timing["half_period_ns"]
    if not all(0 < timing[k] < h for k in ("cell_rise", "cell_fall")):
        out.append(f"{CELL}: the run did not show Q both rising and falling within half a "
                   f"period of a rising CLK edge ({timing})")
    if tsense != "non_unate":
        out.append(f"{CELL}: Q arc timing_sense {tsense!r}, the run shows Q both rising and "
                   "falling after a rising CLK edge (non_unate)")
    if not ff.args or func != str(plain(ff.args[0])):
        out.append(f"{CELL}: pin Q function {func!r} is not the ff state "
                   f"{plain(ff.args[0]) if ff.args else None!r}")
    compared = 0
    for name, p in pred.items():
        if p is None:
            continue
        v = timing["levels"][name]
        if v < 0.2 * VDD:
            level = 0
        elif v > 0.8 * VDD:
            level = 1
        else:
            out.append(f"{CELL}: Q at {Q_READS[name]} H is {v:.3f} V, not a logic level")
            continue
        compared += 1
        if level != p:
            out.append(f"{CELL}: Q at {Q_READS[name]} H is {level} in the run, the written "
                       f"ff (clocked_on {co!r}, next_state {ns!r}) gives {p}")
    if compared < 4:
        out.append(f"{CELL}: only {compared} Q levels could be compared (4 needed)")
    return out


def qcrit_attr(lib, where: str, cell: str = CELL) -> tuple:
    """(omen_qcrit_min_fc, {key: fC or None}, corner) of the written cell."""
    c = group_one(lib, "cell", cell, where)
    qmin = number(c, "omen_qcrit_min_fc", f"{where} cell {cell}")
    text = str(one(c, "omen_qcrit_node", f"{where} cell {cell}"))
    corner = str(one(c, "omen_qcrit_corner", f"{where} cell {cell}"))
    nodes = {}
    for part in text.split(";"):
        part = part.strip()
        if not part:
            continue
        if part.count("=") != 1:
            raise IndependentError(f"{where}: {cell} omen_qcrit_node item {part!r}")
        k, v = (x.strip() for x in part.split("="))
        if k in nodes:
            raise IndependentError(f"{where}: {cell} omen_qcrit_node names {k} twice")
        try:
            nodes[k] = None if v == "none" else float(v)
        except ValueError:
            raise IndependentError(f"{where}: {cell} omen_qcrit_node item {part!r}: not a number") from None
    return qmin, nodes, corner


def qcrit_attr_problems(lib, where: str, report: dict, cell: str = CELL) -> list[str]:
    """Qcrit attributes of the written `cell` (CELL unless given) against the JSON
    report's strikes and worst."""
    try:
        qmin, nodes, corner = qcrit_attr(lib, where, cell)
    except IndependentError as exc:
        return [str(exc)]
    out = []
    rows = [r for r in report["strikes"] if r["cell"] == cell and r["corner"] == corner
            and r["view"] == "extracted" and r["status"] != "error"]
    if corner != CORNER:
        out.append(f"{cell}: omen_qcrit_corner {corner!r}, the run's corner is {CORNER!r}")
    if not rows:
        return out + [f"{cell}: no strikes in the report for corner {corner!r}"]
    want = {}
    for r in rows:
        k = f"{r['latch']}:{r['node'].replace('#', '')}:{r['state']}:{r['phase']}"
        want[k] = r["qcrit_fc"] if r["status"] == "upset" else None
    for k in sorted(set(want) | set(nodes)):
        if k not in nodes:
            out.append(f"{cell}: strike {k} of the report is not in omen_qcrit_node")
        elif k not in want:
            out.append(f"{cell}: omen_qcrit_node {k} is not a strike of the report")
        elif (want[k] is None) != (nodes[k] is None) or (
                want[k] is not None and not math.isclose(want[k], nodes[k], rel_tol=SAME_REL)):
            out.append(f"{cell}: omen_qcrit_node {k} = {nodes[k]!r}, report {want[k]!r}")
    worst = [w for w in report["worst"] if w["cell"] == cell and w["corner"] == corner
             and w["view"] == "extracted"]
    if len(worst) != 1:
        out.append(f"{cell}: {len(worst)} worst rows in the report")
    elif not math.isclose(qmin, worst[0]["qcrit_fc"], rel_tol=SAME_REL):
        out.append(f"{cell}: omen_qcrit_min_fc {qmin!r}, report worst {worst[0]['qcrit_fc']!r}")
    vals = [v for v in nodes.values() if v is not None]
    if vals and not math.isclose(qmin, min(vals), rel_tol=SAME_REL):
        out.append(f"{cell}: omen_qcrit_min_fc {qmin!r} is not the least of omen_qcrit_node "
                   f"({min(vals)!r})")
    return out


# ---------------------------------------------------------------------------------------
# Which report rows are checked

def extracted_rows(report: dict) -> list[dict]:
    return [r for r in report["strikes"] if r["cell"] == CELL and r["corner"] == CORNER
            and r["view"] == "extracted" and r["option_set"] == "default" and r["sample"] is None]


def worst_row(report: dict) -> dict:
    """The strike row that the report's worst entry (cell, nominal, extracted) names."""
    w = [x for x in report["worst"] if x["cell"] == CELL and x["corner"] == CORNER
         and x["view"] == "extracted"]
    if len(w) != 1:
        raise IndependentError(f"report: {len(w)} worst rows for {CELL} {CORNER} extracted")
    hit = [r for r in extracted_rows(report) if r["status"] == "upset" and strike_key(r) == strike_key(w[0])]
    if len(hit) != 1:
        raise IndependentError(f"report: worst {strike_key(w[0])} is not one upset strike")
    return hit[0]


def checked_strikes(report: dict) -> list[dict]:
    """The worst row; per (latch, stored state) the upset rows of least and greatest Qcrit;
    and the upset row of least Qcrit struck in its latch's transparent phase."""
    rows = extracted_rows(report)
    up = [r for r in rows if r["status"] == "upset"]
    w = worst_row(report)
    chosen = {strike_key(w): w}
    for latch in ("master", "slave"):
        for state in (0, 1):
            grp = [r for r in up if r["latch"] == latch and r["state"] == state]
            if not grp:
                raise IndependentError(f"report: no upset strike of the {latch} latch in state {state}")
            for r in (least(grp), greatest(grp)):
                chosen[strike_key(r)] = r
    tr = [r for r in up if r["phase"] == "transparent"]
    if not tr:
        raise IndependentError("report: no upset strike in a transparent phase")
    chosen[strike_key(least(tr))] = least(tr)
    return list(chosen.values())


def no_upset_rows(report: dict) -> list[dict]:
    """Per latch, the first (by node, state, phase) row reported as no upset to the limit."""
    rows = extracted_rows(report)
    out = []
    for latch in ("master", "slave"):
        grp = sorted((r for r in rows if r["latch"] == latch and r["status"] == "no_upset_to_limit"),
                     key=strike_key)
        if grp:
            out.append(grp[0])
    return out


def written_points(lib, where: str, table=None) -> dict:
    """Grid points of the written cell_rise table checked: the corners of least transition
    and load and of greatest transition and load, and three interior points (index
    (1, n-2), (n//2, n//2), (n-2, 1)). {label: (tr ns, ld pF)}; the 'least' one also
    gives the pin capacitance point. `table`: another written Table to take them from."""
    t = table or arc_tables(lib, CELL, where)["cell_rise"]
    n, m = len(t.tr_ns), len(t.ld_pf)
    if n < 4 or m < 4:
        raise IndependentError(f"{where}: the written table is {n} x {m}; 4 x 4 at least needed")
    ij = {"least": (0, 0), "greatest": (n - 1, m - 1), "inner_a": (1, m - 2),
          "inner_b": (n // 2, m // 2), "inner_c": (n - 2, 1)}
    return {k: (t.tr_ns[i], t.ld_pf[j]) for k, (i, j) in ij.items()}


# ---------------------------------------------------------------------------------------
# Fixtures: the product's outputs, then every independent run

@dataclass
class Product:
    ws: Path
    report: dict
    lib_path: Path
    lib_text: str
    lib: object


def product_of(ws: Path, out: Path, lib: bool = True) -> Product:
    """`report --format json` and (with `lib`) `report --format lib` of the workspace `ws`."""
    j = run_cli(ws, "report", "--format", "json")
    assert j.returncode == 0, j.stdout + j.stderr
    report = json.loads(j.stdout)
    if not lib:
        return Product(ws, report, None, "", None)
    lib_path = out / "written.lib"
    lp = run_cli(ws, "report", "--format", "lib", "--out", str(lib_path))
    assert lp.returncode == 0, lp.stdout + lp.stderr
    text = lib_path.read_text()
    return Product(ws, report, lib_path, text, parse_liberty_text(text, str(lib_path)))


@pytest.fixture(scope="module")
def product(measured, tmp_path_factory) -> Product:
    return product_of(measured, tmp_path_factory.mktemp("independent-product"))


@dataclass
class Indep:
    run_dir: Path
    nodes: dict
    extracted: Path                                  # own Magic extraction
    kit_th: dict
    kit_tables: dict
    written_th: dict
    kit_lib: object = None
    sanity: dict = field(default_factory=dict)       # (model_set, view, tr, ld) -> timing values
    written: dict = field(default_factory=dict)      # (tr, ld) -> timing values (written points)
    written_labels: dict = field(default_factory=dict)   # label -> (tr, ld)
    pin_caps: dict = field(default_factory=dict)     # pin -> pF
    pin_cap_point: tuple = ()
    strikes: dict = field(default_factory=dict)      # (strike key, label) -> Strike
    planted: dict = field(default_factory=dict)      # name -> planted Qcrit (fC) on the worst row
    checked: list = field(default_factory=list)
    quiet: list = field(default_factory=list)
    worst_row: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)      # phase -> wall seconds
    procs: int = 0
    decks: int = 0


def _chunks(items: list, size: int) -> list[list]:
    k = max(1, math.ceil(len(items) / size))
    per = math.ceil(len(items) / k)
    return [items[i:i + per] for i in range(0, len(items), per)]


@pytest.fixture(scope="module")
def indep(product, tmp_path_factory) -> Indep:
    t_start = time.monotonic()
    base = tmp_path_factory.mktemp("independent").resolve()
    rep = product.report
    nodes = load_nodes()

    # the kit's Liberty: its header at once, the whole file (this cell) in the background
    kit_path = kit_liberty()
    kit_text = kit_path.read_text(errors="replace")
    kit_th = header_thresholds(parse_liberty_text(liberty_header_text(kit_text, str(kit_path)),
                                                  f"{kit_path} (header)"), f"{kit_path} (header)")
    kit_thread = kit_cells_background()

    # own extraction, own wrapping
    t0 = time.monotonic()
    extracted = run_magic_extraction(base / "magic")
    t_magic = time.monotonic() - t0
    node_names = sorted(nodes)
    netdir = base / "netlists"
    netdir.mkdir()
    ext_text, probes = wrap_cell(extracted, CELL, "ind_extracted", node_names)
    (netdir / "extracted.sp").write_text(ext_text)
    plain_text, _ = wrap_cell(kit_netlist(), CELL, "ind_plain", [])
    (netdir / "plain.sp").write_text(plain_text)
    view_files = {"extracted": (netdir / "extracted.sp", "ind_extracted"),
                  "plain": (netdir / "plain.sp", "ind_plain")}

    # the written Liberty: header, checked grid points, pin capacitance point
    wlib, wpath = product.lib, str(product.lib_path)
    written_th = header_thresholds(wlib, wpath)
    labels = written_points(wlib, wpath)
    s = Indep(run_dir=base, nodes=nodes, extracted=extracted, kit_th=kit_th, kit_tables={},
              written_th=written_th, written_labels=labels, pin_cap_point=labels["least"])
    s.procs = ngspice_procs()

    # the strikes: which rows, which charges
    checked = checked_strikes(rep)
    quiet = no_upset_rows(rep)
    w = worst_row(rep)
    for r in extracted_rows(rep):
        if r.get("model_set") != STRIKE_MODEL_SET:
            raise IndependentError(f"strike {strike_key(r)}: model set {r.get('model_set')!r}, "
                                   f"the own strikes use {STRIKE_MODEL_SET!r}")
        if r["node"] not in nodes:
            raise IndependentError(f"strike {strike_key(r)}: node not in the own node list")
    other = [r for r in extracted_rows(rep) if r["node"] == w["node"] and r["phase"] == w["phase"]
             and r["state"] != w["state"] and r["status"] == "upset"]
    if len(other) != 1:
        raise IndependentError(f"report: no upset strike of {w['node']} {w['phase']} in the other state")
    ups = [r for r in extracted_rows(rep) if r["status"] == "upset"]
    s.planted = {"times2": 2 * w["qcrit_fc"], "state_swapped": other[0]["qcrit_fc"],
                 "max_for_min": greatest(ups)["qcrit_fc"]}

    def copy(r, q_fc, label):
        n = nodes[r["node"]]
        return Copy(label, r["node"], n.latch, r["state"], r["phase"], strike_t0(n, r["phase"]),
                    q_fc, n.holds(r["state"]) == 0)     # holds 0: push in; holds 1: pull out

    copies = []
    for i, r in enumerate(checked):
        copies += [copy(r, (1 - QCRIT_MARGIN) * r["qcrit_fc"], f"b{i}"),
                   copy(r, (1 + QCRIT_MARGIN) * r["qcrit_fc"], f"a{i}")]
    for i, r in enumerate(quiet):
        copies.append(copy(r, SEARCH_LIMIT_FC, f"n{i}"))
    for name, q in s.planted.items():
        copies += [copy(w, (1 - QCRIT_MARGIN) * q, f"pb_{name}"),
                   copy(w, (1 + QCRIT_MARGIN) * q, f"pa_{name}")]
    copies.append(copy(w, SEARCH_LIMIT_FC, "pn_upset_row"))

    # the timing copies: every deck_sanity point of the report, the written points, the
    # pin capacitance copy
    sanity_points = sorted({sanity_key(r) for r in rep["deck_sanity"]
                            if r.get("cell") == CELL and r.get("corner") == CORNER})
    if not sanity_points:
        raise IndependentError("report: no deck_sanity rows for this cell and corner")
    tcopies = []
    for i, (ms, view, tr, ld) in enumerate(sanity_points):
        if view not in view_files:
            raise IndependentError(f"report: deck_sanity view {view!r} is not one of {VIEWS}")
        tcopies.append(timing_copy("sanity", (ms, view, tr, ld), f"s{i}", tr, ld, kit_th, ms, view,
                                   view_files[view][1]))
    for i, (label, (tr, ld)) in enumerate(sorted(labels.items())):
        tcopies.append(timing_copy("written", (tr, ld), f"w{i}", tr, ld, written_th,
                                   WRITTEN_MODEL_SET, "extracted", view_files["extracted"][1]))
    tcopies.append(pincap_copy("p0", *labels["least"], written_th, WRITTEN_MODEL_SET, "extracted",
                               view_files["extracted"][1]))

    # the jobs, the longest first (length: copies x time points at the largest step)
    jobs = []       # (kind, copies, folder name, deck text, names, length)
    for k, part in enumerate(_chunks(copies, STRIKES_PER_DECK)):
        jobs.append(("strike", part, f"strike_{k}",
                     strike_deck(part, view_files["extracted"][0], probes, f"strike deck {k}"),
                     strike_names(part), len(part) * STRIKE_STOP_S / STRIKE_TMAX_S))
    for k, g in enumerate(group_copies(tcopies, TIMING_PER_DECK)):
        tstop, tmax = max(c.tstop for c in g), min(c.tmax for c in g)
        jobs.append(("timing", g, f"timing_{k}",
                     timing_deck(g, view_files[g[0].view][0], f"timing deck {k}"),
                     [n for c in g for n in c.names], len(g) * tstop / tmax))
    jobs.sort(key=lambda j: -j[5])

    t0 = time.monotonic()
    with ThreadPoolExecutor(s.procs) as pool:
        futures = [(j, pool.submit(run_ngspice, j[3], base / "runs" / j[2], j[4])) for j in jobs]
        for (kind, part, _, _, _, _), f in futures:
            meas = f.result()
            for c in part:
                if kind == "strike":
                    s.strikes[((c.node, c.state, c.phase), c.label)] = Strike(
                        q_fc=c.q_fc, push=c.push, state=c.state, vq=meas[f"vq{c.label}"],
                        vn=meas[f"vn{c.label}"], injected_fc=-meas[f"qi{c.label}"] * 1e15)
                elif c.kind == "sanity":
                    s.sanity[c.key] = timing_values(meas, c)
                elif c.kind == "written":
                    s.written[c.key] = timing_values(meas, c)
                else:
                    s.pin_caps = pin_caps_pf(meas, c.label)
    s.decks = len(jobs)
    s.seconds = {"magic": t_magic, "ngspice": time.monotonic() - t0}
    kit_thread.join()
    kit_lib = kit_cells_lib()       # raises here if the background reading failed
    if header_thresholds(kit_lib, str(kit_path)) != kit_th:
        raise IndependentError(f"{kit_path}: the header read alone and in the whole file differ")
    s.kit_tables = arc_tables(kit_lib, CELL, str(kit_path), "rising_edge")
    s.kit_lib = kit_lib
    s.checked, s.quiet, s.worst_row = checked, quiet, w
    s.seconds["fixture"] = time.monotonic() - t_start
    _write_summary(s, product)
    return s


def _write_summary(s: Indep, product: Product) -> None:
    """The own figures of this run, for docs/independent-checks.md (into the run folder)."""
    rows = [r for r in product.report["deck_sanity"] if r.get("cell") == CELL]
    sanity = []
    for r in rows:
        name = NAMES[(r["edge"], r["quantity"])]
        table = s.kit_tables[name].at(r["input_transition_ns"], r["load_pf"])
        meas = s.sanity.get(sanity_key(r), {}).get(name)
        sanity.append({**{k: r[k] for k in ("model_set", "view", "edge", "quantity",
                                            "input_transition_ns", "load_pf")},
                       "own_table_ns": table, "own_measured_ns": meas,
                       "own_error": None if table is None or meas is None else (meas - table) / table,
                       "reported_measured_ns": r.get("measured_ns"), "reported_error": r.get("error")})
    tables = arc_tables(product.lib, CELL, str(product.lib_path))
    written = [{"point": k, "tr_ns": tr, "ld_pf": ld,
                **{f"own_{n}": s.written[(tr, ld)][n] for n in TABLES},
                **{f"written_{n}": tables[n].at(tr, ld) for n in TABLES}}
               for k, (tr, ld) in sorted(s.written_labels.items())]
    strikes = []
    for i, r in enumerate(s.checked):
        b, a = s.strikes[(strike_key(r), f"b{i}")], s.strikes[(strike_key(r), f"a{i}")]
        strikes.append({"row": strike_key(r), "latch": r["latch"], "qcrit_fc": r["qcrit_fc"],
                        "below": [b.q_fc, b.vq, b.upset, b.injected_fc],
                        "above": [a.q_fc, a.vq, a.upset, a.injected_fc]})
    summary = {"seconds": s.seconds, "procs": s.procs,
               "runs": sorted(RUN_LOG, key=lambda x: -x[1]),
               "pin_caps_own_pf": s.pin_caps,
               "pin_caps_written_pf": {p: pin_capacitance_pf(product.lib, CELL, p, "w") for p in ("CLK", "D")},
               "sanity": sanity, "summary": product.report.get("deck_sanity_summary"),
               "written": written, "strikes": strikes,
               "quiet": [[strike_key(r), s.strikes[(strike_key(r), f"n{i}")].vq]
                         for i, r in enumerate(s.quiet)],
               "planted": {k: [v, s.strikes[(strike_key(s.worst_row), f"pb_{k}")].upset,
                               s.strikes[(strike_key(s.worst_row), f"pa_{k}")].upset]
                           for k, v in s.planted.items()}}
    (s.run_dir / "summary.json").write_text(json.dumps(summary, indent=1, default=str))


def agree(problems: list[str]) -> None:
    """Fail naming every problem (an empty list: the figures agree)."""
    if problems:
        pytest.fail(f"{len(problems)} problem(s):\n" + "\n".join(problems), pytrace=False)


def _strike(s: Indep, r: dict, label: str) -> Strike:
    return s.strikes[(strike_key(r), label)]


def _sanity_rows(report: dict) -> list[dict]:
    return [r for r in report["deck_sanity"] if r.get("cell") == CELL and r.get("corner") == CORNER]


def _summary_rows(report: dict) -> list[dict]:
    return [r for r in report["deck_sanity_summary"] if r.get("cell") == CELL
            and r.get("corner") == CORNER]


def _reparse(text: str, name: str):
    return parse_liberty_text(text, name)


def _cell_span(text: str, cell: str = CELL) -> tuple[int, int]:
    """Start and end of the group of `cell` in a Liberty text (to the next cell group)."""
    m = re.search(r'^\s*cell \("' + re.escape(cell) + r'"\)', text, re.M)
    if not m:
        raise IndependentError(f"planted: no cell group {cell}")
    nxt = re.compile(r"^\s*cell \(", re.M).search(text, m.end())
    return m.start(), (nxt.start() if nxt else len(text))


def _in_cell(text: str, a: str, b: str, cell: str = CELL) -> str:
    """`text` with the one `a` of the group of `cell` replaced by `b`."""
    s, e = _cell_span(text, cell)
    if text[s:e].count(a) != 1:
        raise IndependentError(f"planted: {a!r} occurs {text[s:e].count(a)} times in cell {cell}")
    return text[:s] + text[s:e].replace(a, b) + text[e:]


def _swap(text: str, a: str, b: str) -> str:
    if a not in text or b not in text:
        raise IndependentError(f"planted: {a!r} or {b!r} not in the text")
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


# ---------------------------------------------------------------------------------------
# 0. Own extraction and node list

def test_own_extraction_has_the_parasitics(indep):
    """The own Magic run (own script, kit layout copied into the run folder) wrote a
    netlist with the kit's ports and devices, ad/as/pd/ps on each device, wiring
    capacitors and no resistors (bench specification, section 8.1)."""
    agree(extraction_problems(indep.extracted, CELL, kit_netlist()))
    log = (indep.run_dir / "magic" / "magic.log").read_text()
    assert "-dnull -noconsole -rcfile" in log and "extract_cell.tcl" in log


def test_node_list_in_kit_netlist_and_extraction(indep):
    """The own node list names nodes of the kit netlist and of the own extraction."""
    for path in (kit_netlist(), indep.extracted):
        _, body = subckt_of(path, CELL)
        nets = {n for line in body for n in element_nets(line)}
        assert set(indep.nodes) <= nets, path


def test_report_strikes_use_the_node_list(product, indep):
    """The report strikes each node of the own list in both states and phases, once, with
    the latch the list gives it (bench specification, section 5.3)."""
    agree(node_list_problems(extracted_rows(product.report), indep.nodes))


def test_node_list_problems_planted(product, indep):
    rows = extracted_rows(product.report)
    swapped = [dict(r, latch={"master": "slave", "slave": "master"}[r["latch"]]) for r in rows]
    assert len(node_list_problems(swapped, indep.nodes)) == len(rows)
    k = next(i for i, r in enumerate(rows) if r["latch"] == "master")
    one_wrong = [dict(r, latch="slave") if i == k else r for i, r in enumerate(rows)]
    assert len(node_list_problems(one_wrong, indep.nodes)) == 1
    assert len(node_list_problems(rows[1:], indep.nodes)) == 1        # one row gone
    assert len(node_list_problems(rows + rows[:1], indep.nodes)) == 1  # one row twice


def test_node_levels_follow_the_node_list(indep):
    """At the strike instant (the pulse starts there, so nothing is injected yet) every
    struck node sits at the level the node list gives it for the stored state: the
    direction of each strike (push into 0, pull out of 1) is the right one."""
    assert len(indep.strikes) >= 20
    for ((node, state, phase), label), st in sorted(indep.strikes.items()):
        want = indep.nodes[node].holds(state)
        ok = st.vn > 0.8 * VDD if want else st.vn < 0.2 * VDD
        assert ok, f"{node} state {state} {phase} ({label}): {st.vn:.3f} V at t0, expected {want}"
        assert st.push == (want == 0)


# ---------------------------------------------------------------------------------------
# 1. Qcrit

def test_qcrit_rows_agree(indep):
    """Every checked Qcrit: no upset at 0.97 x, upset at 1.03 x (worst, and per latch and
    stored state the least and greatest upset rows, and the least transparent one)."""
    covered = {(r["latch"], r["state"]) for r in indep.checked}
    assert covered == {("master", 0), ("master", 1), ("slave", 0), ("slave", 1)}
    assert {r["phase"] for r in indep.checked} == {"opaque", "transparent"}
    problems = []
    for i, r in enumerate(indep.checked):
        problems += qcrit_problems(f"{r['latch']} {r['node']} state {r['state']} {r['phase']}",
                                   r["qcrit_fc"], _strike(indep, r, f"b{i}"), _strike(indep, r, f"a{i}"))
    assert problems == []


def test_qcrit_one_row_wrong_of_several(indep):
    """The worst row's figure replaced by twice it (with the strikes made for that plant):
    exactly one problem over all the checked rows."""
    w = indep.worst_row
    problems = []
    for i, r in enumerate(indep.checked):
        if strike_key(r) == strike_key(w):
            problems += qcrit_problems("planted", indep.planted["times2"],
                                       _strike(indep, w, "pb_times2"), _strike(indep, w, "pa_times2"))
        else:
            problems += qcrit_problems("row", r["qcrit_fc"], _strike(indep, r, f"b{i}"),
                                       _strike(indep, r, f"a{i}"))
    assert len(problems) == 1, problems


def test_no_upset_rows_agree(indep):
    """Rows reported as no upset up to 200 fC do not upset at 200 fC (one per latch)."""
    assert {r["latch"] for r in indep.quiet} == {"master", "slave"}
    problems = []
    for i, r in enumerate(indep.quiet):
        problems += no_upset_problems(f"{r['latch']} {r['node']} state {r['state']} {r['phase']}",
                                      r["status"], _strike(indep, r, f"n{i}"))
    assert problems == []


def test_planted_qcrit_figures_rejected(indep):
    """The worst strike's Qcrit times 2, the other stored state's Qcrit, and the greatest
    Qcrit of the run in its place: each is rejected by the runs at 0.97 x and 1.03 x."""
    w = indep.worst_row
    for name, q in indep.planted.items():
        assert not math.isclose(q, w["qcrit_fc"], rel_tol=4 * QCRIT_MARGIN), name
        p = qcrit_problems(f"planted {name}", q, _strike(indep, w, f"pb_{name}"),
                           _strike(indep, w, f"pa_{name}"))
        assert len(p) == 1 and "too high" in p[0], (name, p)


def test_planted_no_upset_claim_rejected(indep):
    w = indep.worst_row
    p = no_upset_problems("planted no-upset claim on the worst row", "no_upset_to_limit",
                          _strike(indep, w, "pn_upset_row"))
    assert len(p) == 1 and "upset at" in p[0], p
    # the claim planted among the rows reported as no upset: exactly one problem
    problems = list(p)
    for i, r in enumerate(indep.quiet):
        problems += no_upset_problems("row", r["status"], _strike(indep, r, f"n{i}"))
    assert len(problems) == 1 and len(indep.quiet) >= 2


def test_worst_is_least_not_greatest(product):
    """The report's worst is the least Qcrit of the upset strikes, per cell, corner and
    view, and not the greatest; planted worst entries (the greatest, times 2, the other
    stored state) are rejected."""
    strikes, worst = product.report["strikes"], product.report["worst"]
    ups = [r for r in extracted_rows(product.report) if r["status"] == "upset"]
    assert least(ups)["qcrit_fc"] < greatest(ups)["qcrit_fc"]
    agree(worst_problems(strikes, worst))
    agree(worst_problems(list(reversed(strikes)), worst))
    w = worst_row(product.report)
    i = next(k for k, x in enumerate(worst) if x["view"] == "extracted" and x["cell"] == CELL
             and x["corner"] == CORNER)
    hi = greatest(ups)

    def planted(**kw):
        return [dict(x, **kw) if k == i else x for k, x in enumerate(worst)]
    p = worst_problems(strikes, planted(node=hi["node"], state=hi["state"], phase=hi["phase"],
                                        qcrit_fc=hi["qcrit_fc"]))
    assert len(p) == 1 and "greatest" in p[0], p
    assert len(worst_problems(strikes, planted(qcrit_fc=2 * w["qcrit_fc"]))) == 1
    assert len(worst_problems(strikes, planted(state=1 - w["state"]))) == 1


# ---------------------------------------------------------------------------------------
# 2. Deck sanity: every row and every summary row

def test_deck_sanity_covers_3x3_points_per_view(product, indep):
    rows = _sanity_rows(product.report)
    agree(sanity_coverage_problems(rows, indep.kit_tables))
    assert len(indep.sanity) == len({sanity_key(r) for r in rows}) >= 18


def test_deck_sanity_rows_agree(product, indep):
    """All deck_sanity rows (both views, 9 points, delay and transition, rise and fall):
    table_ns, measured_ns and error against the own figures."""
    rows = _sanity_rows(product.report)
    assert len(rows) >= 72
    agree(sanity_row_problems(rows, indep.sanity, indep.kit_tables))


def test_deck_sanity_planted_rejected(product, indep):
    rows = _sanity_rows(product.report)
    n = len(rows)
    other = {"rise": "fall", "fall": "rise"}
    kt = indep.kit_tables
    times2_meas = [dict(r, measured_ns=2 * r["measured_ns"], error=(2 * r["measured_ns"] - r["table_ns"]) / r["table_ns"])
                   for r in rows]
    times2_table = [dict(r, table_ns=2 * r["table_ns"], error=(r["measured_ns"] - 2 * r["table_ns"]) / (2 * r["table_ns"]))
                    for r in rows]
    times2_error = [dict(r, error=2 * r["error"]) for r in rows]
    swapped = [dict(r, edge=other[r["edge"]]) for r in rows]
    # the greatest input transition's rows given for the least one, and the other way
    trs = sorted({r["input_transition_ns"] for r in rows})
    flip = {trs[0]: trs[-1], trs[-1]: trs[0]}
    max_for_min = [dict(r, input_transition_ns=flip.get(r["input_transition_ns"], r["input_transition_ns"]))
                   for r in rows]
    assert len(sanity_row_problems(times2_meas, indep.sanity, kt)) == n
    assert len(sanity_row_problems(times2_table, indep.sanity, kt)) == n
    assert len(sanity_row_problems(times2_error, indep.sanity, kt)) >= n - 2   # an error of 0 stays 0
    assert len(sanity_row_problems(swapped, indep.sanity, kt)) >= n // 2
    assert len(sanity_row_problems(max_for_min, indep.sanity, kt)) >= n // 2
    # rows dropped or a point moved off the 3 x 3 spread: the coverage check
    assert sanity_coverage_problems(rows[1:], kt) != []
    assert sanity_coverage_problems([r for r in rows if r["view"] != "plain"], kt) != []


def one_row_wrong_of_several(rows: list[dict], clean: list[int], base: list[str], problems,
                             names) -> None:
    """Plant one wrong row at a time among all rows (measured_ns x 2 at the first clean row,
    table_ns x 2 at the middle one, error x 2 + 0.01 at the last): `problems` of the rows must
    give exactly one problem more than `base`, and it must hold `names(row)`."""
    assert len(clean) >= 3
    k1, k2, k3 = clean[0], clean[len(clean) // 2], clean[-1]
    for k, planted in ((k1, {"measured_ns": 2 * rows[k1]["measured_ns"]}),
                       (k2, {"table_ns": rows[k2]["table_ns"] * 2}),
                       (k3, {"error": rows[k3]["error"] * 2 + 0.01})):
        one = [dict(r, **planted) if i == k else r for i, r in enumerate(rows)]
        got = problems(one)
        new = [x for x in got if x not in base]
        assert len(got) == len(base) + 1 and len(new) == 1, planted
        assert names(rows[k]) in new[0], new


def test_deck_sanity_one_row_wrong_of_several(product, indep):
    """One row planted wrong (its measured_ns, table_ns or error) among all rows: exactly
    one problem more than the rows as reported, naming that row. The planted rows are
    delay rows that agree as reported."""
    rows = _sanity_rows(product.report)
    base = sanity_row_problems(rows, indep.sanity, indep.kit_tables)
    clean = [i for i, r in enumerate(rows) if r["quantity"] == "delay"
             and not sanity_row_problems([r], indep.sanity, indep.kit_tables)]

    def names(r):
        return f"{r['edge']} {r['quantity']} at {r['input_transition_ns']} ns"
    one_row_wrong_of_several(rows, clean, base,
                             lambda rs: sanity_row_problems(rs, indep.sanity, indep.kit_tables),
                             names)


def test_deck_sanity_summary_agrees(product, indep):
    """Each summary row (per model set, view and edge: 9 points, median of the absolute
    and of the signed delay errors, limit, met) re-derived from the own figures."""
    rows = _sanity_rows(product.report)
    own = own_sanity_errors(rows, indep.sanity, indep.kit_tables)
    summary = _summary_rows(product.report)
    assert len(summary) == len(own) >= 4
    agree(summary_problems(summary, rows, own))


def test_deck_sanity_summary_planted_rejected(product, indep):
    rows = _sanity_rows(product.report)
    own = own_sanity_errors(rows, indep.sanity, indep.kit_tables)
    summary = _summary_rows(product.report)
    n = len(summary)
    other = {"rise": "fall", "fall": "rise"}
    times2 = [dict(s, median_abs_error=2 * s["median_abs_error"]) for s in summary]
    swapped = [dict(s, edge=other[s["edge"]]) for s in summary]

    def least_err(s):
        errs = [abs(r["error"]) for r in rows if (r["model_set"], r["view"], r["edge"]) ==
                (s["model_set"], s["view"], s["edge"]) and r["quantity"] == "delay"]
        return min(errs)
    min_for_median = [dict(s, median_abs_error=least_err(s)) for s in summary]
    verdict_flipped = [dict(s, met=not s["met"]) for s in summary]
    assert len(summary_problems(times2, rows, own)) == n
    assert len(summary_problems(swapped, rows, own)) == n
    assert len(summary_problems(min_for_median, rows, own)) == n
    assert len(summary_problems(verdict_flipped, rows, own)) == n
    assert len(summary_problems(summary[1:], rows, own)) == 1
    one = [dict(s, signed_median_error=2 * s["signed_median_error"] + 0.01) if i == 0 else s
           for i, s in enumerate(summary)]
    assert len(summary_problems(one, rows, own)) == 1


# ---------------------------------------------------------------------------------------
# 3. The written Liberty

def test_written_header_is_the_kits(product, indep):
    """Units readable, thresholds and derating equal to the kit's header; the own decks
    for the written tables use the written header."""
    agree(header_problems(product.lib, "written", indep.kit_th))
    assert indep.written_th == indep.kit_th


def test_written_header_planted_rejected(product, indep):
    text = product.lib_text
    t2 = text.replace("slew_derate_from_library : 1.0;", "slew_derate_from_library : 2.0;")
    # the lower and upper slew thresholds of the rise swapped (the kit's rise and fall
    # thresholds are equal, so a rise/fall swap of the header changes nothing)
    sw = text.replace("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 80.0;X")
    sw = sw.replace("slew_upper_threshold_pct_rise : 80.0;", "slew_upper_threshold_pct_rise : 20.0;")
    sw = sw.replace("80.0;X", "80.0;")
    least_for_greatest = text.replace("slew_upper_threshold_pct_fall : 80.0;",
                                      "slew_upper_threshold_pct_fall : 20.0;")
    bad_unit = text.replace('time_unit : "1ns";', 'time_unit : "1 furlong";')
    for name, planted, n in (("derate x 2", t2, 1), ("rise slew thresholds swapped", sw, 2),
                             ("least for greatest", least_for_greatest, 1), ("unit", bad_unit, 1)):
        assert planted != text, name
        assert len(header_problems(_reparse(planted, name), name, indep.kit_th)) == n, name


def test_written_grid_points_agree(product, indep):
    """Five points of the written tables (both corners, three inside) against own runs,
    cell_rise, cell_fall, rise_transition, fall_transition."""
    assert len(indep.written) == 5
    trs = arc_tables(product.lib, CELL, "written")["cell_rise"].tr_ns
    lds = arc_tables(product.lib, CELL, "written")["cell_rise"].ld_pf
    assert indep.written_labels["least"] == (trs[0], lds[0])
    assert indep.written_labels["greatest"] == (trs[-1], lds[-1])
    inner = [v for k, v in indep.written_labels.items() if k.startswith("inner")]
    assert all(trs[0] < a < trs[-1] and lds[0] < b < lds[-1] for a, b in inner)
    agree(written_timing_problems(product.lib, "written", indep.written))


def test_written_grid_planted_rejected(product, indep):
    """Planted: the time unit times 2, every table value times 2, rise and fall swapped,
    the load index reversed (the greatest load's values read for the least)."""
    text = product.lib_text
    n = 4 * len(indep.written)
    t2 = _reparse(text.replace('time_unit : "1ns";', 'time_unit : "2ns";'), "time x 2")
    swapped = _reparse(_swap(_swap(text, "cell_rise (", "cell_fall ("),
                             "rise_transition (", "fall_transition ("), "swapped")
    lds = arc_tables(product.lib, CELL, "written")["cell_rise"].ld_pf
    old = "index_2 (\"" + ", ".join(f"{x:g}" for x in lds) + "\");"
    assert old in text
    new = "index_2 (\"" + ", ".join(f"{x:g}" for x in reversed(lds)) + "\");"
    greatest_for_least = _reparse(text.replace(old, new), "load index reversed")
    # time unit 2 ns: every index and value read twice as long: no point on the grid
    assert len(written_timing_problems(t2, "time x 2", indep.written)) == n
    assert len(written_timing_problems(swapped, "swapped", indep.written)) >= n // 2
    assert len(written_timing_problems(greatest_for_least, "reversed", indep.written)) >= n // 2
    # every number of every values (...) block times 2 (the index kept)
    def double(m):
        return re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda k: repr(2 * float(k.group(0))), m.group(0))
    doubled_text = re.sub(r"values \(.*?\);", double, text, flags=re.S)
    assert doubled_text.count("values (") == text.count("values (") >= 4 and doubled_text != text
    doubled = _reparse(doubled_text, "values x 2")
    assert len(written_timing_problems(doubled, "values x 2", indep.written)) == n


def test_written_grid_one_value_wrong_of_several(product, indep):
    """One value of the written tables (cell_fall inside the grid, agreeing as written)
    doubled: exactly one problem more, naming it."""
    base = written_timing_problems(product.lib, "one value", indep.written)
    tr, ld = indep.written_labels["inner_b"]
    v = arc_tables(product.lib, CELL, "written")["cell_fall"].at(tr, ld)
    assert rel_err("x", v, indep.written[(tr, ld)]["cell_fall"], TIMING_REL) is None
    old = repr(v)
    lib = _reparse(_in_cell(product.lib_text, old, repr(2 * v)), "one value")
    got = written_timing_problems(lib, "one value", indep.written)
    new = [x for x in got if x not in base]
    assert len(got) == len(base) + 1 and len(new) == 1
    assert f"cell_fall at {tr} ns, {ld} pF" in new[0]


def test_written_pin_caps_agree(product, indep):
    """Pin capacitance of CLK and D against the own deck made the way the written entry
    says it was measured (charge over an edge / vdd at the grid point of least input
    transition and load)."""
    assert indep.pin_cap_point == indep.written_labels["least"]
    agree(pin_cap_problems(product.lib, "written", indep.pin_caps))
    # CLK and D differ by more than twice the tolerance: a swap is caught
    a, b = indep.pin_caps["CLK"], indep.pin_caps["D"]
    assert abs(a - b) / min(a, b) > 2 * PIN_CAP_REL


def test_written_pin_caps_planted_rejected(product, indep):
    """Planted: the capacitance unit times 2, CLK and D swapped, the lesser value given
    to both pins, and D alone doubled (exactly one problem more)."""
    text = product.lib_text
    caps = {p: pin_capacitance_pf(product.lib, CELL, p, "w") for p in ("CLK", "D")}
    s, e = _cell_span(text)
    block = text[s:e]
    reps = {}
    for p in caps:
        m = re.search(r'pin \("' + p + r'"\) \{[^}]*?capacitance : ([^;]+);', block)
        assert m, p
        reps[p] = m.group(1)
        assert block.count(f"capacitance : {reps[p]};") == 1, reps[p]
    unit2 = _reparse(text.replace('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (2, "pf");'), "cap x 2")
    swapped = _reparse(text[:s] + _swap(block, f"capacitance : {reps['CLK']};",
                                        f"capacitance : {reps['D']};") + text[e:], "swapped")
    lo, hi = min(caps, key=caps.get), max(caps, key=caps.get)
    least_for_greatest = _reparse(_in_cell(text, f"capacitance : {reps[hi]};",
                                           f"capacitance : {reps[lo]};"), "least for greatest")
    assert len(pin_cap_problems(unit2, "cap x 2", indep.pin_caps)) == 2
    assert len(pin_cap_problems(swapped, "swapped", indep.pin_caps)) == 2
    got = pin_cap_problems(least_for_greatest, "least for greatest", indep.pin_caps)
    assert any(f"pin {hi} " in x and f"reported {caps[lo]:.6g}" in x for x in got), got
    base = pin_cap_problems(product.lib, "w", indep.pin_caps)
    assert not any("pin D " in x for x in base)
    one = _reparse(_in_cell(text, f"capacitance : {reps['D']};", f"capacitance : {2 * float(reps['D'])!r};"), "D x 2")
    got = pin_cap_problems(one, "D x 2", indep.pin_caps)
    assert len(got) == len(base) + 1 and sum("pin D " in x for x in got) == 1


def test_written_sequential_function_agrees(product, indep):
    m = indep.written[indep.written_labels["least"]]
    agree(sequential_problems(product.lib, "written", m))


def test_written_sequential_planted_rejected(product, indep):
    m = indep.written[indep.written_labels["least"]]
    text = product.lib_text
    planted = {
        "falling_edge": [('timing_type : "rising_edge"', 'timing_type : "falling_edge"')],
        "clocked on !CLK": [('clocked_on : "CLK"', 'clocked_on : "!CLK"')],
        "next_state !D": [('next_state : "D"', 'next_state : "!D"')],
        "positive_unate": [('timing_sense : "non_unate"', 'timing_sense : "positive_unate"')],
        "function IQ_N": [('function : "IQ"', 'function : "IQ_N"')],
    }
    for name, swaps in planted.items():
        t = text
        for a, b in swaps:
            assert a in t, a
            t = t.replace(a, b)
        assert sequential_problems(_reparse(t, name), name, m) != [], name
    assert len(sequential_problems(product.lib, "written", dict(m, levels=dict(m["levels"], qc=0.0)))) == 1


def test_written_qcrit_attributes_equal_report(product):
    agree(qcrit_attr_problems(product.lib, "written", product.report))


def test_written_qcrit_attributes_planted_rejected(product):
    text = product.lib_text
    qmin, nodes, _ = qcrit_attr(product.lib, "written")
    vals = [v for v in nodes.values() if v is not None]
    s, e = _cell_span(text)
    m = re.search(r"omen_qcrit_min_fc : ([^;]+);", text[s:e])
    assert m
    t2 = _in_cell(text, m.group(0), f"omen_qcrit_min_fc : {2 * qmin!r};")
    mx = _in_cell(text, m.group(0), f"omen_qcrit_min_fc : {max(vals)!r};")
    assert max(vals) != qmin
    sw = re.sub(r":([01]):(opaque|transparent)=", lambda k: f":{1 - int(k.group(1))}:{k.group(2)}=", text)
    assert sw != text
    for name, planted in (("times 2", t2), ("max for min", mx), ("states swapped", sw)):
        assert qcrit_attr_problems(_reparse(planted, name), name, product.report) != [], name
    k, v = next((k, v) for k, v in nodes.items() if v is not None and v > qmin)
    one = _in_cell(text, f"{k}={v!r}", f"{k}={2 * v!r}")
    assert len(qcrit_attr_problems(_reparse(one, "one"), "one", product.report)) == 1
    gone = re.sub(r'\s*omen_qcrit_node : "[^"]*";', "", text)
    assert gone != text
    p = qcrit_attr_problems(_reparse(gone, "gone"), "gone", product.report)
    assert len(p) == 1 and "omen_qcrit_node" in p[0], p


def test_written_other_entries(product, indep):
    """nom_voltage, nom_temperature, operating conditions, voltage_unit, the pulse time
    constants, area, pin directions and the CLK clock flag."""
    agree(other_entry_problems(product.lib, "written", indep.kit_lib))


def test_written_other_entries_planted_rejected(product, indep):
    text = product.lib_text
    planted = {
        "nom_voltage x 2": ("nom_voltage : 1.8;", "nom_voltage : 3.6;", 1),
        "pulse taus swapped": ("omen_pulse_tau_rise_ps : 5.0;\n    omen_pulse_tau_fall_ps : 50.0;",
                               "omen_pulse_tau_rise_ps : 50.0;\n    omen_pulse_tau_fall_ps : 5.0;", 2),
        "least temperature": ("\n        temperature : 25.0;", "\n        temperature : -40.0;", 1),
        "area x 2": ("area : 20.0192;", "area : 40.0384;", 1),
        "D as output": ('pin ("D") {\n            direction : "input";',
                        'pin ("D") {\n            direction : "output";', 1),
    }
    for name, (a, b, n) in planted.items():
        # library-wide entries occur once; a cell's entries are planted in dfxtp_1's group
        planted_text = text.replace(a, b) if text.count(a) == 1 else _in_cell(text, a, b)
        got = other_entry_problems(_reparse(planted_text, name), name, indep.kit_lib)
        assert len(got) == n, (name, got)


# ---------------------------------------------------------------------------------------
# The comparison functions at their limits, and on missing or garbled input

def test_rel_gate_edges():
    for rel in (TIMING_REL, PIN_CAP_REL):
        assert rel_problems("x", 1 + rel * 0.999, 1.0, rel) == []
        assert rel_problems("x", 1 - rel * 0.999, 1.0, rel) == []
        assert rel_problems("x", 1 + rel * 1.001, 1.0, rel) != []
        assert rel_problems("x", 1 - rel * 1.001, 1.0, rel) != []
    for garbled in (None, float("nan"), float("inf"), "0.3", True):
        assert rel_problems("x", garbled, 1.0, TIMING_REL) != []
        assert rel_problems("x", 1.0, garbled, TIMING_REL) != []


def _s(q, upset, state=1, push=False, injected=None):
    vq = (0.1 if state == 1 else 1.7) if upset else (1.7 if state == 1 else 0.1)
    inj = (q if push else -q) if injected is None else injected
    return Strike(q_fc=q, push=push, state=state, vq=vq, vn=1.7, injected_fc=inj)


def test_qcrit_gate_edges():
    q = 10.0
    assert qcrit_problems("x", q, _s(9.7, False), _s(10.3, True)) == []
    assert len(qcrit_problems("x", q, _s(9.7, True), _s(10.3, True))) == 1       # too high
    assert len(qcrit_problems("x", q, _s(9.7, False), _s(10.3, False))) == 1     # too low
    assert len(qcrit_problems("x", q, _s(9.6, False), _s(10.3, True))) == 1      # not 0.97 x
    assert len(qcrit_problems("x", q, _s(9.7, False), _s(10.4, True))) == 1      # not 1.03 x
    assert qcrit_problems("x", None, _s(9.7, False), _s(10.3, True)) != []
    assert qcrit_problems("x", q, _s(9.7, False, state=0, push=True), _s(10.3, True, state=0, push=True)) == []


def test_charge_gate_edges():
    assert charge_problems("x", _s(10.0, False, injected=-10.0499)) == []
    assert charge_problems("x", _s(10.0, False, injected=-9.9501)) == []
    assert charge_problems("x", _s(10.0, False, injected=-10.0501)) != []
    assert charge_problems("x", _s(10.0, False, injected=-9.9499)) != []
    assert charge_problems("x", _s(10.0, False, injected=10.0)) != []       # wrong direction
    assert charge_problems("x", _s(10.0, False, injected=float("nan"))) != []


def test_no_upset_gate():
    assert no_upset_problems("x", "no_upset_to_limit", _s(200.0, False)) == []
    assert no_upset_problems("x", "no_upset_to_limit", _s(200.0, True)) != []
    assert no_upset_problems("x", "upset", _s(200.0, False)) != []
    assert no_upset_problems("x", "no_upset_to_limit", _s(100.0, False)) != []


def _row(q, node, state=1, phase="opaque", status="upset", latch="slave"):
    return {"cell": CELL, "corner": CORNER, "view": "extracted", "option_set": "default",
            "sample": None, "node": node, "latch": latch, "state": state, "phase": phase,
            "qcrit_fc": q if status == "upset" else None, "status": status}


def test_least_greatest_worst_both_orders():
    rows = [_row(12.0, "n1"), _row(7.5, "n2"), _row(30.0, "n3"), _row(None, "n4", status="no_upset_to_limit")]
    up = [r for r in rows if r["status"] == "upset"]
    for order in (up, list(reversed(up))):
        assert least(order)["node"] == "n2"
        assert greatest(order)["node"] == "n3"
    good = [{"cell": CELL, "corner": CORNER, "view": "extracted", "node": "n2", "state": 1,
             "phase": "opaque", "qcrit_fc": 7.5}]
    for order in (rows, list(reversed(rows))):
        assert worst_problems(order, good) == []
        assert worst_problems(order, [dict(good[0], node="n3", qcrit_fc=30.0)]) != []
        assert worst_problems(order, [dict(good[0], qcrit_fc=15.0)]) != []
        assert worst_problems(order, []) != []
        assert worst_problems(order, good + good) != []
    with pytest.raises(IndependentError, match="least Qcrit"):
        least([])
    two = [_row(7.5, "n2"), _row(30.0, "n3"), dict(_row(5.0, "n5"), view="plain"),
           dict(_row(9.0, "n6"), view="plain"), dict(_row(12.0, "n7"), view="plain")]
    worst = [dict(good[0]), {"cell": CELL, "corner": CORNER, "view": "plain", "node": "n6",
                             "state": 1, "phase": "opaque", "qcrit_fc": 9.0}]
    assert len(worst_problems(two, worst)) == 1


def _table(tr, ld, f):
    return Table("t", list(tr), list(ld), [[f(a, b) for b in ld] for a in tr])


def synthetic_rows(cell: str, arc: str, tabs: dict, tr: list, ld: list, scales) -> tuple[dict, list]:
    """Own figures {("continuous", view, tr, ld): {table: value}} and deck_sanity rows of
    one arc of `cell` with the tables `tabs`: every table at every point of tr x ld, per
    (view, scale) of `scales` the own and reported measurement the table's value times
    the scale."""
    own, rows = {}, []
    for view, scale in scales:
        for a in tr:
            for b in ld:
                own[("continuous", view, a, b)] = {n: t.at(a, b) * scale for n, t in tabs.items()}
                for (edge, q), n in NAMES.items():
                    if n in tabs:
                        t, m = tabs[n].at(a, b), tabs[n].at(a, b) * scale
                        rows.append({"cell": cell, "corner": CORNER, "model_set": "continuous",
                                     "view": view, "arc": arc, "edge": edge, "quantity": q,
                                     "input_transition_ns": a, "load_pf": b, "table_ns": t,
                                     "measured_ns": m, "error": (m - t) / t})
    return own, rows


def synthetic_summary(cell: str, arc: str, errs: dict) -> list[dict]:
    """Summary rows of one arc of `cell` made from own errors {(model set, view, edge):
    [(error, bound)]} of 9 points: the medians, the view's limit and the verdict."""
    out = []
    for (ms, view, edge), x in errs.items():
        med = statistics.median(abs(v) for v, _ in x)
        out.append({"cell": cell, "corner": CORNER, "model_set": ms, "view": view, "arc": arc,
                    "edge": edge, "points": 9, "median_abs_error": med,
                    "signed_median_error": statistics.median(v for v, _ in x),
                    "limit": SANITY_LIMITS[view], "gated": True, "met": med <= SANITY_LIMITS[view]})
    return out


def check_synthetic_summary_gates(errs: dict, problems, n: int) -> None:
    """The n summary rows made from own errors {(cell, arc): {(model set, view, edge):
    [(error, bound)]}} (synthetic_summary) agree with `problems`; a row missing gives one
    problem, every verdict flipped one per row, a row of a cell not checked one."""
    summary = [s for (c, arc), e in errs.items() for s in synthetic_summary(c, arc, e)]
    assert len(summary) == n
    assert problems(summary) == []
    assert len(problems(summary[1:])) == 1
    assert len(problems([dict(s, met=not s["met"]) for s in summary])) == n
    assert len(problems(summary + [dict(summary[0], cell="nokit")])) == 1


# a measurement just inside (True) and just outside (False) the timing tolerance, each side
TIMING_EDGE_FACTORS = ((1 + 0.999 * TIMING_REL, True), (1 - 0.999 * TIMING_REL, True),
                       (1 + 1.001 * TIMING_REL, False), (1 - 1.001 * TIMING_REL, False))


def with_measured(r: dict, f: float) -> dict:
    """Row `r` with its measured_ns times f and its error to match."""
    m = r["measured_ns"] * f
    return dict(r, measured_ns=m, error=(m - r["table_ns"]) / r["table_ns"])


def test_sanity_and_summary_gates_at_their_limits():
    """A synthetic report of 9 points per view: rows within the timing tolerance pass,
    just past it fail; a median just inside and just outside the derived bound; the
    verdict against the limit; missing and garbled fields."""
    tr, ld = [0.01, 0.1, 1.5], [0.001, 0.01, 0.1]
    kt = {n: _table(tr, ld, lambda a, b, k=k: 0.3 + a + 3 * b + 0.01 * k) for k, n in enumerate(TABLES)}
    own, rows = synthetic_rows(CELL, ARC, kt, tr, ld, (("extracted", 1.02), ("plain", 0.7)))
    assert sanity_row_problems(rows, own, kt) == []
    assert sanity_coverage_problems(rows, kt) == []
    for f, ok in TIMING_EDGE_FACTORS:
        got = sanity_row_problems([with_measured(rows[0], f)] + rows[1:], own, kt)
        assert (got == []) is ok, (f, got)
    assert len(sanity_row_problems([dict(rows[0], measured_ns=None)] + rows[1:], own, kt)) == 1
    assert len(sanity_row_problems([dict(rows[0], error="0.1")] + rows[1:], own, kt)) == 1
    assert len(sanity_row_problems([{"cell": CELL}] + rows[1:], own, kt)) == 1
    assert len(sanity_row_problems(rows + rows[:1], own, kt)) == 1
    off = dict(rows[0], input_transition_ns=0.02)
    assert len(sanity_row_problems([off] + rows[1:], own, kt)) == 1

    errs = own_sanity_errors(rows, own, kt)
    summary = synthetic_summary(CELL, ARC, errs)
    assert summary_problems(summary, rows, errs) == []
    assert [s["met"] for s in summary if s["view"] == "plain"] == [False, False]
    # own figures moved against the report: just inside and just outside the bound
    for f, ok in ((0.999, True), (1.001, False), (-0.999, True), (-1.001, False)):
        moved = {g: [(x + f * TIMING_REL * max(r for _, r in e), r) for x, r in e] for g, e in errs.items()}
        got = summary_problems(summary, rows, moved)
        assert (got == []) is ok, (f, got)
    assert len(summary_problems([dict(summary[0], points=8)] + summary[1:], rows, errs)) == 1
    assert len(summary_problems([dict(summary[0], limit=0.2)] + summary[1:], rows, errs)) == 1
    assert len(summary_problems([dict(summary[0], median_abs_error=None)] + summary[1:], rows, errs)) == 1
    # an own median within the bound of the limit: undecided, never a pass
    near = {g: ([(SANITY_LIMITS[g[1]] + 0.5 * TIMING_REL, 1.0)] * 9 if i == 0 else e)
            for i, (g, e) in enumerate(errs.items())}
    assert any("cannot be decided" in p for p in summary_problems(summary, rows, near))


def test_predicted_q():
    assert predicted_q("CLK", "D") == {"qa": 0, "qb": 0, "qc": 1, "qd": 1, "qe": 0}
    assert predicted_q("CLK", "!D") == {"qa": 1, "qb": 1, "qc": 0, "qd": 0, "qe": 1}
    assert predicted_q("!CLK", "D") == {"qa": None, "qb": 1, "qc": 1, "qd": 0, "qe": 0}
    with pytest.raises(IndependentError, match="not of a D flip-flop"):
        predicted_q("GATE", "D")


def test_strike_instants():
    nodes = load_nodes()
    assert strike_t0(nodes["a_466_413#"], "opaque") == T0_CLK[1]
    assert strike_t0(nodes["a_466_413#"], "transparent") == T0_CLK[0]
    assert strike_t0(nodes["a_891_413#"], "opaque") == T0_CLK[0]
    assert strike_t0(nodes["a_891_413#"], "transparent") == T0_CLK[1]
    with pytest.raises(IndependentError, match="not opaque or transparent"):
        strike_t0(nodes["a_891_413#"], "hold")


def test_node_list_garbled(tmp_path):
    good = (CASES / "dfxtp_1_storage_nodes.toml").read_text()
    assert set(load_nodes()) == {"a_466_413#", "a_634_159#", "a_891_413#", "a_1059_315#"}
    cases = {
        "partner": (good.replace('partner = "a_634_159#"', 'partner = "a_891_413#"', 1), "partner"),
        "level": (good.replace('level = "Q"', 'level = "not Q"', 1), "partner"),
        "latch": (good.replace('opaque_while_clk = 0', 'opaque_while_clk = 1'), "opaque while CLK"),
        "missing": (good.replace('level = "Q"\n', '', 1), "lacks level"),
        "three": (good[:good.rindex("[[node]]")], "3 nodes"),
        "cell": (good.replace('cell = "sky130_fd_sc_hd__dfxtp_1"', 'cell = "nokit"'), "node list of"),
        "toml": (good + "\n[[node\n", "not TOML"),
    }
    check_node_list_garbled(good, cases, load_nodes, tmp_path)


def check_node_list_garbled(good: str, cases: dict, load, tmp_path: Path) -> None:
    """Each garbled text {name: (text, message)} of the node list `good`, written to a file,
    makes `load(file)` raise IndependentError matching its message; so does a missing
    file."""
    for name, (text, msg) in cases.items():
        assert text != good, name
        p = tmp_path / f"{name.replace(' ', '_')}.toml"
        p.write_text(text)
        with pytest.raises(IndependentError, match=msg):
            load(p)
    with pytest.raises(IndependentError, match="missing"):
        load(tmp_path / "absent.toml")


def test_parse_meas_missing_and_garbled():
    ok = "x\n  Measurements for Transient Analysis\n\nvq0 = 1.7e+00\nqi0 = -9.0e-15 from= 1 to= 2\n"
    assert parse_meas(ok, ["vq0", "qi0"], "deck") == {"vq0": 1.7, "qi0": -9.0e-15}
    with pytest.raises(IndependentError, match="vn0"):
        parse_meas(ok, ["vq0", "vn0"], "deck")
    with pytest.raises(IndependentError, match="no transient"):
        parse_meas("vq0 = 1.0\n", ["vq0"], "deck")
    with pytest.raises(IndependentError, match="failed"):
        parse_meas(ok + " .meas tran vn0 find v(sn0) at=9e-9 failed!\n", ["vq0"], "deck")
    with pytest.raises(IndependentError, match="missing: vq0"):
        parse_meas(ok.replace("1.7e+00", "nan"), ["vq0"], "deck")


def test_ngspice_run_folder_and_thread(tmp_path):
    deck = "* tiny\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 2n\n.meas tran va FIND v(a) AT=1n\n.end\n"
    assert run_ngspice(deck, tmp_path / "ok", ["va"]) == {"va": 1.0}
    assert "set num_threads=1" in (tmp_path / "ok" / ".spiceinit").read_text()
    with pytest.raises(FileExistsError):
        run_ngspice(deck, tmp_path / "ok", ["va"])          # a folder is never shared
    with pytest.raises(IndependentError, match="garbled"):
        run_ngspice(deck.replace("R1 a 0 1k", "R1 a 0 zz"), tmp_path / "garbled", ["va"])


def test_ngspice_procs(monkeypatch):
    monkeypatch.setenv("OMEN_STRIKE_TEST_JOBS", "2")
    assert ngspice_procs() == 2
    monkeypatch.setenv("OMEN_STRIKE_TEST_JOBS", "64")
    assert ngspice_procs() == MAX_NGSPICE
    monkeypatch.delenv("OMEN_STRIKE_TEST_JOBS")
    assert 1 <= ngspice_procs() <= MAX_NGSPICE
    for bad, msg in (("x", "not a whole number"), ("0", "at least 1")):
        monkeypatch.setenv("OMEN_STRIKE_TEST_JOBS", bad)
        with pytest.raises(IndependentError, match=msg):
            ngspice_procs()


def test_magic_script_fails_without_layout(tmp_path):
    """The own Magic script, run in a folder without the layout, fails by name."""
    with pytest.raises(IndependentError, match="no layout"):
        run_magic_script(tmp_path.resolve(), EXTRACT_SCRIPT)
    with pytest.raises(IndependentError, match="is not a cell name"):
        run_magic_script(tmp_path.resolve(), EXTRACT_SCRIPT, "nokit cell")
    with pytest.raises(IndependentError, match="script missing"):
        run_magic_script(tmp_path.resolve(), CASES / "no_such_script.tcl")


def test_fill_and_templates():
    with pytest.raises(IndependentError, match="NODE"):
        fill("a {{NODE}} b {{K}}", {"K": 1}, "t")
    for name in ("strike_head.sp", "strike_copy.sp", "timing.sp", "timing_copy.sp", "pincap.sp",
                 "extract_cell.tcl", "dfxtp_1_storage_nodes.toml", "control_head.sp",
                 "clock_arc_run.sp", "async_arc_run.sp", "strike_run.sp",
                 *(c.node_file.name for c in MORE)):
        text = case(name)
        assert not re.search(r'"/|/opt|/work|/home|/tmp', text), name      # no path of a machine
        if name in ("strike_head.sp", "timing.sp", "control_head.sp"):
            assert '.lib "{{MODEL_LIB}}" {{SECTION}}' in text and ".temp {{TEMP}}" in text, name
            assert ".options minbreak=1e-15 reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14" in text
    # one deck per model set
    th = dict({n: 50.0 for n in THRESHOLDS}, slew_lower_threshold_pct_rise=20.0)
    with pytest.raises(IndependentError, match="no span"):
        full_ramp_s(0.1, th, "fall")
    a = timing_copy("sanity", (), "s0", 0.01, 0.001, th, "continuous", "plain", "c")
    b = timing_copy("sanity", (), "s1", 0.01, 0.001, th, "discrete", "plain", "c")
    with pytest.raises(IndependentError, match="model sets"):
        timing_deck([a, b], Path("w.sp"), "mixed")
    groups = group_copies([a, b, a, a, a, a], 4)
    assert sorted(len(g) for g in groups) == [1, 2, 3]
    assert all(len({(c.model_set, c.view) for c in g}) == 1 for g in groups)
    with pytest.raises(IndependentError, match="template missing"):
        case("no_such_deck.sp")


def test_wrap_cell_garbled(tmp_path):
    good = tmp_path / "c.spice"
    good.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\nX0 Q n1 VGND VNB nfet w=1 l=0.15\n"
                    f"C0 n1 VGND 1f $ **FLOATING\n.ends\n")
    text, probes = wrap_cell(good, CELL, "w", ["n1"])
    assert ".subckt w_probe0 CLK D VGND VNB VPB VPWR Q n1" in text and "FLOATING" not in text
    reordered = tmp_path / "r.spice"
    reordered.write_text(good.read_text().replace("CLK D VGND", "D CLK VGND"))
    assert ".subckt w CLK D VGND VNB VPB VPWR Q" in wrap_cell(reordered, CELL, "w", [])[0]
    with pytest.raises(IndependentError, match="no node n9"):
        wrap_cell(good, CELL, "w", ["n9"])
    extra = tmp_path / "e.spice"
    extra.write_text(good.read_text().replace("VPWR Q", "VPWR Q QN"))
    with pytest.raises(IndependentError, match="not the kit's"):
        wrap_cell(extra, CELL, "w", [])
    noends = tmp_path / "n.spice"
    noends.write_text(good.read_text().replace(".ends\n", ""))
    with pytest.raises(IndependentError, match="no .ends"):
        wrap_cell(noends, CELL, "w", [])
    with pytest.raises(IndependentError, match="missing"):
        wrap_cell(tmp_path / "absent.spice", CELL, "w", [])


def test_extraction_problems_garbled(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\nX0 Q n1 VGND VNB nfet w=1 l=0.15\n.ends\n")
    good = tmp_path / "ext.spice"
    good.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n"
                    "X0 Q n1 VGND VNB nfet ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\nC0 n1 VGND 1f\n.ends\n")
    assert extraction_problems(good, CELL, kit) == []
    for name, text, msg in (
            ("noad", good.read_text().replace("ad=0.1 ", ""), "lacks ad"),
            ("nocap", good.read_text().replace("C0 n1 VGND 1f\n", ""), "no wiring capacitor"),
            ("res", good.read_text().replace("C0 n1", "R0 n1 VGND 10\nC0 n1"), "resistors"),
            ("dev", good.read_text().replace("C0 n1", "X1 Q n1 VPWR VPB pfet ad=1 pd=1 as=1 ps=1 w=1 l=1\nC0 n1"),
             "2 devices")):
        p = tmp_path / f"{name}.spice"
        p.write_text(text)
        got = extraction_problems(p, CELL, kit)
        assert len(got) == 1 and msg in got[0], (name, got)


def test_liberty_reading_garbled():
    head = ('library (x) {\n time_unit : "1ns";\n capacitive_load_unit (1, "pf");\n'
            + "".join(f" {n} : 50.0;\n" for n in THRESHOLDS)
            + ' lu_table_template ("t") {\n variable_1 : "input_net_transition";\n'
              ' variable_2 : "total_output_net_capacitance";\n index_1 ("1, 2");\n index_2 ("1, 2");\n }\n')
    cell = (' cell ("' + CELL + '") {\n pin ("CLK") { direction : "input"; capacitance : 0.002; }\n'
            ' pin ("Q") { direction : "output"; function : "IQ";\n timing () { related_pin : "CLK";\n'
            ' timing_type : "rising_edge";\n'
            + "".join(f' {n} ("t") {{ index_1 ("0.01, 1.5"); index_2 ("0.001, 0.1");'
                      f' values ("0.1, 0.2", "0.3, 0.4"); }}\n' for n in TABLES)
            + " }\n }\n }\n}\n")
    lib = parse_liberty_text(head + cell, "ok")
    assert header_thresholds(lib, "ok")["slew_derate_from_library"] == 50.0
    t = arc_tables(lib, CELL, "ok")["cell_fall"]
    assert t.at(1.5, 0.001) == 0.3 and t.at(0.01, 0.1) == 0.2 and t.at(0.02, 0.1) is None
    assert pin_capacitance_pf(lib, CELL, "CLK", "ok") == 0.002
    ff = parse_liberty_text((head + cell).replace('"1ns"', '"10ps"').replace('(1, "pf")', '(1, "ff")'), "ff")
    assert math.isclose(arc_tables(ff, CELL, "ff")["cell_fall"].at(0.015, 1e-6), 0.003)
    assert math.isclose(pin_capacitance_pf(ff, CELL, "CLK", "ff"), 2e-6)
    with pytest.raises(IndependentError, match="slew_derate_from_library"):
        header_thresholds(parse_liberty_text(head.replace("slew_derate_from_library", "slew_derate")
                                             + "}\n", "h"), "h")
    with pytest.raises(IndependentError, match="not a number"):
        header_thresholds(parse_liberty_text(head.replace("input_threshold_pct_rise : 50.0",
                                                          'input_threshold_pct_rise : "x5"') + "}\n", "h"), "h")
    with pytest.raises(IndependentError, match="time_unit"):
        time_unit_ns(parse_liberty_text(head.replace('"1ns"', '"1 furlong"') + "}\n", "u"), "u")
    with pytest.raises(IndependentError, match="capacitive_load_unit"):
        cap_unit_pf(parse_liberty_text(head.replace('"pf"', '"kg"') + "}\n", "u"), "u")
    with pytest.raises(IndependentError, match="liberty-parser"):
        parse_liberty_text(head + cell.replace("{", "", 1), "broken")
    with pytest.raises(IndependentError, match="cell_rise"):
        arc_tables(parse_liberty_text(head + cell.replace("cell_rise", "cell_bogus"), "g"), CELL, "g")
    with pytest.raises(IndependentError, match="variables"):
        arc_tables(parse_liberty_text((head + cell).replace('"input_net_transition"', '"time"'), "v"), CELL, "v")
    with pytest.raises(IndependentError, match="timing groups"):
        clk_q_arc(parse_liberty_text(head + cell, "k"), CELL, "k", "falling_edge")
    with pytest.raises(IndependentError, match="no cell group"):
        liberty_header_text(head, "h")
    with pytest.raises(IndependentError, match="missing"):
        read_liberty(Path("no_such.lib"))


# =======================================================================================
# Four more flip-flops: dfrtp_4, dfbbn_1, sdfxtp_1, edfxtp_1 (bench specification,
# section 2). For each: its own extraction and node list, the least Qcrit of each stored
# state re-measured, and every extracted-view deck-sanity point of each arc re-measured,
# with decks that run their transients in turn from a .control block (the models load
# once per deck).

@dataclass(frozen=True)
class AsyncArc:
    """An asynchronous arc to Q: `pin` (active low) falls and Q makes `q_edge`."""
    pin: str
    timing_type: str        # the kit's timing group of pin Q: "clear" or "preset"
    q_edge: str             # "fall" (clear) or "rise" (preset)

    @property
    def arc(self) -> str:
        return f"{self.pin}->Q"

    @property
    def tables(self) -> tuple:
        return (NAMES[(self.q_edge, "delay")], NAMES[(self.q_edge, "transition")])


class KitCellNames:
    """The short name and the own node list of a case's `cell` (CellCase here, the latch
    and clock-gate cases of tests/test_independent_latches.py)."""
    cell: str

    @property
    def short(self) -> str:
        return self.cell.removeprefix("sky130_fd_sc_hd__")

    @property
    def node_file(self) -> Path:
        return CASES / f"{self.short}_storage_nodes.toml"


@dataclass(frozen=True)
class CellCase(KitCellNames):
    """A cell's test conditions as this module reads bench specification, sections 2 and
    5.2 (clock pin and active edge; enables select D: DE = 1, SCE = 0; asynchronous set
    and reset inactive: RESET_B = SET_B = 1; SCD at the complement of the stored value;
    2 fF on every output) and its asynchronous arcs as the kit's Liberty gives them (pin
    Q's clear and preset groups; the preset group's cell_fall needs RESET_B held active,
    outside section 5.2, and is not measured). Written here, not read from the product's
    configuration."""
    cell: str
    clock_pin: str
    active: str                         # "rising" | "falling"
    ties: tuple = ()                    # (pin, level)
    complement: tuple = ()              # pins at the complement of the stored value
    outputs: tuple = ("Q",)             # Q first: the sampled output
    async_arcs: tuple = ()

    @property
    def clock_arc(self) -> str:
        return f"{self.clock_pin}->Q"

    @property
    def arcs(self) -> tuple:
        return (self.clock_arc,) + tuple(a.arc for a in self.async_arcs)

    @property
    def active_level(self) -> int:
        """The clock level after an active edge."""
        return 1 if self.active == "rising" else 0

    def arc_tables_wanted(self, arc: str) -> tuple:
        if arc == self.clock_arc:
            return TABLES
        for a in self.async_arcs:
            if a.arc == arc:
                return a.tables
        raise IndependentError(f"{self.cell}: no arc {arc!r} (arcs: {', '.join(self.arcs)})")


MORE = (
    CellCase("sky130_fd_sc_hd__dfrtp_4", "CLK", "rising", ties=(("RESET_B", 1),),
             async_arcs=(AsyncArc("RESET_B", "clear", "fall"),)),
    CellCase("sky130_fd_sc_hd__dfbbn_1", "CLK_N", "falling", ties=(("RESET_B", 1), ("SET_B", 1)),
             outputs=("Q", "Q_N"),
             async_arcs=(AsyncArc("RESET_B", "clear", "fall"), AsyncArc("SET_B", "preset", "rise"))),
    CellCase("sky130_fd_sc_hd__sdfxtp_1", "CLK", "rising", ties=(("SCE", 0),), complement=("SCD",)),
    CellCase("sky130_fd_sc_hd__edfxtp_1", "CLK", "rising", ties=(("DE", 1),)),
)
MORE_BY_CELL = {c.cell: c for c in MORE}
# Cells whose kit Liberty groups are read in the same pass as those above (about 12 s
# however many cells are kept), for tests/test_independent_latches.py.
OTHER_KIT_CELLS = ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlrtp_2", "sky130_fd_sc_hd__dlclkp_1")
OUTPUT_LOAD_F = 2e-15               # bench specification, section 5.2: on every output
T_INIT_S = 0.2e-9                   # the first (initialising) active edge of a timing run
SETTLE_MARGIN_S = 0.5e-9
SETTLE_TRANSITIONS = 3.0
SETTLED_FRACTION = 0.01             # Q within 1 % of vdd of a rail: settled
# Largest time step of the timing runs of the four cells: 1 ps where the kit's least output
# transition of the arc at the point is below 40 ps (the least loads), else 2 ps. Runs of
# 2026-12-17 (own decks, extracted view, sdfxtp_1 and dfbbn_1 clock arcs, dfrtp_4 RESET_B->Q):
# halving every step moved no delay or transition by more than 0.05 %; 1 ps instead of
# 0.5 ps at the least loads moved the transitions by at most 0.09 %.
FAST_TRANSITION_NS = 0.04
MORE_TMAX_FAST, MORE_TMAX = 1e-12, 2e-12
CONTROL_END = "omen-independent: end of the control block"
# Strikes of the four cells (bench specification, sections 5.2 to 5.4): a 4 ns clock with
# 50 ps ramps whose active edges cross 50 % at 0.5 ns (it initialises the cell) and 4.5 ns
# (Q is read there); the clock is at its active level from 0.5 to 2.5 ns and idle from
# 2.5 to 4.5 ns; a strike lands in the middle of one of these phases.
MORE_CLOCK_TD = "0.475n"
MORE_STRIKE_T0 = {"active": 1.5e-9, "idle": 3.5e-9}
MORE_SAMPLE_EDGE = 2                # the active edge at 4.5 ns
MORE_STRIKE_STOP_S = 4.7e-9


def case_nodes(case: CellCase, path: Path | None = None) -> dict:
    return load_nodes(path or case.node_file, case.cell, case.clock_pin, case.active)


def case_strike_t0(case: CellCase, node: Node, phase: str) -> float:
    """Mid-phase strike instant: 1.5 ns while the clock is at its active level, 3.5 ns
    while it is idle (MORE_STRIKE_T0)."""
    at = {case.active_level: MORE_STRIKE_T0["active"], 1 - case.active_level: MORE_STRIKE_T0["idle"]}
    if phase == "opaque":
        return at[node.opaque_while_clk]
    if phase == "transparent":
        return at[1 - node.opaque_while_clk]
    raise IndependentError(f"strike phase {phase!r} is not opaque or transparent")


def case_kit_tables(lib, case: CellCase, where: str) -> dict:
    """{arc: {table name: Table}} of the kit's Liberty: the clock arc (pin Q's group related
    to the clock pin, timing_type rising_edge or falling_edge; four tables) and each
    asynchronous arc (related to its pin, timing_type clear or preset; Q's edge's delay
    and transition)."""
    out = {}
    g = q_arc(lib, case.cell, where, case.clock_pin, f"{case.active}_edge")
    out[case.clock_arc] = {n: read_table(lib, g, n, f"{where} cell {case.cell} {case.clock_arc} {n}")
                           for n in TABLES}
    for a in case.async_arcs:
        g = q_arc(lib, case.cell, where, a.pin, a.timing_type)
        out[a.arc] = {n: read_table(lib, g, n, f"{where} cell {case.cell} {a.arc} {n}") for n in a.tables}
    return out


def wrap_cell_probed(netlist: Path, cell: str, name: str, nodes: list[str],
                     kit_ports: list[str]) -> str:
    """The cell as subckt `name` with its kit ports (by name) and then every node of
    `nodes` as an extra port (the strike deck's one copy)."""
    wrap_cell(netlist, cell, name, nodes, kit_ports)       # the ports and the nodes exist
    _, body = subckt_of(netlist, cell)
    return "\n".join([f"* {cell} from {netlist}, copied by tests/test_independent.py, with "
                      f"{', '.join(nodes)} as extra ports",
                      f".subckt {name}_probed {' '.join(kit_ports)} {' '.join(nodes)}", *body,
                      f".ends {name}_probed"]) + "\n"


SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")


def pin_sources(case, ports: list[str], outputs, source, after_ties=None) -> list[str]:
    """A source line for every input port of `case` (its supplies and `outputs` left out):
    `source(pin, net)` if it gives one, else the pin's tie of case.ties at its level, else
    `after_ties(pin, net)`; a pin none of these gives a source raises IndependentError."""
    ties = dict(case.ties)
    out = []
    for p in ports:
        net = p.lower()
        if p in SUPPLIES or p in outputs:
            continue
        line = source(p, net)
        if line is None and p in ties:
            line = f"V{net} {net} 0 {_g(VDD * ties[p])}"
        if line is None and after_ties is not None:
            line = after_ties(p, net)
        if line is None:
            raise IndependentError(f"{case.cell}: no source for input pin {p} (bench "
                                   f"specification, section 5.2, as {type(case).__name__} gives it)")
        out.append(line)
    return out


def input_sources(case: CellCase, ports: list[str], family: str, pin: str | None = None) -> list[str]:
    """Sources of every input port: the clock, D, the ties, the complement pins and, for an
    asynchronous arc, its pin (family "clock", "async" or "strike"). Sources a run alters
    are PWL (timing) or DC (D and complement pins of strike and async runs); their first
    values are placeholders, every run sets its own."""
    def source(p, net):
        if p == case.clock_pin:
            idle = 0.0 if case.active == "rising" else VDD
            if family == "strike":
                a, b = (0.0, VDD) if case.active == "rising" else (VDD, 0.0)
                return f"V{net} {net} 0 PULSE({_g(a)} {_g(b)} {MORE_CLOCK_TD} 50p 50p 1.95n 4n)"
            return f"V{net} {net} 0 PWL(0 {_g(idle)} 1 {_g(idle)})"
        if p == "D":
            return f"VD d 0 PWL(0 0 1 0)" if family == "clock" else "VD d 0 0"
        if p == pin:
            return f"V{net} {net} 0 PWL(0 {_g(VDD)} 1 {_g(VDD)})"
        return None

    def complement(p, net):
        if p in case.complement:
            return (f"V{net} {net} 0 PWL(0 {_g(VDD)} 1 {_g(VDD)})" if family == "clock"
                    else f"V{net} {net} 0 {_g(VDD)}")
        return None
    return pin_sources(case, ports, case.outputs, source, complement)


def case_circuit(case: CellCase, ports: list[str], subckt: str, family: str,
                 pin: str | None = None, extra_ports: list[str] = ()) -> str:
    missing = [p for p in ("D", case.clock_pin, *case.outputs) if p not in ports]
    if missing:
        raise IndependentError(f"{case.cell}: kit ports {' '.join(ports)} lack {' '.join(missing)}")
    lines = input_sources(case, ports, family, pin)
    lines.append(f"X1 {' '.join(p.lower() for p in ports)} {' '.join(extra_ports)} {subckt}".replace("  ", " "))
    lines.append(f"CL q 0 {_g(OUTPUT_LOAD_F)}")
    lines += [f"CL{p.lower()} {p.lower()} 0 {_g(OUTPUT_LOAD_F)}" for p in case.outputs[1:]]
    return "\n".join(lines)


def _pwl(points: list[tuple]) -> str:
    ts = [t for t, _ in points]
    if any(b <= a for a, b in zip(ts, ts[1:])):
        raise IndependentError(f"PWL times not increasing: {ts}")
    return " ".join(f"{_g(t)} {_g(v)}" for t, v in points)


@dataclass
class ControlRun:
    """One transient of a .control deck: its lines, its measurement names, what it is."""
    kind: str               # "clock", "async", "strike"
    label: str
    block: str
    names: list
    points: float           # tstop / tmax, to order the decks
    key: tuple = ()
    meta: dict = field(default_factory=dict)


def settle_s(case: CellCase, kit: dict, arcs: list[str], tr_ns: float, ld_pf: float) -> float:
    """Time from the start of an input ramp's end for Q to settle: 0.5 ns + the kit's
    delay + 3 x its transition at the point, the largest over the arcs' tables (the
    check of Q's levels in each run shows whether it did)."""
    worst = 0.0
    for arc in arcs:
        t = kit[arc]
        for edge in ("rise", "fall"):
            d, s = NAMES[(edge, "delay")], NAMES[(edge, "transition")]
            if d in t and s in t:
                a, b = t[d].at(tr_ns, ld_pf), t[s].at(tr_ns, ld_pf)
                if a is None or b is None:
                    raise IndependentError(f"{case.cell} {arc}: ({tr_ns} ns, {ld_pf} pF) is not on "
                                           "the kit's table grid")
                worst = max(worst, (a + SETTLE_TRANSITIONS * b) * 1e-9)
    return SETTLE_MARGIN_S + worst


def step_s(kit_arc: dict, tr_ns: float, ld_pf: float) -> float:
    """Largest time step of a timing run: 1 ps where the kit's least output transition
    of the arc at that point is below 40 ps, else 2 ps (MORE_TMAX_FAST)."""
    trans = [kit_arc[n].at(tr_ns, ld_pf) for n in ("rise_transition", "fall_transition") if n in kit_arc]
    if not trans or any(x is None for x in trans):
        raise IndependentError(f"({tr_ns} ns, {ld_pf} pF): no transition of the kit's table")
    return MORE_TMAX_FAST if min(trans) < FAST_TRANSITION_NS else MORE_TMAX


def _v(th: dict, name: str) -> str:
    return _g(th[name] / 100 * VDD)


def two_edge_levels(th: dict) -> dict:
    """The output thresholds and slew levels (V) of both output edges, for the runs whose
    output rises and then falls (clock_arc_run.sp, comb_arc_run.sp)."""
    return {"V_OUT_RISE": _v(th, "output_threshold_pct_rise"), "V_OUT_FALL": _v(th, "output_threshold_pct_fall"),
            "V_LO_RISE": _v(th, "slew_lower_threshold_pct_rise"), "V_HI_RISE": _v(th, "slew_upper_threshold_pct_rise"),
            "V_LO_FALL": _v(th, "slew_lower_threshold_pct_fall"), "V_HI_FALL": _v(th, "slew_upper_threshold_pct_fall")}


TWO_EDGE_MEAS = ("drise", "dfall", "trise", "tfall", "qa", "qb", "qz")


def clock_arc_run(case: CellCase, label: str, tr_ns: float, ld_pf: float, th: dict, kit: dict,
                  key: tuple) -> ControlRun:
    """clock_arc_run.sp for one point of the clock arc: edge A (Q rises), edge B (Q falls)."""
    edge = "rise" if case.active == "rising" else "fall"
    r = full_ramp_s(tr_ns, th, edge)
    s = settle_s(case, kit, [case.clock_arc], tr_ns, ld_pf)
    f = D_RAMP_S
    idle, act = (0.0, VDD) if case.active == "rising" else (VDD, 0.0)
    ti0, ti1 = T_INIT_S, T_INIT_S + 0.5e-9
    td1 = ti1 + f + 0.05e-9
    ta0 = max(ti0 + f + s, td1 + f + 1e-9)
    ta1 = ta0 + r + s
    td2 = ta1 + f + 0.05e-9
    tb0 = td2 + f + 1e-9
    tstop = tb0 + r + s
    clk = _pwl([(0, idle), (ti0, idle), (ti0 + f, act), (ti1, act), (ti1 + f, idle), (ta0, idle),
                (ta0 + r, act), (ta1, act), (ta1 + f, idle), (tb0, idle), (tb0 + r, act)])
    d = [(0, 0.0), (td1, 0.0), (td1 + f, VDD), (td2, VDD), (td2 + f, 0.0)]
    comp = "\n".join(f"alter @v{p.lower()}[pwl] = [ {_pwl([(t, VDD - v) for t, v in d])} ]"
                     for p in case.complement) or "* no complement pin"
    tmax = step_s(kit[case.clock_arc], tr_ns, ld_pf)
    v = {"K": label, "ARC": case.clock_arc, "TR_NS": _g(tr_ns), "RAMP": _g(r), "LOAD_F": _g(ld_pf * 1e-12),
         "CLOCK": case.clock_pin, "CLOCK_NET": case.clock_pin.lower(), "T_INIT": _g(ti0),
         "T_D_UP": _g(td1), "TA0": _g(ta0), "TB0": _g(tb0), "CLOCK_PWL": clk, "D_PWL": _pwl(d),
         "COMPLEMENT_ALTERS": comp, "TSTOP": _g(tstop), "T_END": _g(tstop - 1e-12), "TMAX": _g(tmax),
         "ACTIVE": "RISE" if case.active == "rising" else "FALL",
         "V_IN": _v(th, f"input_threshold_pct_{edge}"), **two_edge_levels(th)}
    block = fill(case_text("clock_arc_run.sp"), v, f"clock_arc_run.sp ({case.short} {label})")
    names = [f"{n}_{label}" for n in TWO_EDGE_MEAS]
    return ControlRun("clock", label, block, names, tstop / tmax, key,
                      {"th": th, "tstop": tstop, "tmax": tmax, "ta0": ta0, "tb0": tb0})


def async_arc_run(case: CellCase, arc: AsyncArc, label: str, tr_ns: float, ld_pf: float, th: dict,
                  kit: dict, key: tuple) -> ControlRun:
    """async_arc_run.sp for one point of an asynchronous arc: D and an active clock edge
    set Q to the level the arc moves it from, the clock stays idle, the pin falls."""
    r = full_ramp_s(tr_ns, th, "fall")
    s = settle_s(case, kit, [case.clock_arc, arc.arc], tr_ns, ld_pf)
    f = D_RAMP_S
    idle, act = (0.0, VDD) if case.active == "rising" else (VDD, 0.0)
    ti0, ti1 = T_INIT_S, T_INIT_S + 0.5e-9
    tp0 = max(ti0 + f + s, ti1 + f + 0.5e-9)
    tstop = tp0 + r + s
    d_level = VDD if arc.q_edge == "fall" else 0.0
    clk = _pwl([(0, idle), (ti0, idle), (ti0 + f, act), (ti1, act), (ti1 + f, idle)])
    pin = _pwl([(0, VDD), (tp0, VDD), (tp0 + r, 0.0)])
    comp = "\n".join(f"alter v{p.lower()} dc = {_g(VDD - d_level)}" for p in case.complement) \
        or "* no complement pin"
    tmax = step_s(kit[arc.arc], tr_ns, ld_pf)
    e = arc.q_edge
    v_from, v_to = ((_v(th, "slew_upper_threshold_pct_fall"), _v(th, "slew_lower_threshold_pct_fall"))
                    if e == "fall" else
                    (_v(th, "slew_lower_threshold_pct_rise"), _v(th, "slew_upper_threshold_pct_rise")))
    v = {"K": label, "ARC": arc.arc, "TIMING_TYPE": arc.timing_type, "TR_NS": _g(tr_ns), "RAMP": _g(r),
         "LOAD_F": _g(ld_pf * 1e-12), "D_LEVEL": _g(d_level), "CLOCK": case.clock_pin,
         "CLOCK_NET": case.clock_pin.lower(), "T_INIT": _g(ti0), "PIN": arc.pin,
         "PIN_NET": arc.pin.lower(), "TP0": _g(tp0), "Q_EDGE": e, "CLOCK_PWL": clk, "PIN_PWL": pin,
         "COMPLEMENT_ALTERS": comp, "TSTOP": _g(tstop), "T_END": _g(tstop - 1e-12), "TMAX": _g(tmax),
         "V_IN": _v(th, "input_threshold_pct_fall"), "V_OUT": _v(th, f"output_threshold_pct_{e}"),
         "Q_EDGE_KW": "FALL" if e == "fall" else "RISE", "V_FROM": v_from, "V_TO": v_to}
    block = fill(case_text("async_arc_run.sp"), v, f"async_arc_run.sp ({case.short} {label})")
    names = [f"{n}_{label}" for n in ("d", "t", "qa", "qz")]
    return ControlRun("async", label, block, names, tstop / tmax, key,
                      {"th": th, "arc": arc, "tstop": tstop, "tmax": tmax, "tp0": tp0})


def _settled(v: float, level: int) -> bool:
    return v > (1 - SETTLED_FRACTION) * VDD if level else v < SETTLED_FRACTION * VDD


def control_timing_values(meas: dict, run: ControlRun) -> dict:
    """The run's table figures (ns; transitions divided by the derating), once Q is seen
    settled before each measured edge and at the end; else IndependentError."""
    k, d = run.label, run.meta["th"]["slew_derate_from_library"]
    if run.kind == "clock":
        levels = (("qa", 0, "before edge A"), ("qb", 1, "before edge B"), ("qz", 0, "at the stop time"))
    else:
        q0 = 1 if run.meta["arc"].q_edge == "fall" else 0
        levels = (("qa", q0, "before the pin falls"), ("qz", 1 - q0, "at the stop time"))
    for name, level, when in levels:
        x = meas[f"{name}_{k}"]
        if not _settled(x, level):
            raise IndependentError(f"timing run {k}: Q {x:.4f} V {when}, not within "
                                   f"{SETTLED_FRACTION:.0%} of {level * VDD:g} V: not settled")
    if run.kind == "clock":
        return {"cell_rise": meas[f"drise_{k}"] * 1e9, "cell_fall": meas[f"dfall_{k}"] * 1e9,
                "rise_transition": meas[f"trise_{k}"] * 1e9 / d,
                "fall_transition": meas[f"tfall_{k}"] * 1e9 / d}
    a = run.meta["arc"]
    delay, trans = a.tables
    return {delay: meas[f"d_{k}"] * 1e9, trans: meas[f"t_{k}"] * 1e9 / d}


def strike_values(node_index: dict, c: Copy) -> dict:
    """The values of a strike run's template common to every cell: the strike, its
    amplitude, and one alter per strike source of the deck (the struck one, I, to its
    amplitude, the others to 0)."""
    amp = c.q_fc * 1e-15 / (TAU_F - TAU_R) * (1 if c.push else -1)
    i = node_index[c.node]
    alters = "\n".join(f"alter @i{j}[exp] = [ 0 {amp if j == i else 0:.9g} {_g(c.t0)} 5p {_g(c.t0)} 50p ]"
                       for j in sorted(node_index.values()))
    return {"K": c.label, "LATCH": c.latch, "NODE": c.node, "STATE": c.state, "PHASE": c.phase,
            "T0": _g(c.t0), "Q_FC": _g(c.q_fc), "DIRECTION": "pushed in" if c.push else "pulled out",
            "AMP": f"{amp:.9g}", "SOURCE_ALTERS": alters, "I": i,
            "D_LEVEL": _g(VDD if c.state == 1 else 0.0)}


def strike_run(case: CellCase, node_index: dict, c: Copy) -> ControlRun:
    """strike_run.sp: one strike, every strike source of the deck set (the struck one to
    its amplitude, the others to 0)."""
    d_level = VDD if c.state == 1 else 0.0
    comp = "\n".join(f"alter v{p.lower()} dc = {_g(VDD - d_level)}" for p in case.complement) \
        or "* no complement pin"
    v = {**strike_values(node_index, c), "COMPLEMENT_ALTERS": comp, "TSTOP": _g(MORE_STRIKE_STOP_S),
         "CLOCK_NET": case.clock_pin.lower(), "V_HALF": _g(VDD / 2), "N_EDGE": MORE_SAMPLE_EDGE,
         "ACTIVE": "RISE" if case.active == "rising" else "FALL"}
    block = fill(case_text("strike_run.sp"), v, f"strike_run.sp ({case.short} {c.label})")
    return ControlRun("strike", c.label, block, [f"{n}_{c.label}" for n in ("vn", "vq", "qi")],
                      MORE_STRIKE_STOP_S / STRIKE_TMAX_S, (c.node, c.state, c.phase), {"copy": c})


def strike_circuit(case: CellCase, ports: list[str], subckt: str, node_index: dict,
                   circuit=None) -> str:
    """The strike deck's circuit: `circuit` (case_circuit unless given) of family "strike"
    with the struck nodes as extra ports, and a strike source at each of them."""
    nodes = sorted(node_index, key=node_index.get)
    lines = [(circuit or case_circuit)(case, ports, subckt, "strike",
                                       extra_ports=[f"sn{node_index[n]}" for n in nodes])]
    for n in nodes:
        i = node_index[n]
        lines += [f"* strike source at {n}: i(vs{i}) is minus the current pushed into the node",
                  f"VS{i} sn{i} m{i} 0", f"I{i} 0 m{i} EXP(0 0 1n 5p 1n 50p)"]
    return "\n".join(lines)


def control_deck(case: CellCase, purpose: str, model_set: str, wrapped: Path, circuit: str,
                 runs: list[ControlRun]) -> str:
    v = dict(common_values(model_set, wrapped))
    v.update({"PURPOSE": purpose, "CELL": case.cell, "CIRCUIT": circuit,
              "RUNS": "\n\n".join(r.block for r in runs), "END_MARK": CONTROL_END})
    return fill(case_text("control_head.sp"), v, f"control deck {case.short}: {purpose}")


def strike_from(meas: dict, c: Copy) -> Strike:
    return Strike(q_fc=c.q_fc, push=c.push, state=c.state, vq=meas[f"vq_{c.label}"],
                  vn=meas[f"vn_{c.label}"], injected_fc=-meas[f"qi_{c.label}"] * 1e15)


# -- which report rows are checked ---------------------------------------------------------

def case_rows(report: dict, cell: str) -> list[dict]:
    return [r for r in report["strikes"] if r["cell"] == cell and r["corner"] == CORNER
            and r["view"] == "extracted" and r["option_set"] == "default" and r["sample"] is None]


def least_per_state(rows: list[dict], cell: str) -> dict:
    """{stored state: the upset row of least Qcrit in that state}."""
    out = {}
    for state in (0, 1):
        up = [r for r in rows if r["status"] == "upset" and r["state"] == state]
        if not up:
            raise IndependentError(f"report: no upset strike of {cell} in stored state {state}")
        out[state] = least(up)
    return out


def more_sanity_rows(report: dict, view: str | None = None, cells: dict | None = None) -> list[dict]:
    """The report's deck_sanity rows of the four cells (of `cells`, if given) at CORNER (of
    `view`, if given)."""
    return _cells_rows(report["deck_sanity"], view, cells)


def more_summary_rows(report: dict, view: str | None = None, cells: dict | None = None) -> list[dict]:
    """The same for the deck_sanity_summary rows."""
    return _cells_rows(report["deck_sanity_summary"], view, cells)


def _cells_rows(rows: list[dict], view: str | None, cells: dict | None) -> list[dict]:
    cells = MORE_BY_CELL if cells is None else cells
    return [r for r in rows if r.get("cell") in cells
            and r.get("corner") == CORNER and (view is None or r.get("view") == view)]


def _by_cell_arc(rows: list[dict], out: list[str], what: str, cells: dict | None = None) -> dict:
    """Rows grouped by (cell, arc); `cells` ({cell: case with .arcs}, MORE_BY_CELL if not
    given) names the checked cells and their arcs; a row of another is one problem."""
    cells = MORE_BY_CELL if cells is None else cells
    groups: dict[tuple, list] = {}
    for r in rows:
        c, a = r.get("cell"), r.get("arc")
        if c not in cells or a not in cells[c].arcs:
            out.append(f"{what} row of cell {c!r}, arc {a!r}: not an arc of the checked cells")
            continue
        groups.setdefault((c, a), []).append(r)
    return groups


def more_sanity_problems(rows: list[dict], own: dict, kit: dict, rel: float = TIMING_REL,
                         cells: dict | None = None) -> list[str]:
    """deck_sanity rows of the four cells (of `cells`, if given), per cell and arc against
    that arc's kit tables and the own runs (own: {(cell, arc): {(model_set, view, tr, ld):
    values}}). One problem per row; a row of a cell or arc not checked here is one problem."""
    out: list[str] = []
    for (c, a), rs in sorted(_by_cell_arc(rows, out, "deck sanity", cells).items()):
        out += sanity_row_problems(rs, own.get((c, a), {}), kit[c][a], rel, cell=c, arc=a)
    return out


def more_coverage_problems(rows: list[dict], kit: dict, cells: dict | None = None) -> list[str]:
    """Per cell (of the four, or of `cells`) and arc: every arc of the cell has rows; per
    model set and view 3 x 3 points with the table's corners, a row per table of the arc;
    both views."""
    out: list[str] = []
    groups = _by_cell_arc(rows, out, "deck sanity", cells)
    for c, case in (MORE_BY_CELL if cells is None else cells).items():
        for a in case.arcs:
            if (c, a) not in groups:
                out.append(f"deck sanity {c} {a}: no rows in the report")
                continue
            out += [f"{c} {a}: {p}" for p in sanity_coverage_problems(groups[(c, a)], kit[c][a])]
    return out


def more_own_errors(rows: list[dict], own: dict, kit: dict, cells: dict | None = None) -> dict:
    """{(cell, arc): own_sanity_errors of its rows}."""
    out: list[str] = []
    groups = _by_cell_arc(rows, out, "deck sanity", cells)
    if out:
        raise IndependentError("; ".join(out))
    return {(c, a): own_sanity_errors(rs, own.get((c, a), {}), kit[c][a]) for (c, a), rs in groups.items()}


UNDECIDED_RE = re.compile(r"(\S+) (\S+): summary \('(\w+)', '(\w+)', '(\w+)'\): independent median "
                          r"[0-9.]+% is within [0-9.]+% of the limit [0-9]+%: the verdict cannot be "
                          r"decided")
UNMET_TOML = Path(__file__).resolve().parents[1] / "unmet.toml"


def undecided_item(cell: str, view: str, arc: str, edge: str) -> str:
    """The item under which the list of unmet figures names an undecided summary check."""
    return (f"independent check of the deck-sanity summary, {cell} nominal, {view} view, "
            f"{arc} {edge}")


def listed_undecided() -> set:
    """Items of the list of unmet figures (unmet.toml, read here as TOML) that name an
    undecided summary check."""
    rows = tomllib.loads(UNMET_TOML.read_text())["unmet"]
    return {r["item"] for r in rows
            if r["item"].startswith("independent check of the deck-sanity summary, ")}


def test_undecided_pattern_matches_only_an_undecided_row():
    one = ("sky130_fd_sc_hd__edfxtp_1 CLK->Q: summary ('continuous', 'extracted', 'rise'): "
           "independent median 8.9700% is within 1.180% of the limit 10%: the verdict cannot be "
           "decided")
    m = UNDECIDED_RE.fullmatch(one)
    assert m and undecided_item(m[1], m[4], m[2], m[5]) == (
        "independent check of the deck-sanity summary, sky130_fd_sc_hd__edfxtp_1 nominal, "
        "extracted view, CLK->Q rise")
    # a second reason in the same row is not an undecided-only row
    assert UNDECIDED_RE.fullmatch(one.replace(": independent median", ": points 8, 9 delay points "
                                              "measured (9 needed); independent median")) is None
    assert UNDECIDED_RE.fullmatch(one + "; met True") is None


def more_summary_problems(summary: list[dict], rows: list[dict], own_errors: dict,
                          rel: float = TIMING_REL, cells: dict | None = None) -> list[str]:
    """deck_sanity_summary rows of the four cells (of `cells`, if given; the views the own
    runs cover), per cell and arc: summary_problems against their rows and own errors.
    Every (cell, arc) with own errors needs its rows."""
    out: list[str] = []
    groups = _by_cell_arc(summary, out, "summary", cells)
    row_groups = _by_cell_arc(rows, [], "deck sanity", cells)
    for g in sorted(set(own_errors) | set(groups)):
        if g not in own_errors:
            out.append(f"summary {g[0]} {g[1]}: no own runs for it")
            continue
        out += [f"{g[0]} {g[1]}: {p}" for p in summary_problems(groups.get(g, []), row_groups.get(g, []),
                                                                 own_errors[g], rel, cell=g[0], arc=g[1])]
    return out


# -- the fixture -----------------------------------------------------------------------------

@dataclass
class OwnRuns:
    """Every own run of a set of cells (run_own_cells)."""
    run_dir: Path
    nodes: dict = field(default_factory=dict)       # cell -> {name: Node}
    ports: dict = field(default_factory=dict)       # cell -> kit ports
    extracted: dict = field(default_factory=dict)   # cell -> own extraction
    kit: dict = field(default_factory=dict)         # cell -> {arc: {table: Table}}
    kit_th: dict = field(default_factory=dict)
    sanity: dict = field(default_factory=dict)      # (cell, arc) -> {(ms, view, tr, ld): values}
    timing_missing: list = field(default_factory=list)   # why timing runs were not made (strict=False)
    strikes: dict = field(default_factory=dict)     # (cell, label) -> Strike
    struck: dict = field(default_factory=dict)      # (cell, label) -> (report row or None, Copy)
    checked: dict = field(default_factory=dict)     # cell -> {state: report row}
    planted: dict = field(default_factory=dict)     # cell -> {name: (report row, planted fC)}
    seconds: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)        # (deck, seconds, transients)
    procs: int = 0


@dataclass
class More(OwnRuns):
    """The own runs of the four flip-flops (run_more)."""


@dataclass(frozen=True)
class OwnDecks:
    """How run_own_cells makes the runs of one family of cases (CellCase here)."""
    nodes: Callable             # (case) -> {name: Node}
    strike_t0: Callable         # (case, Node, phase) -> the strike instant (s)
    strike_run: Callable        # (case, node_index, Copy) -> ControlRun
    strike_circuit: Callable    # (case, ports, subckt, node_index) -> circuit lines
    kit_tables: Callable        # (kit Liberty, case, where) -> {arc: {table name: Table}}
    timing_run: Callable        # (case, arc, label, tr_ns, ld_pf, thresholds, kit tables, key) -> ControlRun
    timing_circuit: Callable    # (case, ports, subckt, arc) -> circuit lines
    plan: Callable              # (OwnRuns, case, rows, per_state, worst, other) -> strike plan


def case_text(name: str) -> str:
    return case(name)


@pytest.fixture(scope="module")
def five(request, tmp_path_factory) -> Product:
    """The product's report for the five flip-flops, read as a user would: `report
    --format json` of the `flops` workspace of tests/conftest.py (of `measured` where
    conftest defines no `flops`). The written Liberty of the four cells is not checked
    here."""
    try:
        ws = request.getfixturevalue("flops")
    except pytest.FixtureLookupError:
        ws = request.getfixturevalue("measured")
    return product_of(ws, tmp_path_factory.mktemp("independent-five"), lib=False)


@pytest.fixture(scope="module")
def more(five, tmp_path_factory) -> More:
    return run_more(five.report, tmp_path_factory.mktemp("independent-more").resolve())


def qcrit_plan(per_state: dict, planted: dict) -> list:
    """Strikes at 0.97 x and 1.03 x of each stored state's least Qcrit (labels b<state>,
    a<state>) and of each planted figure {name: (report row, fC)} (pb_<name>, pa_<name>),
    each as (report row, node, state, phase, fC, label)."""
    plan = []
    for s, r in per_state.items():
        plan += [(r, r["node"], s, r["phase"], (1 - QCRIT_MARGIN) * r["qcrit_fc"], f"b{s}"),
                 (r, r["node"], s, r["phase"], (1 + QCRIT_MARGIN) * r["qcrit_fc"], f"a{s}")]
    for name, (r, q) in planted.items():
        plan += [(r, r["node"], r["state"], r["phase"], (1 - QCRIT_MARGIN) * q, f"pb_{name}"),
                 (r, r["node"], r["state"], r["phase"], (1 + QCRIT_MARGIN) * q, f"pa_{name}")]
    return plan


def strike_job(m: OwnRuns, decks: OwnDecks, case, plan: list) -> tuple:
    """The strike deck of `case`: the own extraction with every struck node as a port, one
    run per entry (report row or None, node, state, phase, fC, label) of `plan`; each run's
    row and Copy go into m.struck."""
    c = case.cell
    struck_nodes = sorted({p[1] for p in plan})
    node_index = {n: i for i, n in enumerate(struck_nodes)}
    wrapped = m.run_dir / "netlists" / f"{case.short}_extracted.sp"
    wrapped.parent.mkdir(exist_ok=True)
    wrapped.write_text(wrap_cell_probed(m.extracted[c], c, f"ind_{case.short}", struck_nodes, m.ports[c]))
    runs = []
    for r, node, s, ph, q, label in plan:
        n = m.nodes[c][node]
        cp = Copy(label, node, n.latch, s, ph, decks.strike_t0(case, n, ph), q, n.holds(s) == 0)
        m.struck[(c, label)] = (r, cp)
        runs.append(decks.strike_run(case, node_index, cp))
    circuit = decks.strike_circuit(case, m.ports[c], f"ind_{case.short}_probed", node_index)
    deck = control_deck(case, "Qcrit strikes (bench specification, sections 5.1 to 5.4)",
                        STRIKE_MODEL_SET, wrapped, circuit, runs)
    return (case, "strike", runs, f"{case.short}_strike", deck)


def sanity_points(rows: list[dict], cells: dict) -> tuple[dict, list, list]:
    """From deck_sanity rows of `cells`: {(cell, arc, model set): {(tr, ld)}}; a message
    per row of an arc its cell has not (left out of the points); a message per arc of
    the cells without rows."""
    points: dict[tuple, set] = {}
    others = []
    for r in rows:
        c, a = r["cell"], r.get("arc")
        if a not in cells[c].arcs:
            others.append(f"report: deck_sanity arc {a!r} is not an arc of {c}")
            continue
        points.setdefault((c, a, r["model_set"]), set()).add((r["input_transition_ns"], r["load_pf"]))
    missing = [f"report: no extracted deck_sanity rows of {case.cell} {a}"
               for case in cells.values() for a in case.arcs
               if not any(k[:2] == (case.cell, a) for k in points)]
    return points, others, missing


def timing_job(m: OwnRuns, decks: OwnDecks, case, arc: str, model_set: str, pts: set) -> tuple:
    """The timing deck of one arc of `case` and one model set: the own extraction, a run
    per point (tr, ld) of `pts`."""
    c = case.cell
    wrapped = m.run_dir / "netlists" / f"{case.short}_timing.sp"
    if not wrapped.exists():
        wrapped.write_text(wrap_cell(m.extracted[c], c, f"ind_{case.short}", [], m.ports[c])[0])
    runs = [decks.timing_run(case, arc, f"p{i}", tr, ld, m.kit_th, m.kit[c], (model_set, "extracted", tr, ld))
            for i, (tr, ld) in enumerate(sorted(pts))]
    circuit = decks.timing_circuit(case, m.ports[c], f"ind_{case.short}", arc)
    deck = control_deck(case, f"deck sanity of {arc} (bench specification, section 8.2)",
                        model_set, wrapped, circuit, runs)
    return ((case, arc), "timing", runs, f"{case.short}_{arc.split('->')[0].lower()}_{model_set}", deck)


def run_own_cells(cls, rep: dict, base: Path, cases: tuple, decks: OwnDecks, strikes: bool = True,
                  timing: bool = True, strict: bool = True) -> OwnRuns:
    """Every own run of `cases` for the report `rep`, in run folders under `base`, as a
    `cls` (an OwnRuns): per case its own extraction and node list, its report strikes
    (each of the own model set and of a node of the own list, a stored state without an
    upset raises) and one strike deck of the runs `decks.plan` lists; then, in the same
    pool of ngspice processes, one timing deck per cell, arc and model set of the report's
    extracted deck_sanity rows, a run per point. Strike and timing decks both, except in
    development runs (`strikes`, `timing`). `strict`: a deck_sanity row of an arc its cell
    has not, or (with `timing`) an arc without rows, raises; else the first is left to the
    row checks and the second goes into m.timing_missing."""
    t_start = time.monotonic()
    kit_thread = kit_cells_background()
    m = cls(run_dir=base, procs=ngspice_procs())
    kit_path = kit_liberty()
    kit_text = kit_path.read_text(errors="replace")
    m.kit_th = header_thresholds(parse_liberty_text(liberty_header_text(kit_text, str(kit_path)),
                                                    f"{kit_path} (header)"), f"{kit_path} (header)")
    cells = {case.cell: case for case in cases}

    # own extractions, node lists, strike decks
    t0 = time.monotonic()
    strike_jobs = []
    for case in cases:
        c = case.cell
        m.nodes[c] = decks.nodes(case)
        m.ports[c] = subckt_of(kit_netlist(), c)[0]
        m.extracted[c] = run_magic_extraction(base / "magic" / case.short, c)
        rows = case_rows(rep, c)
        for r in rows:
            if r.get("model_set") != STRIKE_MODEL_SET:
                raise IndependentError(f"{c} strike {strike_key(r)}: model set {r.get('model_set')!r}, "
                                       f"the own strikes use {STRIKE_MODEL_SET!r}")
            if r["node"] not in m.nodes[c]:
                raise IndependentError(f"{c} strike {strike_key(r)}: node not in the own node list")
        per_state = least_per_state(rows, c)
        worst = least(list(per_state.values()))
        m.checked[c] = per_state
        job = strike_job(m, decks, case, decks.plan(m, case, rows, per_state, worst,
                                                    per_state[1 - worst["state"]]))
        if strikes:
            strike_jobs.append(job)
    t_prep = time.monotonic() - t0

    def go(job):
        _, _, runs, folder, deck = job
        t = time.monotonic()
        meas = run_ngspice(deck, base / "runs" / folder, [n for r in runs for n in r.names],
                           end_mark=CONTROL_END)
        return meas, time.monotonic() - t

    t0 = time.monotonic()
    with ThreadPoolExecutor(m.procs) as pool:
        futures = [(j, pool.submit(go, j)) for j in strike_jobs]
        # the kit's tables are needed for the timing runs' waits and steps
        kit_thread.join()
        kit_lib = kit_cells_lib()
        if header_thresholds(kit_lib, str(kit_path)) != m.kit_th:
            raise IndependentError(f"{kit_path}: the header read alone and in the whole file differ")
        for case in cases:
            m.kit[case.cell] = decks.kit_tables(kit_lib, case, str(kit_path))
        points, others, missing = sanity_points(more_sanity_rows(rep, "extracted", cells), cells)
        if not strict:
            m.timing_missing += missing
        elif others:
            raise IndependentError(others[0])
        elif timing and missing:
            raise IndependentError(missing[0])
        timing_jobs = [timing_job(m, decks, cells[c], a, ms, pts)
                       for (c, a, ms), pts in sorted(points.items() if timing else ())]
        timing_jobs.sort(key=lambda j: -sum(r.points for r in j[2]))
        futures += [(j, pool.submit(go, j)) for j in timing_jobs]
        for (who, kind, runs, folder, _), fut in futures:
            meas, secs = fut.result()
            m.runs.append((folder, secs, len(runs)))
            for r in runs:
                if kind == "strike":
                    m.strikes[(who.cell, r.label)] = strike_from(meas, r.meta["copy"])
                else:
                    case, a = who
                    m.sanity.setdefault((case.cell, a), {})[r.key] = control_timing_values(meas, r)
    m.seconds = {"prepare": t_prep, "ngspice": time.monotonic() - t0,
                 "fixture": time.monotonic() - t_start,
                 "ngspice_summed": sum(s for _, s, _ in m.runs)}
    return m


def more_plan(m: OwnRuns, case: CellCase, rows: list[dict], per_state: dict, worst: dict,
              other: dict) -> list:
    """Strikes of the least Qcrit of each stored state and of two planted figures: the
    worst row's times 2 and the other state's least halved (qcrit_plan)."""
    m.planted[case.cell] = {"times2": (worst, 2 * worst["qcrit_fc"]), "half": (other, 0.5 * other["qcrit_fc"])}
    return qcrit_plan(per_state, m.planted[case.cell])


def _async_arc(case: CellCase, arc: str):
    return next((x for x in case.async_arcs if x.arc == arc), None)


def more_timing_run(case: CellCase, arc: str, label: str, tr_ns: float, ld_pf: float, th: dict,
                    kit: dict, key: tuple) -> ControlRun:
    a = _async_arc(case, arc)
    if a is None:
        return clock_arc_run(case, label, tr_ns, ld_pf, th, kit, key)
    return async_arc_run(case, a, label, tr_ns, ld_pf, th, kit, key)


def more_timing_circuit(case: CellCase, ports: list[str], subckt: str, arc: str) -> str:
    a = _async_arc(case, arc)
    return case_circuit(case, ports, subckt, "clock" if a is None else "async",
                        pin=None if a is None else a.pin)


MORE_DECKS = OwnDecks(case_nodes, case_strike_t0, strike_run, strike_circuit, case_kit_tables,
                      more_timing_run, more_timing_circuit, more_plan)


def run_more(rep: dict, base: Path, strikes: bool = True, timing: bool = True) -> More:
    """Every own run of the four cells for the report `rep`, in run folders under `base`
    (strikes and timing both, except in development runs)."""
    m = run_own_cells(More, rep, base, MORE, MORE_DECKS, strikes, timing)
    _write_more_summary(m, rep)
    return m


def write_own_summary(m: OwnRuns, sanity_rows: list[dict], summary_rows: list[dict], strike_entry,
                      **extra) -> None:
    """The own figures of a run of run_own_cells, for docs/independent-checks.md
    (summary.json in its run folder): per deck_sanity row of `sanity_rows` the own table
    value and measurement beside the reported ones, per strike `strike_entry(report row or
    None, Copy)` and the own readings, `extra`, and `summary_rows`."""
    sanity = []
    for r in sanity_rows:
        c, a = r["cell"], r.get("arc")
        name = NAMES.get((r.get("edge"), r.get("quantity")))
        t = m.kit.get(c, {}).get(a, {}).get(name)
        table = t.at(r["input_transition_ns"], r["load_pf"]) if t else None
        meas = m.sanity.get((c, a), {}).get(sanity_key(r), {}).get(name)
        sanity.append({"cell": c, "arc": a, "edge": r.get("edge"), "quantity": r.get("quantity"),
                       "tr": r["input_transition_ns"], "ld": r["load_pf"], "own_table_ns": table,
                       "own_measured_ns": meas, "reported_measured_ns": r.get("measured_ns"),
                       "own_error": None if table is None or meas is None else (meas - table) / table,
                       "reported_error": r.get("error")})
    strikes = []
    for (c, label), st in sorted(m.strikes.items()):
        r, cp = m.struck[(c, label)]
        strikes.append({"cell": c, "label": label, **strike_entry(r, cp), "set_fc": st.q_fc,
                        "vq": st.vq, "vn": st.vn, "upset": st.upset, "injected_fc": st.injected_fc})
    out = {"seconds": m.seconds, "procs": m.procs, "runs": sorted(m.runs, key=lambda x: -x[1]),
           **extra, "sanity": sanity, "strikes": strikes, "summary": summary_rows}
    (m.run_dir / "summary.json").write_text(json.dumps(out, indent=1, default=str))


def _write_more_summary(m: More, rep: dict) -> None:
    write_own_summary(m, more_sanity_rows(rep, "extracted"), more_summary_rows(rep),
                      lambda r, cp: {"row": strike_key(r), "latch": r["latch"], "reported_fc": r["qcrit_fc"]})


def own_strike(m: OwnRuns, cell: str, label: str) -> Strike:
    return m.strikes[(cell, label)]


def own_qcrit_problems(m: OwnRuns, cells, replace: dict | None = None, name_latch: bool = True) -> list[str]:
    """Every checked row of `cells` (per cell, the least Qcrit of each stored state) against
    its own strikes at 0.97 x and 1.03 x; `replace` {(cell, state): (figure, below label,
    above label)} puts a planted figure, with the strikes made for it, in a row's place.
    A problem names the cell, the row's latch (with `name_latch`), node, state and phase."""
    out = []
    for c in cells:
        for s, r in sorted(m.checked[c].items()):
            q, b, a = (replace or {}).get((c, s), (r["qcrit_fc"], f"b{s}", f"a{s}"))
            latch = f"{r['latch']} " if name_latch else ""
            out += qcrit_problems(f"{c} {latch}{r['node']} state {s} {r['phase']}", q,
                                  own_strike(m, c, b), own_strike(m, c, a))
    return out


def more_qcrit_problems(m: More, cells=None, replace: dict | None = None) -> list[str]:
    return own_qcrit_problems(m, cells or MORE_BY_CELL, replace)


# -- checks of the own runs of a set of cells (the test_more_* tests here and the tests of
#    tests/test_independent_latches.py) ------------------------------------------------------

def check_own_extractions(extracted: dict) -> None:
    """Each own Magic run ({cell: netlist}) ran the module's script in batch mode and wrote
    a netlist with the kit's ports and number of devices, ad/as/pd/ps on every device,
    wiring capacitors and no resistors (extraction_problems)."""
    problems = []
    for c, path in extracted.items():
        problems += extraction_problems(path, c, kit_netlist())
        log = (path.parent / "magic.log").read_text()
        assert "-dnull -noconsole -rcfile" in log and "extract_cell.tcl" in log, c
    agree(problems)


def check_nodes_in_netlists(m: OwnRuns) -> None:
    """Every node of each cell's own list is a net of the kit netlist and of the own
    extraction."""
    for c, nodes in m.nodes.items():
        for path in (kit_netlist(), m.extracted[c]):
            _, body = subckt_of(path, c)
            nets = {n for line in body for n in element_nets(line)}
            assert set(nodes) <= nets, (c, path, sorted(set(nodes) - nets))


def report_node_list_problems(report: dict, nodes: dict) -> list[str]:
    """node_list_problems of each cell's report strikes against its own list ({cell: {name:
    Node}}), each problem named by its cell."""
    out = []
    for c, cell_nodes in nodes.items():
        out += [f"{c}: {p}" for p in node_list_problems(case_rows(report, c), cell_nodes)]
    return out


def check_node_list_planted(report: dict, nodes: dict, relabel, a: str, b: str) -> None:
    """Per cell: every report row relabelled by `relabel` (a problem per row), one row gone,
    one row twice (one problem each); a row of cell `a` given to cell `b` (one problem:
    its node is not in b's list)."""
    for c, cell_nodes in nodes.items():
        rows = case_rows(report, c)
        assert len(node_list_problems([relabel(r) for r in rows], cell_nodes)) == len(rows), c
        assert len(node_list_problems(rows[1:], cell_nodes)) == 1, c
        assert len(node_list_problems(rows + rows[:1], cell_nodes)) == 1, c
    moved = case_rows(report, b) + case_rows(report, a)[:1]
    assert len(node_list_problems(moved, nodes[b])) == 1


def check_node_levels(m: OwnRuns) -> None:
    """At the strike instant every struck node sits at the level its node list gives it
    for the stored state, so each strike pushes into a 0 or pulls out of a 1."""
    for (c, label), st in sorted(m.strikes.items()):
        _, cp = m.struck[(c, label)]
        want = m.nodes[c][cp.node].holds(cp.state)
        ok = st.vn > 0.8 * VDD if want else st.vn < 0.2 * VDD
        assert ok, f"{c} {cp.node} state {cp.state} {cp.phase} ({label}): {st.vn:.3f} V at t0, expected {want}"
        assert st.push == (want == 0)


def check_least_qcrit(m: OwnRuns, problems) -> None:
    """Both stored states of each cell are checked, and `problems(m)` (own_qcrit_problems
    of the cells) is empty."""
    for c, rows in m.checked.items():
        assert set(rows) == {0, 1}, c
    agree(problems(m))


def check_worst_planted(report: dict, strikes: list[dict], worst: list[dict], cells, a: str,
                        b: str) -> None:
    """Per cell of `cells`: its extracted-view worst entry given the row of its greatest
    upset Qcrit (one problem, naming "greatest" and the cell); cell `a`'s worst entry
    given to cell `b` (one problem)."""
    for c in cells:
        i = next(k for k, w in enumerate(worst) if w["cell"] == c and w["view"] == "extracted")
        hi = greatest([r for r in case_rows(report, c) if r["status"] == "upset"])
        planted = [dict(w, node=hi["node"], state=hi["state"], phase=hi["phase"], qcrit_fc=hi["qcrit_fc"])
                   if k == i else w for k, w in enumerate(worst)]
        p = worst_problems(strikes, planted)
        assert len(p) == 1 and "greatest" in p[0] and c in p[0], p
    wa = next(w for w in worst if w["cell"] == a and w["view"] == "extracted")
    moved = [dict(w, **{k: wa[k] for k in ("node", "state", "phase", "qcrit_fc")})
             if w["cell"] == b and w["view"] == "extracted" else w for w in worst]
    assert len(worst_problems(strikes, moved)) == 1


def agree_but_listed_undecided(problems: list[str], listed: set) -> None:
    """A summary row whose only problem is an undecided verdict (the independent median too
    near the limit for the check's tolerance) is a miss of this check: it stands on the
    list of unmet figures by name and does not fail CI; any other problem fails, and so
    does a `listed` item that is decided now (it must leave the list)."""
    undecided = {}
    for prob in problems:
        m = UNDECIDED_RE.fullmatch(prob)
        if m:
            cell, arc, _ms, view, edge = m.groups()
            undecided[undecided_item(cell, view, arc, edge)] = prob
    agree([p for p in problems if p not in undecided.values()])
    print("\n".join(f"listed miss: {undecided[i]}" for i in sorted(undecided)))
    assert set(undecided) == listed, (sorted(undecided), sorted(listed))


def check_times2_and_edges_planted(rows: list[dict], problems) -> None:
    """Every row's measured_ns or table_ns times 2 (its error with it): a problem per row;
    every error times 2: a problem per row but at most 2 (an error of 0 stays 0); rise and
    fall swapped: a problem for at least half the rows."""
    n = len(rows)
    other = {"rise": "fall", "fall": "rise"}
    times2_meas = [dict(r, measured_ns=2 * r["measured_ns"], error=(2 * r["measured_ns"] - r["table_ns"]) / r["table_ns"])
                   for r in rows]
    times2_table = [dict(r, table_ns=2 * r["table_ns"], error=(r["measured_ns"] - 2 * r["table_ns"]) / (2 * r["table_ns"]))
                    for r in rows]
    assert len(problems(times2_meas)) == n
    assert len(problems(times2_table)) == n
    assert len(problems([dict(r, error=2 * r["error"]) for r in rows])) >= n - 2
    assert len(problems([dict(r, edge=other[r["edge"]]) for r in rows])) >= n // 2


def max_for_min_rows(rows: list[dict]) -> tuple[list[dict], int]:
    """The rows with the greatest input transition's rows given for the least and the
    other way, and how many rows that moved."""
    trs = sorted({r["input_transition_ns"] for r in rows})
    flip = {trs[0]: trs[-1], trs[-1]: trs[0]}
    return ([dict(r, input_transition_ns=flip.get(r["input_transition_ns"], r["input_transition_ns"]))
             for r in rows], sum(1 for r in rows if r["input_transition_ns"] in flip))


def assert_new_problems(problems, planted: list[dict], base: list[str], n: int) -> None:
    """`problems(planted)` has exactly n > 0 problems that `base` has not."""
    new = [x for x in problems(planted) if x not in base]
    assert len(new) == n > 0, new


def check_arc_rows_moved(rows: list[dict], base: list[str], problems, arc: str, to: str) -> None:
    """The rows of `arc` given to arc `to`: one problem more per row moved."""
    assert_new_problems(problems, [dict(r, arc=to) if r["arc"] == arc else r for r in rows], base,
                        sum(1 for r in rows if r["arc"] == arc))


def check_coverage_planted(all_rows: list[dict], coverage, arcs) -> None:
    """A row dropped, and the rows of each arc of `arcs` removed: coverage problems."""
    assert coverage(all_rows[1:]) != []
    for a in arcs:
        assert coverage([r for r in all_rows if r["arc"] != a]) != []


def one_sanity_row_wrong(rows: list[dict], base: list[str], problems) -> None:
    """one_row_wrong_of_several over the rows that agree alone, the new problem naming the
    row's cell, arc, model set, view, edge, quantity and input transition."""
    clean = [i for i, r in enumerate(rows) if not problems([r])]

    def names(r):
        return (f"{r['cell']} {r['arc']} {r['model_set']} extracted {r['edge']} {r['quantity']} "
                f"at {r['input_transition_ns']} ns")
    one_row_wrong_of_several(rows, clean, base, problems, names)


def check_summary_planted(summary: list[dict], problems) -> None:
    """Summary medians doubled, verdicts flipped: a problem per row; a row missing, the
    middle row's signed median wrong: one problem more each; rise and fall swapped: at
    least a problem per row."""
    n = len(summary)
    base = problems(summary)
    assert len(problems([dict(s, median_abs_error=2 * s["median_abs_error"]) for s in summary])) == n
    assert len(problems([dict(s, met=not s["met"]) for s in summary])) == n
    assert len(problems(summary[1:])) == len(base) + 1
    k = n // 2
    one = [dict(s, signed_median_error=2 * s["signed_median_error"] + 0.01) if i == k else s
           for i, s in enumerate(summary)]
    assert len(problems(one)) == len(base) + 1
    other = {"rise": "fall", "fall": "rise"}
    assert len(problems([dict(s, edge=other[s["edge"]]) for s in summary])) >= n


# ---------------------------------------------------------------------------------------
# 4. The four more flip-flops: extraction, node lists, Qcrit

def test_more_extractions_have_the_parasitics(more):
    """Each own Magic run (the one script, the kit's layout copied into its folder) wrote
    a netlist with the kit's ports and number of devices, ad/as/pd/ps on every device,
    wiring capacitors and no resistors (bench specification, section 8.1)."""
    check_own_extractions(more.extracted)
    assert set(more.extracted) == set(MORE_BY_CELL)


def test_more_node_lists_in_kit_netlist_and_extraction(more):
    check_nodes_in_netlists(more)


def test_more_report_strikes_use_the_node_lists(five, more):
    """Per cell, the report strikes each node of the own list in both states and phases,
    once, with the latch the list gives it (bench specification, section 5.3)."""
    agree(report_node_list_problems(five.report, more.nodes))


def test_more_node_list_problems_planted(five, more):
    """Master and slave swapped in every row, one row gone, one row twice; a row of one
    cell's node list given to another cell (its node is not in that list)."""
    check_node_list_planted(five.report, more.nodes,
                            lambda r: dict(r, latch={"master": "slave", "slave": "master"}[r["latch"]]),
                            MORE[0].cell, MORE[1].cell)


def test_more_node_levels_follow_the_node_lists(more):
    """At the strike instant every struck node sits at the level its node list gives it
    for the stored state, so each strike pushes into a 0 or pulls out of a 1."""
    assert len(more.strikes) == 8 * len(MORE)
    check_node_levels(more)


def test_more_qcrit_least_per_state_agree(more):
    """Per cell and stored state, the report's least Qcrit: no upset at 0.97 x, upset at
    1.03 x (own extraction, node list and decks), the injected charge within 0.5 %."""
    check_least_qcrit(more, more_qcrit_problems)


def test_more_qcrit_planted_rejected(more):
    """Per cell: the least Qcrit times 2 (an upset at 0.97 x of it: too high) and the other
    state's least Qcrit halved (no upset at 1.03 x of it: too low) are rejected; each
    planted among all the checked rows of the four cells gives exactly one problem."""
    for c in MORE_BY_CELL:
        (w, q2), (o, qh) = more.planted[c]["times2"], more.planted[c]["half"]
        p = qcrit_problems("times 2", q2, own_strike(more, c, "pb_times2"), own_strike(more, c, "pa_times2"))
        assert len(p) == 1 and "too high" in p[0], (c, p)
        p = qcrit_problems("half", qh, own_strike(more, c, "pb_half"), own_strike(more, c, "pa_half"))
        assert len(p) == 1 and "too low" in p[0], (c, p)
        base = more_qcrit_problems(more)
        for name, (r, q) in more.planted[c].items():
            got = more_qcrit_problems(more, replace={(c, r["state"]): (q, f"pb_{name}", f"pa_{name}")})
            new = [x for x in got if x not in base]
            assert len(got) == len(base) + 1 and len(new) == 1, (c, name, got)
            assert new[0].startswith(f"{c} {r['latch']} {r['node']} state {r['state']}"), new


def test_more_worst_is_least(five):
    """In the five-cell report, each cell's worst (per corner and view) is its upset strike
    of least Qcrit; planted worst entries (a cell's greatest Qcrit, another cell's worst)
    are rejected."""
    strikes, worst = five.report["strikes"], five.report["worst"]
    agree(worst_problems(strikes, worst))
    check_worst_planted(five.report, strikes, worst, MORE_BY_CELL, MORE[0].cell, MORE[2].cell)


def test_least_per_state_needs_both_states():
    rows = [_row(9.0, "n1", state=0), _row(12.0, "n2", state=0), _row(30.0, "n3", state=1),
            _row(None, "n4", state=1, status="no_upset_to_limit")]
    got = least_per_state(rows, "c")
    assert got[0]["node"] == "n1" and got[1]["node"] == "n3"
    assert least_per_state(list(reversed(rows)), "c") == got
    with pytest.raises(IndependentError, match="no upset strike of c in stored state 1"):
        least_per_state(rows[:2] + rows[3:], "c")


# ---------------------------------------------------------------------------------------
# 5. The four more flip-flops: deck sanity of every arc

def test_more_deck_sanity_coverage(five, more):
    """Per cell and arc (clock arc; RESET_B->Q of dfrtp_4 and dfbbn_1; SET_B->Q of
    dfbbn_1): 3 x 3 points with the kit table's corners per view, a row per table of the
    arc (four for the clock arc, two for an asynchronous arc), both views."""
    rows = more_sanity_rows(five.report)
    agree(more_coverage_problems(rows, more.kit))
    assert {(c, a) for c, a in more.sanity} == {(c.cell, a) for c in MORE for a in c.arcs}
    assert sum(len(v) for v in more.sanity.values()) == 9 * sum(len(c.arcs) for c in MORE)


def test_more_deck_sanity_rows_agree(five, more):
    """Every extracted-view deck_sanity row of the four cells: table_ns against the kit's
    table of its arc, measured_ns against the own run at that point (1 %), error against
    both."""
    rows = more_sanity_rows(five.report, "extracted")
    assert len(rows) == sum(len(MORE_BY_CELL[c].arc_tables_wanted(a)) * len(pts)
                            for (c, a), pts in more.sanity.items())
    agree(more_sanity_problems(rows, more.sanity, more.kit))


def test_more_deck_sanity_summary_agrees(five, more):
    """Each extracted-view summary row of the four cells (per cell, arc and edge) re-derived
    from the own figures: its points, medians, limit and verdict."""
    rows = more_sanity_rows(five.report, "extracted")
    own = more_own_errors(rows, more.sanity, more.kit)
    summary = more_summary_rows(five.report, "extracted")
    assert len(summary) == sum(len(v) for v in own.values()) == 2 * len(MORE) + 3
    agree_but_listed_undecided(more_summary_problems(summary, rows, own), listed_undecided())


def test_more_deck_sanity_planted_rejected(five, more):
    """Planted in the four cells' extracted rows: every measured_ns, table_ns or error times
    2; rise and fall swapped; the greatest input transition's rows given for the least;
    an asynchronous arc's rows given to the other arc or to the clock arc; a row dropped,
    an arc's rows removed (coverage); one row's measured_ns, table_ns or error wrong among
    all (exactly one problem more, naming the row)."""
    rows = more_sanity_rows(five.report, "extracted")
    n = len(rows)

    def problems(rs):
        return more_sanity_problems(rs, more.sanity, more.kit)
    base = problems(rows)
    check_times2_and_edges_planted(rows, problems)
    max_for_min, _ = max_for_min_rows(rows)
    assert len(problems(max_for_min)) >= n // 2
    dfbbn = "sky130_fd_sc_hd__dfbbn_1"
    arcs_swapped = [dict(r, arc={"RESET_B->Q": "SET_B->Q", "SET_B->Q": "RESET_B->Q"}.get(r["arc"], r["arc"]))
                    if r["cell"] == dfbbn else r for r in rows]
    n_async = sum(1 for r in rows if r["cell"] == dfbbn and r["arc"] != "CLK_N->Q")
    assert_new_problems(problems, arcs_swapped, base, n_async)
    check_arc_rows_moved(rows, base, problems, "RESET_B->Q", "CLK->Q")
    check_coverage_planted(more_sanity_rows(five.report), lambda rs: more_coverage_problems(rs, more.kit),
                           ("SET_B->Q",))
    one_sanity_row_wrong(rows, base, problems)


def test_more_deck_sanity_summary_planted_rejected(five, more):
    """check_summary_planted on the four cells' extracted summary rows."""
    rows = more_sanity_rows(five.report, "extracted")
    own = more_own_errors(rows, more.sanity, more.kit)
    check_summary_planted(more_summary_rows(five.report, "extracted"),
                          lambda s: more_summary_problems(s, rows, own))


# ---------------------------------------------------------------------------------------
# The four more flip-flops: conditions, decks and gates without the product's report

def test_more_cases_match_kit():
    """CellCase against the kit: the ports it drives are the kit netlist's inputs (every
    input has a source), its outputs are the kit's, the kit's Liberty has each arc (the
    clock arc's group of the active edge, the clear and preset groups) and clocks the ff
    group on the active edge; the node list files name the same clock pin and edge."""
    kit = kit_cells_lib()
    for case in MORE:
        ports, _ = subckt_of(kit_netlist(), case.cell)
        for fam in ("clock", "strike"):
            lines = input_sources(case, ports, fam)
            assert len(lines) == len(ports) - 4 - len(case.outputs), (case.cell, fam, lines)
        for a in case.async_arcs:
            assert any(l.startswith(f"V{a.pin.lower()} ") and "PWL" in l
                       for l in input_sources(case, ports, "async", a.pin)), a
        assert set(case.outputs) <= set(ports) and "D" in ports and case.clock_pin in ports
        tables = case_kit_tables(kit, case, "kit")
        assert set(tables) == set(case.arcs)
        for a in case.arcs:
            assert tuple(tables[a]) == case.arc_tables_wanted(a)
        ff = group_one(group_one(kit, "cell", case.cell, "kit"), "ff", None, "kit")
        want = case.clock_pin if case.active == "rising" else f"!{case.clock_pin}"
        assert one(ff, "clocked_on", "kit").replace(" ", "") == want, case.cell
        assert set(case_nodes(case)) and case.node_file.is_file()
    # an arc the kit's cell has not, or of the wrong timing type: named, never skipped
    d = MORE_BY_CELL["sky130_fd_sc_hd__dfrtp_4"]
    with pytest.raises(IndependentError, match="0 timing groups related to SET_B"):
        case_kit_tables(kit, CellCase(d.cell, "CLK", "rising", async_arcs=(AsyncArc("SET_B", "preset", "rise"),)), "kit")
    with pytest.raises(IndependentError, match="related to RESET_B of preset"):
        case_kit_tables(kit, CellCase(d.cell, "CLK", "rising", async_arcs=(AsyncArc("RESET_B", "preset", "rise"),)), "kit")
    with pytest.raises(IndependentError, match="related to CLK of falling_edge"):
        case_kit_tables(kit, CellCase(d.cell, "CLK", "falling"), "kit")


def test_more_node_lists_garbled(tmp_path):
    case = MORE_BY_CELL["sky130_fd_sc_hd__dfbbn_1"]
    good = case.node_file.read_text()
    assert set(case_nodes(case)) == {"a_473_413#", "a_647_21#", "a_1256_413#", "a_1415_315#"}
    cases = {
        "edge": (good.replace('active_edge = "falling"', 'active_edge = "rising"'), "node list of"),
        "clock": (good.replace('clock_pin = "CLK_N"', 'clock_pin = "CLK"'), "node list of"),
        "levels": (good.replace("opaque_while_clk = 0", "opaque_while_clk = 2").replace(
            "opaque_while_clk = 1", "opaque_while_clk = 0").replace("opaque_while_clk = 2",
                                                                    "opaque_while_clk = 1"),
                   "opaque while CLK_N is 0"),
        "partner": (good.replace('partner = "a_647_21#"', 'partner = "a_1415_315#"'), "partner"),
    }
    check_node_list_garbled(good, cases, lambda p: case_nodes(case, p), tmp_path)


def test_more_strike_instants():
    """1.5 ns while the clock is at its active level, 3.5 ns while idle: for dfbbn_1
    (falling CLK_N) the master holds while CLK_N is 0, so its opaque strike is at 1.5 ns."""
    for short, master_opaque in (("dfbbn_1", 1.5e-9), ("dfrtp_4", 1.5e-9)):
        case = MORE_BY_CELL["sky130_fd_sc_hd__" + short]
        nodes = case_nodes(case)
        m = next(n for n in nodes.values() if n.latch == "master")
        s = next(n for n in nodes.values() if n.latch == "slave")
        assert case_strike_t0(case, m, "opaque") == master_opaque == case_strike_t0(case, s, "transparent")
        assert case_strike_t0(case, s, "opaque") == 3.5e-9 == case_strike_t0(case, m, "transparent")
        with pytest.raises(IndependentError, match="not opaque or transparent"):
            case_strike_t0(case, m, "hold")


def test_parse_control_meas_missing_and_garbled():
    ok = f"x\ndrise_p0            =  2.7e-10 targ= 1e-9 trig= 7e-10\nqa_p0 = 1.0e-03\n{CONTROL_END}\n"
    assert parse_control_meas(ok, ["drise_p0", "qa_p0"], "d", CONTROL_END) == {"drise_p0": 2.7e-10, "qa_p0": 1e-3}
    with pytest.raises(IndependentError, match="missing: qb_p0"):
        parse_control_meas(ok, ["qb_p0"], "d", CONTROL_END)
    with pytest.raises(IndependentError, match="did not reach its end"):
        parse_control_meas(ok.replace(CONTROL_END, ""), ["qa_p0"], "d", CONTROL_END)
    with pytest.raises(IndependentError, match="failed"):
        parse_control_meas(ok + " meas tran qz_p0 find v(q) at=5e-09 failed!\n", ["qa_p0"], "d", CONTROL_END)
    with pytest.raises(IndependentError, match="Error"):
        parse_control_meas("Error: measure  qz_p0  find(AT) : out of interval\n" + ok, ["qa_p0"], "d", CONTROL_END)
    with pytest.raises(IndependentError, match="more than once"):
        parse_control_meas("qa_p0 = 2.0\n" + ok, ["qa_p0"], "d", CONTROL_END)
    with pytest.raises(IndependentError, match="missing: qa_p0"):
        parse_control_meas(ok.replace("1.0e-03", "nan"), ["qa_p0"], "d", CONTROL_END)


def _run(kind: str, arc=None) -> ControlRun:
    th = {n: 50.0 for n in THRESHOLDS}
    th.update(slew_derate_from_library=1.0)
    return ControlRun(kind, "p0", "", [], 1.0, (), {"th": th, "arc": arc})


def test_settle_gate_edges():
    """Q within 1 % of vdd of its rail before each measured edge and at the end: just
    inside passes, just outside raises naming the instant."""
    lo_in, lo_out = 0.999 * SETTLED_FRACTION * VDD, 1.001 * SETTLED_FRACTION * VDD
    hi_in, hi_out = VDD - lo_in, VDD - lo_out
    base = {"drise_p0": 3e-10, "dfall_p0": 3e-10, "trise_p0": 2e-11, "tfall_p0": 2e-11,
            "qa_p0": lo_in, "qb_p0": hi_in, "qz_p0": lo_in}
    v = control_timing_values(base, _run("clock"))
    assert math.isclose(v["cell_rise"], 0.3) and math.isclose(v["fall_transition"], 0.02)
    for name, bad, msg in (("qa_p0", lo_out, "before edge A"), ("qb_p0", hi_out, "before edge B"),
                           ("qz_p0", lo_out, "at the stop time")):
        with pytest.raises(IndependentError, match=msg):
            control_timing_values(dict(base, **{name: bad}), _run("clock"))
    clear, preset = AsyncArc("RESET_B", "clear", "fall"), AsyncArc("SET_B", "preset", "rise")
    a = {"d_p0": 3e-10, "t_p0": 2e-11, "qa_p0": hi_in, "qz_p0": lo_in}
    assert set(control_timing_values(a, _run("async", clear))) == {"cell_fall", "fall_transition"}
    with pytest.raises(IndependentError, match="before the pin falls"):
        control_timing_values(dict(a, qa_p0=hi_out), _run("async", clear))
    with pytest.raises(IndependentError, match="at the stop time"):
        control_timing_values(dict(a, qz_p0=lo_out), _run("async", clear))
    p = {"d_p0": 3e-10, "t_p0": 2e-11, "qa_p0": lo_in, "qz_p0": hi_in}
    assert set(control_timing_values(p, _run("async", preset))) == {"cell_rise", "rise_transition"}
    with pytest.raises(IndependentError, match="before the pin falls"):
        control_timing_values(dict(p, qa_p0=lo_out), _run("async", preset))


def test_more_decks_fill_and_step():
    """The runs and decks of the four cells fill every placeholder; the step rule picks
    1 ps below 40 ps of the kit's transition (0.039 ns) and 2 ps above (0.041 ns); a point off the kit's grid,
    a missing template, a PWL going back in time and an input pin with no rule raise."""
    tr, ld = [0.01, 0.1, 1.5], [0.0005, 0.01, 0.1]
    th = {n: 50.0 for n in THRESHOLDS}
    th.update(slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
              slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
              slew_derate_from_library=1.0)
    case = MORE_BY_CELL["sky130_fd_sc_hd__dfbbn_1"]
    fast = lambda a, b: 0.039 if b < 0.001 else 0.041     # noqa: E731
    kit = {case.clock_arc: {n: _table(tr, ld, (lambda a, b: 0.3) if n.startswith("cell") else fast)
                            for n in TABLES}}
    for a in case.async_arcs:
        kit[a.arc] = {n: _table(tr, ld, (lambda a, b: 0.3) if n.startswith("cell") else fast) for n in a.tables}
    assert step_s(kit[case.clock_arc], 0.01, 0.0005) == MORE_TMAX_FAST
    assert step_s(kit[case.clock_arc], 0.01, 0.01) == MORE_TMAX
    with pytest.raises(IndependentError, match="not on the kit's table grid"):
        settle_s(case, kit, [case.clock_arc], 0.02, 0.01)
    ports, _ = subckt_of(kit_netlist(), case.cell)
    runs = [clock_arc_run(case, "p0", 1.5, 0.1, th, kit, ()),
            async_arc_run(case, case.async_arcs[1], "p1", 0.01, 0.0005, th, kit, ())]
    assert "FALL=1 TD=" in runs[0].block and "alter @vclk_n[pwl]" in runs[0].block
    assert "alter @vset_b[pwl]" in runs[1].block and "RISE=1" in runs[1].block
    deck = control_deck(case, "t", "continuous", Path("w.sp"),
                        case_circuit(case, ports, "c", "async", pin="SET_B"), runs[1:])
    assert not re.findall(r"\{\{\w+\}\}", deck) and "clq_n q_n 0 2e-15" in deck.lower() and CONTROL_END in deck
    nodes = case_nodes(case)
    n = nodes["a_473_413#"]
    cp = Copy("b0", n.name, n.latch, 1, "opaque", case_strike_t0(case, n, "opaque"), 10.0, n.holds(1) == 0)
    sr = strike_run(case, {n.name: 0, "a_647_21#": 1}, cp)
    assert "alter @i1[exp] = [ 0 0 " in sr.block and "FALL=2" in sr.block and not re.findall(r"\{\{\w+\}\}", sr.block)
    assert "PULSE(1.8 0 0.475n" in strike_circuit(case, ports, "c", {n.name: 0})
    with pytest.raises(IndependentError, match="not increasing"):
        _pwl([(0, 0), (1e-9, 1), (1e-9, 0)])
    with pytest.raises(IndependentError, match="template missing"):
        case_text("no_such_run.sp")
    no_tie = CellCase(case.cell, "CLK_N", "falling", ties=(("RESET_B", 1),), outputs=("Q", "Q_N"))
    with pytest.raises(IndependentError, match="no source for input pin SET_B"):
        input_sources(no_tie, ports, "clock")


def test_more_sanity_gates_at_their_limits():
    """Synthetic rows of an asynchronous arc (two tables) and a clock arc of one cell:
    coverage with a row per table and point, rows just inside and just outside the 1 %
    timing tolerance, a row of an arc the cell has not, the summary of the arc."""
    tr, ld = [0.01, 0.1, 1.5], [0.001, 0.01, 0.1]
    case = MORE_BY_CELL["sky130_fd_sc_hd__dfrtp_4"]
    c, clear = case.cell, case.async_arcs[0]
    kit = {c: {case.clock_arc: {n: _table(tr, ld, lambda a, b, k=k: 0.3 + a + 3 * b + 0.01 * k)
                                for k, n in enumerate(TABLES)},
               clear.arc: {n: _table(tr, ld, lambda a, b, k=k: 0.2 + a + 2 * b + 0.01 * k)
                           for k, n in enumerate(clear.tables)}}}
    own, rows = {}, []
    for arc, tabs in kit[c].items():
        own[(c, arc)], arc_rows = synthetic_rows(c, arc, tabs, tr, ld, (("extracted", 1.03), ("plain", 0.8)))
        rows += arc_rows
    full = {c: kit[c], **{x.cell: {} for x in MORE if x.cell != c}}
    assert more_sanity_problems(rows, own, full) == []
    cov = more_coverage_problems(rows, full)
    assert cov and all(c not in p for p in cov)          # only the three other cells lack rows
    k = next(i for i, r in enumerate(rows) if r["arc"] == clear.arc)
    for f, ok in TIMING_EDGE_FACTORS:
        got = more_sanity_problems([with_measured(r, f) if i == k else r for i, r in enumerate(rows)], own, full)
        assert (got == []) is ok, (f, got)
    rise = dict(rows[k], edge="rise")
    got = more_sanity_problems(rows + [rise], own, full)
    assert len(got) == 1 and "has no cell_rise table" in got[0], got
    got = more_sanity_problems(rows + [dict(rows[k], arc="SET_B->Q")], own, full)
    assert len(got) == 1 and "not an arc of the checked cells" in got[0], got
    arc_rows = [r for r in rows if r["arc"] == clear.arc]
    assert sanity_coverage_problems(arc_rows, kit[c][clear.arc]) == []
    assert sanity_coverage_problems(arc_rows + [rise], kit[c][clear.arc]) != []
    assert sanity_coverage_problems(arc_rows[1:], kit[c][clear.arc]) != []
    ext = [r for r in rows if r["view"] == "extracted"]
    errs = more_own_errors(ext, own, full)
    check_synthetic_summary_gates(errs, lambda s: more_summary_problems(s, ext, errs), 3)
