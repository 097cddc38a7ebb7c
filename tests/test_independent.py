"""Independent cross-checks of the reported figures and the written Liberty (brief H7).

"Independent" here: the ngspice executable in batch mode (`ngspice -b deck.sp`, not the
libngspice the product drives), decks written for these tests (tests/cases/independent/*.sp, with
`.meas` for every measurement, not the product's template or Python measurement code),
the extracted netlist the bench wrote into the `measured` workspace, wrapped here with the
struck node as an extra port. What is compared: the product's `report --format json` and
`report --format lib` of that workspace. docs/independent-checks.md lists each check, its
tolerance and what it measured.

Each comparison is a function that returns a list of problems (empty = agrees). Each one
is shown to reject planted figures: the figure times 2, rise and fall (or stored states)
swapped, and the max taken instead of the min.
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from conftest import CELL, run_cli
from omen_strike.errors import KitError, LibertyError, NetlistError, OmenError, SimulationError
from omen_strike.liberty.parse import Library, parse_text, read_library

CASES = Path(__file__).with_name("cases") / "independent"
KIT_PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
VDD = 1.8
CORNER = "nominal"
KIT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Tolerances of the brief (H7): Qcrit strikes at 0.97 x and 1.03 x the reported figure,
# timing within 3 %, pin capacitance within 25 %; the injected charge is checked against
# the set charge with the charge integral limit of bench specification, section 9 (0.005).
QCRIT_MARGIN = 0.03
TIMING_REL = 0.03
PIN_CAP_REL = 0.25
CHARGE_REL = 0.005
SEARCH_LIMIT_FC = 200.0         # bench specification, section 5.5
TAU_R, TAU_F = 5e-12, 50e-12    # bench specification, section 5.1
MAX_PROCS = 2                   # ngspice processes at a time (common rules)

# Strike instants and sampling (tests/cases/independent/strike_head.sp): the clock rises
# at 2, 6, 10 ns and falls at 4, 8 ns; CLK is high 6..8 ns and low 8..10 ns.
CLK_HIGH_MID = 7e-9
CLK_LOW_MID = 9e-9


# ---------------------------------------------------------------------------------------
# Kit, templates, netlist wrapping

def model_lib() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit's models cannot be found")
    p = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.is_file():
        raise KitError(f"{p}: the kit's combined model library is missing")
    return p


def kit_liberty() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit's Liberty cannot be found")
    p = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / KIT_LIBERTY
    if not p.is_file():
        raise KitError(f"{p}: the kit's tt Liberty is missing")
    return p


THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")


def header_thresholds(text: str, where: str) -> dict:
    """The nine threshold and derate attributes of a Liberty header (text before the first
    cell group), read with a regular expression of this module."""
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[:m.start()] if m else text
    out = {}
    for name in THRESHOLDS:
        found = re.findall(rf"^\s*{name}\s*:\s*([^;\s]+)\s*;", head, re.M)
        if not found:
            raise LibertyError(f"{where}: header lacks {name}")
        try:
            out[name] = float(found[-1])
        except ValueError:
            raise LibertyError(f"{where}: header {name} is not a number: {found[-1]!r}") from None
    return out


def kit_thresholds() -> dict:
    p = kit_liberty()
    with open(p, encoding="utf-8", errors="replace") as fh:
        head = fh.read(200_000)
    return header_thresholds(head, str(p))


def fill(template: str, values: dict, where: str) -> str:
    """Replace {{KEY}} placeholders; a placeholder left without a value is an error."""
    text = template
    for k, v in values.items():
        text = text.replace("{{" + k + "}}", str(v))
    left = sorted(set(re.findall(r"\{\{(\w+)\}\}", text)))
    if left:
        raise OmenError(f"{where}: no value for {', '.join(left)}")
    return text


def case(name: str) -> str:
    p = CASES / name
    if not p.is_file():
        raise OmenError(f"{p}: deck template missing")
    return p.read_text()


def subckt_of(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    """(ports, body lines) of `.subckt cell` in netlist, continuation lines joined."""
    try:
        raw = Path(netlist).read_text().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"{netlist}: extracted netlist missing") from None
    lines: list[tuple[int, str]] = []
    for i, line in enumerate(raw, 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((i, line))
    start = None
    for k, (i, line) in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            start = k
            break
    if start is None:
        raise NetlistError(f"{netlist}: no .subckt {cell}")
    ports = lines[start][1].split()[2:]
    body = []
    for i, line in lines[start + 1:]:
        if line.strip().lower().startswith(".ends"):
            return ports, body
        if line.strip().lower().startswith(".subckt"):
            break
        body.append(line)
    raise NetlistError(f"{netlist}:{lines[start][0]}: .subckt {cell} has no .ends")


def wrap_cell(netlist: Path, cell: str, nodes: list[str]) -> tuple[str, dict]:
    """Text of the cell as `h7_cell` (kit ports) and, per node, `h7_probe_<i>` with that
    node as an eighth port. Returns (text, {node: probe subckt name})."""
    ports, body = subckt_of(netlist, cell)
    if ports != KIT_PORTS:
        raise NetlistError(f"{netlist}: .subckt {cell} has ports {' '.join(ports)}, "
                           f"expected the kit's order {' '.join(KIT_PORTS)}")
    nets = set()
    for line in body:
        tok = line.split()
        if tok and tok[0][:1] in "XxMmCcRr":
            nets.update(t for t in tok[1:] if "=" not in t)
    missing = [n for n in nodes if n not in nets]
    if missing:
        raise NetlistError(f"{netlist}: cell {cell} has no node {', '.join(missing)}")
    block = "\n".join(body)
    text = [f"* {cell} from {Path(netlist).name}, copied by tests/test_independent.py",
            f".subckt h7_cell {' '.join(KIT_PORTS)}", block, ".ends h7_cell"]
    names = {}
    for i, n in enumerate(nodes):
        name = f"h7_probe_{i}"
        names[n] = name
        text += [f"* node {n} as an extra port", f".subckt {name} {' '.join(KIT_PORTS)} {n}",
                 block, f".ends {name}"]
    return "\n".join(text) + "\n", names


# ---------------------------------------------------------------------------------------
# ngspice in batch mode

_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)


def parse_meas(output: str, names: list[str], where: str) -> dict:
    """The .meas results named in `names` from ngspice's batch output; a failed or missing
    measurement, or an error line, raises SimulationError naming the deck."""
    bad = [l.strip() for l in output.splitlines()
           if re.search(r"\berror\b", l, re.I) or re.search(r"\bfailed\b", l, re.I)]
    if bad:
        raise SimulationError(f"{where}: ngspice reported: " + " | ".join(bad[:5]))
    marker = output.find("Measurements for Transient Analysis")
    if marker < 0:
        raise SimulationError(f"{where}: ngspice printed no transient measurements")
    found = {m.group(1): float(m.group(2)) for m in _MEAS.finditer(output[marker:])}
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SimulationError(f"{where}: measurement(s) missing: {', '.join(missing)}")
    out = {n: found[n.lower()] for n in names}
    nonfinite = [n for n, v in out.items() if not math.isfinite(v)]
    if nonfinite:
        raise SimulationError(f"{where}: measurement(s) not finite: {', '.join(nonfinite)}")
    return out


def run_ngspice(deck: Path, names: list[str], timeout: float = 900) -> dict:
    env = dict(os.environ, OMP_NUM_THREADS="1")     # one thread per ngspice process
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       cwd=str(deck.parent), timeout=timeout, env=env)
    (deck.parent / (deck.stem + ".log")).write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0:
        tail = " | ".join((p.stdout + p.stderr).strip().splitlines()[-6:])
        raise SimulationError(f"{deck}: ngspice exited {p.returncode}: {tail}")
    return parse_meas(p.stdout + "\n" + p.stderr, names, str(deck))


# ---------------------------------------------------------------------------------------
# Comparisons (each returns a list of problems; empty means the figures agree)

def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def rel_problems(what: str, reported, measured, rel: float) -> list[str]:
    """|reported - measured| <= rel * |measured|."""
    if not _finite(reported):
        return [f"{what}: reported value {reported!r} is not a number"]
    if not _finite(measured) or measured == 0:
        return [f"{what}: independent value {measured!r} is not a usable number"]
    err = (reported - measured) / abs(measured)
    if abs(err) > rel:
        return [f"{what}: reported {reported:.6g}, independent {measured:.6g}, "
                f"error {err:+.2%} beyond {rel:.0%}"]
    return []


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
    strike of (1 + margin) x it does, each with the charge it was set to."""
    if not _finite(reported_fc) or reported_fc <= 0:
        return [f"{what}: reported Qcrit {reported_fc!r} is not a positive number"]
    out = []
    for s, f in ((below, 1 - margin), (above, 1 + margin)):
        if not math.isclose(s.q_fc, f * reported_fc, rel_tol=1e-6):
            out.append(f"{what}: strike of {s.q_fc:.5g} fC is not {f:g} x {reported_fc:.5g} fC")
        out += charge_problems(f"{what} at {s.q_fc:.5g} fC", s)
    if below.upset:
        out.append(f"{what}: upset at {below.q_fc:.5g} fC = {1 - margin:g} x the reported "
                   f"{reported_fc:.5g} fC (Q {below.vq:.3f} V): reported Qcrit too high")
    if not above.upset:
        out.append(f"{what}: no upset at {above.q_fc:.5g} fC = {1 + margin:g} x the reported "
                   f"{reported_fc:.5g} fC (Q {above.vq:.3f} V): reported Qcrit too low")
    return out


def no_upset_problems(what: str, status: str, at_limit: Strike) -> list[str]:
    """A row reported "no upset up to 200 fC" agrees when a 200 fC strike does not upset."""
    out = charge_problems(f"{what} at {at_limit.q_fc:g} fC", at_limit)
    if status != "no_upset_to_limit":
        out.append(f"{what}: status {status!r}, not no_upset_to_limit")
    if not math.isclose(at_limit.q_fc, SEARCH_LIMIT_FC):
        out.append(f"{what}: strike of {at_limit.q_fc:g} fC, not the search limit")
    if at_limit.upset:
        out.append(f"{what}: upset at {at_limit.q_fc:g} fC (Q {at_limit.vq:.3f} V) although "
                   "reported as no upset up to the limit")
    return out


def strike_key(row: dict) -> tuple:
    return (row["node"], row["state"], row["phase"])


def least(rows: list[dict]) -> dict:
    """The row of least qcrit_fc (ties: first in (node, state, phase) order)."""
    if not rows:
        raise OmenError("no rows to take the least Qcrit of")
    return min(rows, key=lambda r: (r["qcrit_fc"], strike_key(r)))


def greatest(rows: list[dict]) -> dict:
    """The row of greatest qcrit_fc (ties: first in (node, state, phase) order)."""
    if not rows:
        raise OmenError("no rows to take the greatest Qcrit of")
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
        same = [r for r in rows if strike_key(r) == strike_key(w)]
        if not same:
            out.append(f"{g}: worst {strike_key(w)} is not one of the upset strikes")
        elif not math.isclose(same[0]["qcrit_fc"], w.get("qcrit_fc") or float("nan"), rel_tol=1e-12):
            out.append(f"{g}: worst {strike_key(w)} carries {w.get('qcrit_fc')!r} fC, "
                       f"its strike {same[0]['qcrit_fc']!r} fC")
        if not (_finite(w.get("qcrit_fc")) and w["qcrit_fc"] == lo["qcrit_fc"]):
            out.append(f"{g}: worst {strike_key(w)} {w.get('qcrit_fc')!r} fC is not the least "
                       f"Qcrit {lo['qcrit_fc']!r} fC of {strike_key(lo)}")
        if hi["qcrit_fc"] > lo["qcrit_fc"] and w.get("qcrit_fc") == hi["qcrit_fc"]:
            out.append(f"{g}: worst {strike_key(w)} is the greatest Qcrit, not the least")
    for g in by_group:
        out.append(f"{g}: worst entry for a group with no upset strike")
    return out


def strike_t0(latch: str, phase: str) -> float:
    """Mid-phase strike instant of a row: a master latch is opaque while CLK is high, a
    slave latch while CLK is low (rising-edge flip-flop)."""
    if latch not in ("master", "slave") or phase not in ("opaque", "transparent"):
        raise OmenError(f"strike row: latch {latch!r}, phase {phase!r} not of a flip-flop")
    opaque_high = latch == "master"
    high = opaque_high if phase == "opaque" else not opaque_high
    return CLK_HIGH_MID if high else CLK_LOW_MID


def sanity_rows(rows: list[dict], cell: str, tr: float, ld: float) -> list[dict]:
    return [r for r in rows if r.get("cell") == cell and r.get("corner") == CORNER
            and r.get("view") == "extracted" and r.get("arc") == "CLK->Q"
            and math.isclose(r.get("input_transition_ns", -1), tr, rel_tol=1e-9)
            and math.isclose(r.get("load_pf", -1), ld, rel_tol=1e-9)]


NAMES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
         ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}


def sanity_problems(rows: list[dict], cell: str, tr: float, ld: float, measured: dict,
                    want: list[tuple], rel: float = TIMING_REL) -> list[str]:
    """Report deck_sanity rows (extracted view) at one point against the independent
    measurement; want lists the (edge, quantity) pairs that must be present."""
    pts = sanity_rows(rows, cell, tr, ld)
    out = []
    for edge, quantity in want:
        hit = [r for r in pts if r.get("edge") == edge and r.get("quantity") == quantity]
        if len(hit) != 1:
            out.append(f"deck sanity {cell} tr {tr} ns load {ld} pF {edge} {quantity}: "
                       f"{len(hit)} rows in the report, expected 1")
            continue
        out += rel_problems(f"deck sanity {cell} tr {tr} ns load {ld} pF {edge} {quantity}",
                            hit[0].get("measured_ns"), measured[NAMES[(edge, quantity)]], rel)
    return out


def q_arc(lib: Library, cell: str):
    c = lib.cell(cell)
    arcs = [t for t in c.pin("Q").timings if t.related_pin == "CLK"]
    if len(arcs) != 1:
        raise LibertyError(f"{lib.path}: cell {cell} pin Q has {len(arcs)} timing groups "
                           "related to CLK, expected 1")
    return arcs[0]


def liberty_point(lib: Library, cell: str, tr_ns: float, ld_pf: float) -> dict:
    """cell_rise, cell_fall, rise_transition, fall_transition in ns at one grid point."""
    arc = q_arc(lib, cell)
    h = lib.header
    out = {}
    for name in NAMES.values():
        t = arc.tables.get(name)
        if t is None:
            raise LibertyError(f"{lib.path}: cell {cell} Q arc lacks {name}")
        a = t.axis_of("input_net_transition")
        tr_ix = t.index_1 if a == 1 else t.index_2
        ld_ix = t.index_2 if a == 1 else t.index_1
        tr_u = tr_ns * 1e-9 / h.time_unit_s
        ld_u = ld_pf * 1e-12 / h.cap_unit_f
        i = [k for k, v in enumerate(tr_ix) if math.isclose(v, tr_u, rel_tol=1e-9)]
        j = [k for k, v in enumerate(ld_ix) if math.isclose(v, ld_u, rel_tol=1e-9)]
        if len(i) != 1 or len(j) != 1:
            raise LibertyError(f"{lib.path}:{t.line}: {cell} {name} has no grid point "
                               f"{tr_ns} ns, {ld_pf} pF")
        v = t.values[i[0]][j[0]] if a == 1 else t.values[j[0]][i[0]]
        out[name] = v * h.time_unit_s / 1e-9
    return out


def timing_problems(what: str, reported: dict, measured: dict, rel: float = TIMING_REL) -> list[str]:
    out = []
    for name in NAMES.values():
        out += rel_problems(f"{what} {name}", reported.get(name), measured.get(name), rel)
    return out


def pin_cap_problems(lib: Library, cell: str, measured_pf: dict, rel: float = PIN_CAP_REL) -> list[str]:
    c = lib.cell(cell)
    out = []
    for pin in ("CLK", "D"):
        cap = c.pin(pin).capacitance
        v = None if cap is None else cap * lib.header.cap_unit_f / 1e-12
        out += rel_problems(f"{cell} pin {pin} capacitance (pF)", v, measured_pf[pin], rel)
    return out


# Stimulus of tests/cases/independent/timing.sp in units of the half period H: clock
# rising at 1, 3, 5 and falling at 2, 4, 6; D rises at 1.5 and falls at 3.5; Q levels are
# read at 1.9, 2.9, 3.9, 4.9, 5.9.
CLK_EDGES = [(1.0, 1), (2.0, 0), (3.0, 1), (4.0, 0), (5.0, 1), (6.0, 0)]
D_EDGES = [(1.5, 1), (3.5, 0)]
Q_READS = {"qa": 1.9, "qb": 2.9, "qc": 3.9, "qd": 4.9, "qe": 5.9}


def predicted_q(clocked_on: str, next_state: str) -> dict:
    """Q at the read instants of the stimulus for an ff group's clocked_on and next_state
    (only the forms CLK, !CLK, CLK', D, !D, D' are known). None where Q is not yet set."""
    forms = {"CLK": 1, "!CLK": 0, "CLK'": 0}
    dforms = {"D": False, "!D": True, "D'": True}
    co, ns = clocked_on.replace(" ", ""), next_state.replace(" ", "")
    if co not in forms or ns not in dforms:
        raise LibertyError(f"ff group: clocked_on {clocked_on!r} / next_state {next_state!r} "
                           "not of a D flip-flop clocked by CLK")
    trigger, inv = forms[co], dforms[ns]
    events = sorted([(t, "clk", v) for t, v in CLK_EDGES] + [(t, "d", v) for t, v in D_EDGES])
    q, d = None, 0
    out = {}
    reads = sorted(Q_READS.items(), key=lambda kv: kv[1])
    for name, t_read in reads:
        while events and events[0][0] < t_read:
            t, kind, v = events.pop(0)
            if kind == "d":
                d = v
            elif v == trigger:
                q = (1 - d) if inv else d
        out[name] = q
    return out


def sequential_problems(lib: Library, cell: str, q_levels: dict, delays: dict) -> list[str]:
    """The written arc's timing_type and sense and the ff group's clocked_on and
    next_state against the independent run: Q levels at the read instants (volts) and
    the measured CLK->Q delays (ns) with the half period (ns)."""
    c = lib.cell(cell)
    out = []
    ff = c.ff
    if ff is None:
        return [f"{cell}: no ff group"]
    arc = q_arc(lib, cell)
    co = ff.attributes.get("clocked_on", "")
    ns = ff.attributes.get("next_state", "")
    try:
        pred = predicted_q(co, ns)
    except LibertyError as exc:
        return [f"{cell}: {exc}"]
    want_type = "rising_edge" if co.replace(" ", "") == "CLK" else "falling_edge"
    if arc.timing_type != want_type:
        out.append(f"{cell}: Q arc timing_type {arc.timing_type!r}, clocked_on {co!r} needs {want_type!r}")
    if arc.timing_type != "rising_edge":
        out.append(f"{cell}: Q arc timing_type {arc.timing_type!r}, the run shows Q changing "
                   "after rising CLK edges")
    # Q rose after one rising CLK edge and fell after another: the arc is non_unate
    h = delays["half_period_ns"]
    both = all(0 < delays[k] < h for k in ("cell_rise", "cell_fall"))
    if not both:
        out.append(f"{cell}: the run did not show Q both rising and falling within half a "
                   f"period of a rising CLK edge ({delays})")
    if arc.timing_sense not in ("non_unate",):
        out.append(f"{cell}: Q arc timing_sense {arc.timing_sense!r}, the run shows Q both "
                   "rising and falling after a rising CLK edge (non_unate)")
    func = c.pin("Q").function.replace(" ", "")
    if func != ff.names[0]:
        out.append(f"{cell}: pin Q function {func!r} is not the ff state {ff.names[0]!r}")
    compared = 0
    for name, p in pred.items():
        if p is None:
            continue
        v = q_levels[name]
        if v < 0.2 * VDD:
            level = 0
        elif v > 0.8 * VDD:
            level = 1
        else:
            out.append(f"{cell}: Q at {Q_READS[name]} H is {v:.3f} V, not a logic level")
            continue
        compared += 1
        if level != p:
            out.append(f"{cell}: Q at {Q_READS[name]} H is {level} in the run, the written "
                       f"ff (clocked_on {co!r}, next_state {ns!r}) gives {p}")
    if compared < 4:
        out.append(f"{cell}: only {compared} Q levels could be compared (4 needed)")
    return out


def qcrit_attr(lib: Library, cell: str) -> tuple:
    """(omen_qcrit_min_fc, {key: fC or None}, corner) of the written cell."""
    c = lib.cell(cell)
    a = c.attributes
    for k in ("omen_qcrit_min_fc", "omen_qcrit_node", "omen_qcrit_corner"):
        if k not in a:
            raise LibertyError(f"{lib.path}:{c.line}: cell {cell} lacks {k}")
    try:
        qmin = float(a["omen_qcrit_min_fc"])
    except ValueError:
        raise LibertyError(f"{lib.path}:{c.line}: {cell} omen_qcrit_min_fc is not a number") from None
    nodes = {}
    for part in a["omen_qcrit_node"].split(";"):
        part = part.strip()
        if not part:
            continue
        if part.count("=") != 1:
            raise LibertyError(f"{lib.path}:{c.line}: {cell} omen_qcrit_node item {part!r}")
        k, v = part.split("=")
        nodes[k.strip()] = None if v.strip() == "none" else float(v)
    return qmin, nodes, a["omen_qcrit_corner"]


def qcrit_attr_problems(lib: Library, cell: str, report: dict) -> list[str]:
    """Qcrit attributes of the written cell against the JSON report's strikes and worst."""
    qmin, nodes, corner = qcrit_attr(lib, cell)
    out = []
    rows = [r for r in report["strikes"] if r["cell"] == cell and r["corner"] == corner
            and r["view"] == "extracted" and r["status"] != "error"]
    if not rows:
        return [f"{cell}: no strikes in the report for corner {corner!r}"]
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
                want[k] is not None and not math.isclose(want[k], nodes[k], rel_tol=1e-9)):
            out.append(f"{cell}: omen_qcrit_node {k} = {nodes[k]!r}, report {want[k]!r}")
    worst = [w for w in report["worst"] if w["cell"] == cell and w["corner"] == corner
             and w["view"] == "extracted"]
    if len(worst) != 1:
        out.append(f"{cell}: {len(worst)} worst rows in the report")
    elif not math.isclose(qmin, worst[0]["qcrit_fc"], rel_tol=1e-9):
        out.append(f"{cell}: omen_qcrit_min_fc {qmin!r}, report worst {worst[0]['qcrit_fc']!r}")
    vals = [v for v in nodes.values() if v is not None]
    if vals and not math.isclose(qmin, min(vals), rel_tol=1e-9):
        out.append(f"{cell}: omen_qcrit_min_fc {qmin!r} is not the least of omen_qcrit_node "
                   f"({min(vals)!r})")
    return out


# ---------------------------------------------------------------------------------------
# Deck builders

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
            "T0": f"{c.t0:.6g}", "Q_FC": f"{c.q_fc:.6g}",
            "DIRECTION": "pushed in" if c.push else "pulled out",
            "PROBE_CELL": probes[c.node],
            "FROM": "0" if c.push else m, "TO": m if c.push else "0",
            "AMP": f"{c.q_fc * 1e-15 / (TAU_F - TAU_R):.9g}",
        }, f"strike_copy.sp ({c.label})"))
    return fill(case("strike_head.sp"), {"MODEL_LIB": model_lib(), "WRAPPED": wrapped.name,
                                         "COPIES": "\n".join(blocks)}, title)


def strike_names(copies: list[Copy]) -> list[str]:
    return [f"{p}{c.label}" for c in copies for p in ("vn", "vq", "qi")]


def strikes_from(meas: dict, copies: list[Copy]) -> dict:
    return {c.label: Strike(q_fc=c.q_fc, push=c.push, state=c.state, vq=meas[f"vq{c.label}"],
                            vn=meas[f"vn{c.label}"], injected_fc=-meas[f"qi{c.label}"] * 1e15)
            for c in copies}


def full_ramp_s(tr_ns: float, th: dict) -> float:
    """Full 0-100 % clock ramp for a table input transition (kit header thresholds)."""
    span = (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100
    return tr_ns * 1e-9 * th["slew_derate_from_library"] / span


def timing_deck(tr_ns: float, ld_pf: float, th: dict, wrapped: Path) -> tuple[str, float]:
    r = full_ramp_s(tr_ns, th)
    h = 3e-9 + r
    v = {"MODEL_LIB": model_lib(), "WRAPPED": wrapped.name, "CELL": "h7_cell",
         "RAMP": f"{r:.9g}", "H": f"{h:.9g}", "CLK_TD": f"{h - r / 2:.9g}",
         "CLK_PW": f"{h - r:.9g}", "PERIOD": f"{2 * h:.9g}",
         "D_UP0": f"{1.5 * h:.9g}", "D_UP1": f"{1.5 * h + 50e-12:.9g}",
         "D_DN0": f"{3.5 * h:.9g}", "D_DN1": f"{3.5 * h + 50e-12:.9g}",
         "LOAD_F": f"{ld_pf * 1e-12:.9g}", "TSTOP": f"{6 * h:.9g}",
         "V_IN_RISE": f"{th['input_threshold_pct_rise'] / 100 * VDD:.6g}",
         "V_OUT_RISE": f"{th['output_threshold_pct_rise'] / 100 * VDD:.6g}",
         "V_OUT_FALL": f"{th['output_threshold_pct_fall'] / 100 * VDD:.6g}",
         "V_LO_RISE": f"{th['slew_lower_threshold_pct_rise'] / 100 * VDD:.6g}",
         "V_HI_RISE": f"{th['slew_upper_threshold_pct_rise'] / 100 * VDD:.6g}",
         "V_LO_FALL": f"{th['slew_lower_threshold_pct_fall'] / 100 * VDD:.6g}",
         "V_HI_FALL": f"{th['slew_upper_threshold_pct_fall'] / 100 * VDD:.6g}",
         "T_Q_RISE_AFTER": f"{2.5 * h:.9g}", "T_Q_FALL_AFTER": f"{4.5 * h:.9g}"}
    for name, k in Q_READS.items():
        v[f"T_{name[1].upper()}"] = f"{k * h:.9g}"
    return fill(case("timing.sp"), v, f"timing.sp ({tr_ns} ns, {ld_pf} pF)"), h


TIMING_MEAS = ["drise", "dfall", "trise", "tfall", *Q_READS]


def timing_values(meas: dict, th: dict, h: float) -> dict:
    d = th["slew_derate_from_library"]
    return {"cell_rise": meas["drise"] * 1e9, "cell_fall": meas["dfall"] * 1e9,
            "rise_transition": meas["trise"] * 1e9 / d, "fall_transition": meas["tfall"] * 1e9 / d,
            "half_period_ns": h * 1e9, "levels": {k: meas[k] for k in Q_READS}}


PINCAP_MEAS = ["qclk_rise", "qclk_fall", "qd_rise", "qd_fall"]


def pin_caps_pf(meas: dict) -> dict:
    """C = charge over an edge / vdd, mean of the rising and falling edge. A rising edge
    must draw charge out of its source (negative integral) and a falling one give it back."""
    out = {}
    for pin, key in (("CLK", "qclk"), ("D", "qd")):
        qr, qf = meas[f"{key}_rise"], meas[f"{key}_fall"]
        if not (qr < 0 < qf):
            raise SimulationError(f"pincap.sp: {pin} edge charges {qr:.4g} C rising, "
                                  f"{qf:.4g} C falling: wrong signs")
        out[pin] = (abs(qr) + abs(qf)) / 2 / VDD * 1e12
    return out


# ---------------------------------------------------------------------------------------
# Fixtures: the product's outputs, then every independent run (2 ngspice at a time)

@dataclass
class Product:
    ws: Path
    report: dict
    lib_path: Path
    lib_text: str
    lib: Library
    netlist: Path


@pytest.fixture(scope="module")
def product(measured, tmp_path_factory) -> Product:
    out = tmp_path_factory.mktemp("h7-product")
    j = run_cli(measured, "report", "--format", "json")
    assert j.returncode == 0, j.stdout + j.stderr
    report = json.loads(j.stdout)
    lib_path = out / "written.lib"
    lp = run_cli(measured, "report", "--format", "lib", "--out", str(lib_path))
    assert lp.returncode == 0, lp.stdout + lp.stderr
    text = lib_path.read_text()
    return Product(measured, report, lib_path, text, read_library(lib_path),
                   measured / "extract" / CELL / f"{CELL}.spice")


def extracted_rows(report: dict) -> list[dict]:
    return [r for r in report["strikes"] if r["cell"] == CELL and r["corner"] == CORNER
            and r["view"] == "extracted" and r["option_set"] == "default" and r["sample"] is None]


def worst_row(report: dict) -> dict:
    """The strike row that the report's worst entry (cell, nominal, extracted) names."""
    w = [x for x in report["worst"] if x["cell"] == CELL and x["corner"] == CORNER
         and x["view"] == "extracted"]
    if len(w) != 1:
        raise OmenError(f"report: {len(w)} worst rows for {CELL} {CORNER} extracted")
    hit = [r for r in extracted_rows(report) if r["status"] == "upset" and strike_key(r) == strike_key(w[0])]
    if len(hit) != 1:
        raise OmenError(f"report: worst {strike_key(w[0])} is not one upset strike")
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
                raise OmenError(f"report: no upset strike of the {latch} latch in state {state}")
            for r in (least(grp), greatest(grp)):
                chosen[strike_key(r)] = r
    tr = [r for r in up if r["phase"] == "transparent"]
    if not tr:
        raise OmenError("report: no upset strike in a transparent phase")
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


@dataclass
class Sims:
    zero: dict = field(default_factory=dict)         # strike key -> Strike at 0 fC
    strikes: dict = field(default_factory=dict)      # (strike key, label) -> Strike
    timing: dict = field(default_factory=dict)       # (tr, ld) -> timing_values
    pin_caps: dict = field(default_factory=dict)     # pin -> pF
    thresholds: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)       # "A", "B", "L" -> (tr, ld)
    planted: dict = field(default_factory=dict)      # name -> planted Qcrit (fC) on the worst row
    decks: list = field(default_factory=list)
    checked: list = field(default_factory=list)      # rows whose Qcrit is checked
    quiet: list = field(default_factory=list)        # rows checked for no upset at 200 fC
    worst_row: dict = field(default_factory=dict)


def sanity_choice(report: dict) -> dict:
    """Deck-sanity points: A = least input transition, largest load (rise checked);
    B = largest input transition, largest load (fall checked)."""
    pts = sorted({(r["input_transition_ns"], r["load_pf"]) for r in report["deck_sanity"]
                  if r["cell"] == CELL and r["view"] == "extracted"})
    if not pts:
        raise OmenError("report: no deck_sanity points of the extracted view")
    trs = sorted({p[0] for p in pts})
    lds = sorted({p[1] for p in pts})
    a, b = (trs[0], lds[-1]), (trs[-1], lds[-1])
    for p in (a, b):
        if p not in pts:
            raise OmenError(f"report: no deck_sanity point at {p}")
    return {"A": a, "B": b, "A_max_tr": (trs[-1], lds[-1])}


def liberty_choice(lib: Library) -> tuple:
    """The written grid point checked: middle input transition, next-to-largest load."""
    t = q_arc(lib, CELL).tables["cell_rise"]
    a = t.axis_of("input_net_transition")
    tr_ix = t.index_1 if a == 1 else t.index_2
    ld_ix = t.index_2 if a == 1 else t.index_1
    h = lib.header
    return (tr_ix[len(tr_ix) // 2] * h.time_unit_s / 1e-9, ld_ix[-2] * h.cap_unit_f / 1e-12)


@pytest.fixture(scope="module")
def sims(product, tmp_path_factory) -> Sims:
    d = tmp_path_factory.mktemp("h7-decks")
    rep = product.report
    checked = checked_strikes(rep)
    quiet = no_upset_rows(rep)
    rows = checked + quiet
    nodes = sorted({r["node"] for r in rows})
    text, probes = wrap_cell(product.netlist, CELL, nodes)
    wrapped = d / "h7_wrapped.sp"
    wrapped.write_text(text)
    th = kit_thresholds()
    s = Sims(thresholds=th)
    pts = sanity_choice(rep)
    s.points = {"A": pts["A"], "B": pts["B"], "L": liberty_choice(product.lib)}

    def deck_file(name: str, body: str) -> Path:
        p = d / name
        p.write_text(body)
        s.decks.append(p)
        return p

    # round 1: a 0 fC copy of every struck (node, state, phase): node level and Q
    zero = []
    for i, r in enumerate(rows):
        zero.append(Copy(f"z{i}", r["node"], r["latch"], r["state"], r["phase"],
                         strike_t0(r["latch"], r["phase"]), 0.0, True))
    zpath = deck_file("strike_zero.sp", strike_deck(zero, wrapped, probes, "zero-charge deck"))
    with ThreadPoolExecutor(MAX_PROCS) as pool:
        fz = pool.submit(run_ngspice, zpath, strike_names(zero))
        ft = {}
        for key, (tr, ld) in s.points.items():
            body, h = timing_deck(tr, ld, th, wrapped)
            ft[key] = (pool.submit(run_ngspice, deck_file(f"timing_{key}.sp", body), TIMING_MEAS), h)
        pc = fill(case("pincap.sp"), {"MODEL_LIB": model_lib(), "WRAPPED": wrapped.name,
                                      "CELL": "h7_cell"}, "pincap.sp")
        fp = pool.submit(run_ngspice, deck_file("pincap.sp", pc), PINCAP_MEAS)

        zres = strikes_from(fz.result(), zero)
        push = {}
        for c in zero:
            z = zres[c.label]
            key = (c.node, c.state, c.phase)
            if abs(z.vn - VDD / 2) < 0.3 * VDD:
                raise SimulationError(f"{zpath}: node {c.node} state {c.state} {c.phase} is at "
                                      f"{z.vn:.3f} V at t0, not a logic level")
            push[key] = z.vn < VDD / 2      # holds 0: push current in; holds 1: pull out
            s.zero[key] = z

        # round 2: 0.97 x and 1.03 x each checked Qcrit, 200 fC on the no-upset rows,
        # and the planted figures on the worst strike
        copies = []

        def add(r, q_fc, label):
            key = strike_key(r)
            copies.append(Copy(label, r["node"], r["latch"], r["state"], r["phase"],
                               strike_t0(r["latch"], r["phase"]), q_fc, push[key]))

        for i, r in enumerate(checked):
            add(r, (1 - QCRIT_MARGIN) * r["qcrit_fc"], f"b{i}")
            add(r, (1 + QCRIT_MARGIN) * r["qcrit_fc"], f"a{i}")
        for i, r in enumerate(quiet):
            add(r, SEARCH_LIMIT_FC, f"n{i}")
        w = worst_row(rep)
        other = [r for r in extracted_rows(rep) if r["node"] == w["node"] and r["phase"] == w["phase"]
                 and r["state"] != w["state"] and r["status"] == "upset"]
        if len(other) != 1:
            raise OmenError(f"report: no upset strike of {w['node']} {w['phase']} in the other state")
        ups = [r for r in extracted_rows(rep) if r["status"] == "upset"]
        s.planted = {"times2": 2 * w["qcrit_fc"], "state_swapped": other[0]["qcrit_fc"],
                     "max_for_min": greatest(ups)["qcrit_fc"]}
        for name, q in s.planted.items():
            add(w, (1 - QCRIT_MARGIN) * q, f"pb_{name}")
            add(w, (1 + QCRIT_MARGIN) * q, f"pa_{name}")
        add(w, SEARCH_LIMIT_FC, "pn_upset_row")   # a "no upset to the limit" claim planted on the worst row
        half = (len(copies) + 1) // 2
        parts = [copies[:half], copies[half:]]
        fs = [pool.submit(run_ngspice, deck_file(f"strike_{k}.sp",
                                                 strike_deck(p, wrapped, probes, f"strike deck {k}")),
                          strike_names(p)) for k, p in enumerate(parts)]
        for (f, p) in zip(fs, parts):
            res = strikes_from(f.result(), p)
            for c in p:
                s.strikes[((c.node, c.state, c.phase), c.label)] = res[c.label]
        for key, (f, h) in ft.items():
            s.timing[s.points[key]] = timing_values(f.result(), th, h)
        s.pin_caps = pin_caps_pf(fp.result())
    s.checked = checked
    s.quiet = quiet
    s.worst_row = w
    return s


def _strike(s: Sims, r: dict, label: str) -> Strike:
    return s.strikes[(strike_key(r), label)]


# ---------------------------------------------------------------------------------------
# 1. Qcrit

def test_zero_charge_holds_state(sims):
    """With no charge each struck copy keeps its stored state at the sampling edge."""
    for key, z in sims.zero.items():
        assert not z.upset, f"{key}: Q {z.vq:.3f} V with no strike"
        assert charge_problems(f"{key} at 0 fC", z) == []


def test_qcrit_rows_agree(sims):
    """Every checked Qcrit: no upset at 0.97 x, upset at 1.03 x (worst, and per latch and
    stored state the least and greatest upset rows)."""
    covered = {(r["latch"], r["state"]) for r in sims.checked}
    assert covered == {("master", 0), ("master", 1), ("slave", 0), ("slave", 1)}
    assert {r["phase"] for r in sims.checked} == {"opaque", "transparent"}
    problems = []
    for i, r in enumerate(sims.checked):
        problems += qcrit_problems(f"{r['latch']} {r['node']} state {r['state']} {r['phase']}",
                                   r["qcrit_fc"], _strike(sims, r, f"b{i}"), _strike(sims, r, f"a{i}"))
    assert problems == []


def test_no_upset_rows_agree(sims):
    """Rows reported as no upset up to 200 fC do not upset at 200 fC (one per latch)."""
    assert {r["latch"] for r in sims.quiet} == {"master", "slave"}
    problems = []
    for i, r in enumerate(sims.quiet):
        problems += no_upset_problems(f"{r['latch']} {r['node']} state {r['state']} {r['phase']}",
                                      r["status"], _strike(sims, r, f"n{i}"))
    assert problems == []


def test_planted_qcrit_figures_rejected(sims):
    """The worst strike's Qcrit times 2, the other stored state's Qcrit, and the greatest
    Qcrit of the run in its place: each is rejected by the runs at 0.97 x and 1.03 x."""
    w = sims.worst_row
    for name, q in sims.planted.items():
        assert not math.isclose(q, w["qcrit_fc"], rel_tol=4 * QCRIT_MARGIN), name
        p = qcrit_problems(f"planted {name}", q, _strike(sims, w, f"pb_{name}"),
                           _strike(sims, w, f"pa_{name}"))
        assert any("too high" in x for x in p), (name, p)


def test_planted_no_upset_claim_rejected(sims):
    w = sims.worst_row
    p = no_upset_problems("planted no-upset claim on the worst row", "no_upset_to_limit",
                          _strike(sims, w, "pn_upset_row"))
    assert any("upset at" in x for x in p), p


def test_worst_is_least_not_greatest(product):
    """The report's worst is the least Qcrit of the upset strikes, per cell, corner and
    view, and not the greatest; planted worst entries (the greatest, times 2, the other
    stored state) are rejected."""
    strikes, worst = product.report["strikes"], product.report["worst"]
    ups = [r for r in extracted_rows(product.report) if r["status"] == "upset"]
    assert least(ups)["qcrit_fc"] < greatest(ups)["qcrit_fc"]
    assert worst_problems(strikes, worst) == []
    assert worst_problems(list(reversed(strikes)), worst) == []
    w = worst_row(product.report)
    i = next(k for k, x in enumerate(worst) if x["view"] == "extracted" and x["cell"] == CELL
             and x["corner"] == CORNER)
    hi = greatest(ups)

    def planted(**kw):
        return [dict(x, **kw) if k == i else x for k, x in enumerate(worst)]
    p = worst_problems(strikes, planted(node=hi["node"], state=hi["state"], phase=hi["phase"],
                                        qcrit_fc=hi["qcrit_fc"]))
    assert any("greatest" in x for x in p), p
    assert worst_problems(strikes, planted(qcrit_fc=2 * w["qcrit_fc"])) != []
    assert worst_problems(strikes, planted(state=1 - w["state"])) != []


# ---------------------------------------------------------------------------------------
# 2. Deck sanity figures

def test_deck_sanity_points_agree(product, sims):
    rows = product.report["deck_sanity"]
    all4 = list(NAMES)
    a, b = sims.points["A"], sims.points["B"]
    assert sanity_problems(rows, CELL, *a, sims.timing[a], all4) == []
    assert sanity_problems(rows, CELL, *b, sims.timing[b], all4) == []


def test_deck_sanity_planted_rejected(product, sims):
    rows = product.report["deck_sanity"]
    a, b = sims.points["A"], sims.points["B"]
    want_a = [("rise", "delay"), ("rise", "transition")]
    want_b = [("fall", "delay"), ("fall", "transition")]
    times2 = [dict(r, measured_ns=2 * r["measured_ns"]) for r in rows]
    swapped = [dict(r, edge={"rise": "fall", "fall": "rise"}[r["edge"]]) for r in rows]
    # the largest input transition's rows given for the least one (max taken for min)
    amax = sanity_choice(product.report)["A_max_tr"]
    assert amax != a
    max_for_min = [dict(r, input_transition_ns=a[0]) for r in sanity_rows(rows, CELL, *amax)]
    for name, planted in (("times 2", times2), ("rise/fall swapped", swapped)):
        assert sanity_problems(planted, CELL, *a, sims.timing[a], want_a) != [], name
        assert sanity_problems(planted, CELL, *b, sims.timing[b], want_b) != [], name
    assert sanity_problems(max_for_min, CELL, *a, sims.timing[a], want_a) != []


# ---------------------------------------------------------------------------------------
# 3. The written Liberty

def test_liberty_header_thresholds_are_the_kits(product, sims):
    assert product.lib.header.thresholds() == sims.thresholds


def test_liberty_point_agrees(product, sims):
    tr, ld = sims.points["L"]
    got = liberty_point(product.lib, CELL, tr, ld)
    assert timing_problems(f"written Liberty at {tr} ns, {ld} pF", got, sims.timing[(tr, ld)]) == []


def _planted_lib(text: str, swaps: list[tuple[str, str]], tmp: Path, name: str) -> Library:
    for a, b in swaps:
        if a not in text:
            raise OmenError(f"planted Liberty {name}: {a!r} not in the written text")
        text = text.replace(a, "\0").replace(b, a).replace("\0", b)
    p = tmp / f"{name}.lib"
    p.write_text(text)
    return Library(parse_text(text, str(p)), str(p))


def test_liberty_point_planted_rejected(product, sims, tmp_path):
    tr, ld = sims.points["L"]
    meas = sims.timing[(tr, ld)]
    text = product.lib_text
    t2 = _planted_lib(text, [('time_unit : "1ns"', 'time_unit : "2ns"')], tmp_path, "times2")
    sw = _planted_lib(text, [("cell_rise (", "cell_fall ("),
                             ("rise_transition (", "fall_transition (")], tmp_path, "swapped")
    reported = liberty_point(product.lib, CELL, tr, ld)
    assert timing_problems("values x 2", {k: 2 * v for k, v in reported.items()}, meas) != []
    # time_unit 2ns: the same numbers read as twice the time (index and values)
    assert timing_problems("time unit x 2", liberty_point(t2, CELL, 2 * tr, ld), meas) != []
    assert timing_problems("rise/fall swapped", liberty_point(sw, CELL, tr, ld), meas) != []
    # the largest load's values read for the point checked (max taken for min)
    t = q_arc(product.lib, CELL).tables["cell_rise"]
    ld_max = max(t.index_2 if t.axis_of("input_net_transition") == 1 else t.index_1)
    assert ld_max != ld
    got = liberty_point(product.lib, CELL, tr, ld_max * product.lib.header.cap_unit_f / 1e-12)
    assert timing_problems("max load for the point", got, meas) != []


def test_pin_caps_agree(product, sims):
    assert pin_cap_problems(product.lib, CELL, sims.pin_caps) == []


def test_pin_caps_planted_rejected(product, sims, tmp_path):
    text = product.lib_text
    for scale in ("2", "0.5"):
        lib = _planted_lib(text, [('capacitive_load_unit (1, "pf")',
                                   f'capacitive_load_unit ({scale}, "pf")')], tmp_path, f"cap{scale}")
        assert pin_cap_problems(lib, CELL, sims.pin_caps) != [], scale


def test_sequential_function_agrees(product, sims):
    tr, ld = sims.points["L"]
    m = sims.timing[(tr, ld)]
    assert sequential_problems(product.lib, CELL, m["levels"], m) == []


def test_sequential_planted_rejected(product, sims, tmp_path):
    tr, ld = sims.points["L"]
    m = sims.timing[(tr, ld)]
    text = product.lib_text
    planted = {
        "falling_edge": [('timing_type : "rising_edge"', 'timing_type : "falling_edge"')],
        "clocked on !CLK": [('clocked_on : "CLK"', 'clocked_on : "!CLK"')],
        "next_state !D": [('next_state : "D"', 'next_state : "!D"')],
        "positive_unate": [('timing_sense : "non_unate"', 'timing_sense : "positive_unate"')],
        "function IQ_N": [('function : "IQ"', 'function : "IQ_N"')],
    }
    for name, swaps in planted.items():
        lib = _planted_lib(text, swaps, tmp_path, name.replace(" ", "_").replace("!", "n"))
        assert sequential_problems(lib, CELL, m["levels"], m) != [], name


def test_qcrit_attributes_equal_report(product):
    assert qcrit_attr_problems(product.lib, CELL, product.report) == []


def test_qcrit_attributes_planted_rejected(product, tmp_path):
    text = product.lib_text
    qmin, nodes, _ = qcrit_attr(product.lib, CELL)
    vals = [v for v in nodes.values() if v is not None]
    m = re.search(r"omen_qcrit_min_fc : ([^;]+);", text)
    assert m
    t2 = text.replace(m.group(0), f"omen_qcrit_min_fc : {2 * qmin!r};")
    mx = text.replace(m.group(0), f"omen_qcrit_min_fc : {max(vals)!r};")
    assert max(vals) != qmin
    sw = re.sub(r":([01]):(opaque|transparent)=",
                lambda k: f":{1 - int(k.group(1))}:{k.group(2)}=", text)
    assert sw != text
    for name, planted in (("times 2", t2), ("max for min", mx), ("states swapped", sw)):
        lib = Library(parse_text(planted, name), name)
        assert qcrit_attr_problems(lib, CELL, product.report) != [], name


# ---------------------------------------------------------------------------------------
# The comparison functions at their limits, and on missing or garbled input (no ngspice)

def test_rel_gate_edges():
    assert rel_problems("x", 1.0299, 1.0, TIMING_REL) == []
    assert rel_problems("x", 0.9701, 1.0, TIMING_REL) == []
    assert rel_problems("x", 1.0301, 1.0, TIMING_REL) != []
    assert rel_problems("x", 0.9699, 1.0, TIMING_REL) != []
    assert rel_problems("x", 1.2499, 1.0, PIN_CAP_REL) == []
    assert rel_problems("x", 1.2501, 1.0, PIN_CAP_REL) != []
    assert rel_problems("x", 0.7499, 1.0, PIN_CAP_REL) != []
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
    assert qcrit_problems("x", q, _s(9.7, True), _s(10.3, True)) != []      # too high
    assert qcrit_problems("x", q, _s(9.7, False), _s(10.3, False)) != []    # too low
    assert qcrit_problems("x", q, _s(9.6, False), _s(10.3, True)) != []     # not 0.97 x
    assert qcrit_problems("x", q, _s(9.7, False), _s(10.4, True)) != []     # not 1.03 x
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
    with pytest.raises(OmenError):
        least([])


def test_sanity_choice_both_orders():
    pts = [(0.01, 0.0005), (1.5, 0.0005), (0.01, 0.16), (1.5, 0.16), (0.12, 0.009)]
    rows = [{"cell": CELL, "view": "extracted", "input_transition_ns": a, "load_pf": b} for a, b in pts]
    for order in (rows, list(reversed(rows))):
        got = sanity_choice({"deck_sanity": order})
        assert got["A"] == (0.01, 0.16) and got["B"] == (1.5, 0.16)
    with pytest.raises(OmenError, match="no deck_sanity"):
        sanity_choice({"deck_sanity": [dict(r, view="plain") for r in rows]})
    with pytest.raises(OmenError, match="no deck_sanity point"):
        sanity_choice({"deck_sanity": [r for r in rows if r["load_pf"] != 0.16 or r["input_transition_ns"] != 1.5]})


def test_one_item_planted_of_several(product, sims, tmp_path):
    """Checks over several items: one planted wrong item gives exactly one problem."""
    rows = product.report["deck_sanity"]
    a = sims.points["A"]
    one = [dict(r, measured_ns=2 * r["measured_ns"]) if (r in sanity_rows(rows, CELL, *a)
           and r["edge"] == "fall" and r["quantity"] == "transition") else r for r in rows]
    assert len(sanity_problems(one, CELL, *a, sims.timing[a], list(NAMES))) == 1
    tr, ld = sims.points["L"]
    got = liberty_point(product.lib, CELL, tr, ld)
    assert len(timing_problems("one", dict(got, fall_transition=2 * got["fall_transition"]),
                               sims.timing[(tr, ld)])) == 1
    d_cap = product.lib.cell(CELL).pin("D").capacitance
    lib = _planted_lib(product.lib_text, [(f"capacitance : {d_cap!r};", f"capacitance : {2 * d_cap!r};")],
                       tmp_path, "dcap")
    assert len(pin_cap_problems(lib, CELL, sims.pin_caps)) == 1
    qmin, nodes, _ = qcrit_attr(product.lib, CELL)
    k, v = next((k, v) for k, v in nodes.items() if v is not None and v > qmin)
    text = product.lib_text.replace(f"{k}={v!r}", f"{k}={2 * v!r}")
    assert text != product.lib_text
    assert len(qcrit_attr_problems(Library(parse_text(text, "one"), "one"), CELL, product.report)) == 1
    m = sims.timing[(tr, ld)]
    assert len(sequential_problems(product.lib, CELL, dict(m["levels"], qc=0.0), m)) == 1
    two = [_row(7.5, "n2"), _row(30.0, "n3"), dict(_row(5.0, "n5"), view="plain"), dict(_row(9.0, "n6"), view="plain"),
           dict(_row(12.0, "n7"), view="plain")]
    worst = [{"cell": CELL, "corner": CORNER, "view": "extracted", "node": "n2", "state": 1, "phase": "opaque",
              "qcrit_fc": 7.5},
             {"cell": CELL, "corner": CORNER, "view": "plain", "node": "n6", "state": 1, "phase": "opaque",
              "qcrit_fc": 9.0}]
    assert len(worst_problems(two, worst)) == 1


def test_strike_instants():
    assert strike_t0("master", "opaque") == CLK_HIGH_MID
    assert strike_t0("master", "transparent") == CLK_LOW_MID
    assert strike_t0("slave", "opaque") == CLK_LOW_MID
    assert strike_t0("slave", "transparent") == CLK_HIGH_MID
    with pytest.raises(OmenError):
        strike_t0("latch", "opaque")


def test_predicted_q():
    assert predicted_q("CLK", "D") == {"qa": 0, "qb": 0, "qc": 1, "qd": 1, "qe": 0}
    assert predicted_q("CLK", "!D") == {"qa": 1, "qb": 1, "qc": 0, "qd": 0, "qe": 1}
    assert predicted_q("!CLK", "D") == {"qa": None, "qb": 1, "qc": 1, "qd": 0, "qe": 0}
    with pytest.raises(LibertyError):
        predicted_q("GATE", "D")


def test_parse_meas_missing_and_garbled():
    ok = "x\n  Measurements for Transient Analysis\n\nvq0 = 1.7e+00\nqi0 = -9.0e-15 from= 1 to= 2\n"
    assert parse_meas(ok, ["vq0", "qi0"], "deck") == {"vq0": 1.7, "qi0": -9.0e-15}
    with pytest.raises(SimulationError, match="vn0"):
        parse_meas(ok, ["vq0", "vn0"], "deck")
    with pytest.raises(SimulationError, match="no transient"):
        parse_meas("vq0 = 1.0\n", ["vq0"], "deck")
    with pytest.raises(SimulationError, match="failed"):
        parse_meas(ok + " .meas tran vn0 find v(sn0) at=9e-9 failed!\n", ["vq0"], "deck")
    with pytest.raises(SimulationError, match="missing: vq0"):
        parse_meas(ok.replace("1.7e+00", "nan"), ["vq0"], "deck")


def test_ngspice_garbled_deck_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\nV1 a 0 1\nR1 a 0 zz\n.tran 1n 2n\n.meas tran va FIND v(a) AT=1n\n.end\n")
    with pytest.raises(SimulationError, match="garbled.sp"):
        run_ngspice(deck, ["va"])


def test_fill_and_templates():
    with pytest.raises(OmenError, match="NODE"):
        fill("a {{NODE}} b {{K}}", {"K": 1}, "t")
    for name in ("strike_head.sp", "strike_copy.sp", "timing.sp", "pincap.sp"):
        text = case(name)
        assert not re.search(r'"/|/opt|/work|/home|/tmp', text), name      # no path of a machine
        if name != "strike_copy.sp":
            assert '.lib "{{MODEL_LIB}}" tt' in text and ".temp 25" in text, name
    with pytest.raises(OmenError):
        case("no_such_deck.sp")


def test_wrap_cell_garbled(tmp_path):
    good = tmp_path / "c.spice"
    good.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\nX0 Q n1 VGND VNB nfet w=1 l=0.15\n"
                    f"C0 n1 VGND 1f\n.ends {CELL}\n")
    text, probes = wrap_cell(good, CELL, ["n1"])
    assert ".subckt h7_probe_0 CLK D VGND VNB VPB VPWR Q n1" in text
    with pytest.raises(NetlistError, match="no node n9"):
        wrap_cell(good, CELL, ["n9"])
    swapped = tmp_path / "s.spice"
    swapped.write_text(good.read_text().replace("CLK D VGND", "D CLK VGND"))
    with pytest.raises(NetlistError, match="kit's order"):
        wrap_cell(swapped, CELL, ["n1"])
    noends = tmp_path / "n.spice"
    noends.write_text(good.read_text().replace(f".ends {CELL}\n", ""))
    with pytest.raises(NetlistError, match="no .ends"):
        wrap_cell(noends, CELL, ["n1"])
    with pytest.raises(NetlistError, match="missing"):
        wrap_cell(tmp_path / "absent.spice", CELL, ["n1"])


def test_header_thresholds_garbled():
    head = "\n".join(f"  {n} : 50.0;" for n in THRESHOLDS) + "\n cell (x) {\n"
    assert header_thresholds(head, "h")["slew_derate_from_library"] == 50.0
    with pytest.raises(LibertyError, match="slew_derate_from_library"):
        header_thresholds(head.replace("slew_derate_from_library", "slew_derate"), "h")
    with pytest.raises(LibertyError, match="not a number"):
        header_thresholds(head.replace("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : x5"), "h")


def test_pin_caps_wrong_sign():
    with pytest.raises(SimulationError, match="CLK"):
        pin_caps_pf({"qclk_rise": 3e-15, "qclk_fall": 3e-15, "qd_rise": -3e-15, "qd_fall": 3e-15})


def test_qcrit_attr_garbled(product, tmp_path):
    text = product.lib_text
    gone = re.sub(r'\s*omen_qcrit_node : "[^"]*";', "", text)
    assert gone != text
    with pytest.raises(LibertyError, match="omen_qcrit_node"):
        qcrit_attr(Library(parse_text(gone, "gone"), "gone"), CELL)
    bad = re.sub(r"=(\d)", r"==\1", text, count=1)
    with pytest.raises(LibertyError):
        qcrit_attr(Library(parse_text(bad, "bad"), "bad"), CELL)


def test_liberty_point_missing(product, sims):
    tr, ld = sims.points["L"]
    with pytest.raises(LibertyError, match="no grid point"):
        liberty_point(product.lib, CELL, tr * 1.37, ld)
    gone = re.sub(r"cell_fall \(\"omen_delay_5x5\"\) \{.*?\}", "", product.lib_text, count=1, flags=re.S)
    assert gone != product.lib_text
    with pytest.raises(LibertyError, match="cell_fall"):
        liberty_point(Library(parse_text(gone, "gone"), "gone"), CELL, tr, ld)
