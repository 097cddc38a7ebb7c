"""Checks of a written Liberty library (bench specification, section 9):
OpenSTA reads it with no error or warning, Yosys maps a small design with it,
and the off-grid gate of the written model against direct runs.

check_opensta(lib_path)            -> CheckOutcome   OpenSTA read_liberty, plus the two checks below
check_attributes(lib_path)         -> CheckOutcome   every attribute is a Liberty one the writer uses, or define()d
check_logic(lib_path)              -> CheckOutcome   every arc's timing_type and timing_sense agree with the
                                                     cell's logic (ff, latch or clock-gate function)
check_yosys(lib_path, design_v, expect=None, clock_gate=False)
                                   -> CheckOutcome   dfflibmap maps every flip-flop and latch to a cell of the
                                                     library (with clock_gate, Yosys clockgate -liberty first
                                                     puts the library's clock gate in front of registers with
                                                     an enable); with expect, `select -assert-count N t:<type>`
                                                     per type
offgrid_verdict(points, rel, abs_ps) -> Verdict      error per point and the worst one
opensta_delays(lib_path, cell, points) -> list       OpenSTA's delay and slew of a cell arc (report_dcalc)

A check that cannot run (no `sta` or `yosys` on PATH, a tool that does not
finish within TIMEOUT_S seconds, a crash, a missing file, output that does not
end with the expected marker or cannot be read) gives ok=False; opensta_delays
raises LibertyError instead.

OpenSTA 3.1 prints nothing for an attribute it does not know: a library with
an attribute that has no define(), placed in a cell, a pin or a timing group,
was read with no message (tried on a written library, 2026-12-17). So
check_opensta also runs check_attributes, which holds the written library to
the attributes write.py uses and to the library's own define() list.

OpenSTA 3.1 is also silent on an arc whose timing_sense or timing_type does not fit the
cell's logic: a latch's D->Q written negative_unate, its GATE->Q falling_edge or
combinational, a clear arc written preset, a clock gate's CLK->GCLK written negative_unate,
rising_edge or related to GATE, and a latch group written as an ff group on the same pins,
were each read with no message (tried on a written library of the eight cells, 2026-12-17,
tests/test_liberty_latch.py). It does warn on a latch's enable or data_in that names no
pin, on a statetable input that is no pin and on a table value it does not know, but says
nothing on a state_function naming no pin or an unknown clock_gating_integrated_cell. So
check_opensta also runs check_logic, which reads each cell's logic from the file and
holds every arc to it.

Yosys 0.69 (tests/test_yosys_map.py): dfflibmap maps $_DLATCH_P_ and $_DLATCH_PN0_
onto a cell with a latch group (enable "GATE", data_in "D", and clear "!RESET_B" for the
second); it does not use a clock-gating cell. Its clockgate pass with -liberty picks a
cell with clock_gating_integrated_cell "latch_posedge" and the three clock_gate_*_pin
flags, puts it in front of rising-edge registers that share a clock and an enable, and
leaves them enable-less; it takes the cell on those attributes alone and reads neither
its statetable nor its state_function.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional, Sequence

from ..errors import LibertyError
from .parse import TABLE_NAMES, THRESHOLD_ATTRS, read_library
from .write import (ARC_TABLES, CLOCK_GATE_KINDS, CLOCK_GATE_PIN_FLAGS, CLOCK_TYPES, async_sense,
                    clock_edge, clock_gate_text, polarity, raw_cell)

STA_DIR = Path(__file__).resolve().parents[2] / "sta"
READ_TCL = STA_DIR / "read_lib.tcl"
DCALC_TCL = STA_DIR / "dcalc.tcl"
READ_MARKER = "omen-strike: read_liberty done"
TIMEOUT_S = 300   # hang guard for one sta or yosys run (seconds)

_BAD_LINE = re.compile(r"\b(warning|error)\b", re.I)


@dataclass
class CheckOutcome:
    ok: bool
    lines: list = field(default_factory=list)   # tool output, then the check's own findings


# ---------------------------------------------------------------------------
# Attributes: the Liberty attributes and groups that write.py emits, per group.

_TABLE_ATTRS = {"index_1", "index_2", "values"}
WRITTEN_VOCABULARY = {
    "library": {"define", "technology", "delay_model", "time_unit", "voltage_unit", "current_unit",
                "leakage_power_unit", "pulling_resistance_unit", "capacitive_load_unit", "comment",
                "nom_process", "nom_voltage", "nom_temperature", "default_operating_conditions",
                *THRESHOLD_ATTRS},
    "operating_conditions": {"process", "voltage", "temperature"},
    "lu_table_template": {"variable_1", "variable_2", "index_1", "index_2"},
    "cell": {"area", "clock_gating_integrated_cell"},
    "ff": {"clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"},
    "latch": {"enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2"},
    "statetable": {"table"},
    "pin": {"direction", "capacitance", "clock", "function", "state_function", "internal_node",
            *CLOCK_GATE_PIN_FLAGS},
    "timing": {"related_pin", "timing_type", "timing_sense"},
    **{t: _TABLE_ATTRS for t in TABLE_NAMES},
}
WRITTEN_GROUPS = {
    "library": {"operating_conditions", "lu_table_template", "cell"},
    "cell": {"ff", "latch", "statetable", "pin"},
    "pin": {"timing"},
    "timing": set(TABLE_NAMES),
}


def _value_fits(value: str, kind: str) -> bool:
    if kind == "string":
        return True
    if kind == "float":
        try:
            return math.isfinite(float(value))
        except ValueError:
            return False
    if kind == "integer":
        return re.fullmatch(r"[+-]?\d+", value) is not None
    if kind == "boolean":
        return value in ("true", "false")
    return False


def check_attributes(lib_path) -> CheckOutcome:
    """Every attribute and group of the file is one write.py uses in that group,
    or a user attribute declared by define() for that group with a value of its type."""
    path = str(lib_path)
    try:
        lib = read_library(path)
    except LibertyError as exc:
        return CheckOutcome(False, [f"attribute check: {exc}"])
    defined = {}
    bad = []
    for name, group, kind in lib.defines():
        if kind not in ("string", "float", "integer", "boolean"):
            bad.append(f"{path}: define({name}, {group}, {kind}): unknown type {kind}")
        defined[(name, group)] = kind

    def walk(g):
        known = WRITTEN_VOCABULARY.get(g.kind, set())
        for a in g.attrs:
            if a.name in known:
                continue
            kind = defined.get((a.name, g.kind))
            if kind is None:
                bad.append(f"{path}:{a.line}: attribute {a.name} in {g.kind} {g.name} "
                           f"is neither a Liberty attribute of the writer nor define()d for {g.kind}")
            elif a.complex or not _value_fits(a.value, kind):
                bad.append(f"{path}:{a.line}: attribute {a.name} = {a.values} is not a {kind}")
        for s in g.groups:
            if s.kind not in WRITTEN_GROUPS.get(g.kind, set()):
                bad.append(f"{path}:{s.line}: group {s.kind} in {g.kind} {g.name} is not one the writer uses")
                continue
            walk(s)

    walk(lib.group)
    return CheckOutcome(not bad, bad)


# ---------------------------------------------------------------------------
# Logic: the arcs of each cell against its ff, latch or clock-gate function

def _cell_logic_findings(lib, name: str) -> list:
    """What is wrong with the arcs of one cell against its logic, as text lines."""
    c = lib.cell(name)
    w = f"{lib.path}: cell {name}"
    cg = clock_gate_text(raw_cell(lib, name))
    gate_kind = cg["clock_gating_integrated_cell"]
    forms = [k for k, present in (("ff", c.ff is not None), ("latch", c.latch is not None),
                                  ("clock gate", gate_kind is not None)) if present]
    out = []
    if len(forms) != 1:
        return [f"{w}: has {' and '.join(forms) or 'no logic function'}; one of an ff group, a "
                "latch group or a clock gate is written"]
    form = forms[0]
    if form != "clock gate" and cg["statetables"]:
        out.append(f"{w}: a statetable in a cell that is no clock gate")
    seq = c.ff if form == "ff" else c.latch if form == "latch" else None
    state_fn, gate_pins = None, {}
    if form == "clock gate":
        if gate_kind not in CLOCK_GATE_KINDS:
            out.append(f"{w}: clock_gating_integrated_cell {gate_kind!r} is none of "
                       f"{', '.join(CLOCK_GATE_KINDS)}")
        for flag in CLOCK_GATE_PIN_FLAGS:
            having = [p for p, d in cg["pins"].items() if d.get(flag) == "true"]
            if len(having) != 1:
                out.append(f"{w}: {len(having)} pins with {flag} (one is written)")
            else:
                gate_pins[flag] = having[0]
        if len(cg["statetables"]) != 1:
            out.append(f"{w}: {len(cg['statetables'])} statetable groups (one is written)")
        else:
            (args, _table) = cg["statetables"][0]
            inputs = args[0].split() if args else []
            state = args[1] if len(args) > 1 else ""
            want = [gate_pins.get("clock_gate_clock_pin"), gate_pins.get("clock_gate_enable_pin")]
            if inputs != want:
                out.append(f"{w}: statetable inputs {inputs} are not the clock and enable pins {want}")
            if cg["pins"].get(state, {}).get("direction") != "internal":
                out.append(f"{w}: statetable state {state!r} is no internal pin")
        out_pin = gate_pins.get("clock_gate_out_pin")
        state_fn = cg["pins"].get(out_pin, {}).get("state_function") if out_pin else None
        if out_pin and not state_fn:
            out.append(f"{w}: clock-gate output {out_pin} has no state_function")
        unknown = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", state_fn or "")) - set(cg["pins"]))
        if unknown:
            out.append(f"{w}: state_function {state_fn!r} names {', '.join(unknown)}, no pin of the cell")
    for pin in c.pins.values():
        for t in pin.timings:
            aw = f"{w} arc {t.related_pin}->{pin.name}"
            tt, sense = t.timing_type, t.timing_sense
            if tt not in ARC_TABLES:
                out.append(f"{aw}: timing_type {tt!r} is none the writer uses ({', '.join(ARC_TABLES)})")
                continue
            if tt in CLOCK_TYPES:
                if seq is None:
                    out.append(f"{aw}: a {tt} arc in a clock gate")
                    continue
                key = "clocked_on" if form == "ff" else "enable"
                fn = seq.attributes.get(key, "")
                edge = clock_edge(fn, t.related_pin)
                if edge is None:
                    out.append(f"{aw}: a {tt} arc whose related pin is not the {form}'s {key} {fn!r}")
                elif edge != tt:
                    out.append(f"{aw}: timing_type {tt} but the {form}'s {key} is {fn!r} ({edge})")
                if sense != "non_unate":
                    out.append(f"{aw}: a {tt} arc is non_unate, not {sense!r}")
                continue
            if tt == "combinational":
                if form == "ff":
                    out.append(f"{aw}: a combinational arc to the output of a flip-flop")
                    continue
                if form == "latch":
                    fn, what = seq.attributes.get("data_in", ""), "data_in"
                else:
                    fn, what = state_fn or "", "state_function"
                    if t.related_pin != gate_pins.get("clock_gate_clock_pin"):
                        out.append(f"{aw}: a clock gate's combinational arc is related to its clock pin "
                                   f"{gate_pins.get('clock_gate_clock_pin')}")
                        continue
                want = polarity(fn, t.related_pin)
                if want is None:
                    out.append(f"{aw}: related pin is not of one polarity in the {what} {fn!r}")
                elif sense != want:
                    out.append(f"{aw}: timing_sense {sense!r} but the {what} {fn!r} makes it {want}")
                continue
            # clear / preset
            fn = seq.attributes.get(tt, "") if seq is not None else ""
            want = async_sense(fn, t.related_pin, tt) if fn else None
            if not fn:
                out.append(f"{aw}: a {tt} arc in a cell without a {tt} function")
            elif want is None:
                out.append(f"{aw}: related pin is not of one polarity in the {tt} function {fn!r}")
            elif sense != want:
                out.append(f"{aw}: timing_sense {sense!r} but the {tt} function {fn!r} makes it {want}")
    return out


def check_logic(lib_path) -> CheckOutcome:
    """Every timing group of every cell against the cell's logic as the file writes it:

    - one of an ff group, a latch group, or a clock gate (clock_gating_integrated_cell one of
      CLOCK_GATE_KINDS, one pin with each clock_gate_*_pin flag, one statetable on the clock
      and enable pins whose state is an internal pin, and a state_function on the output);
    - rising_edge / falling_edge: related to the pin of clocked_on (ff) or enable (latch),
      the edge its polarity gives ("CLK": rising_edge, "!CLK_N": falling_edge), non_unate;
      none in a clock gate;
    - combinational: none in a flip-flop; in a latch, related to a pin of data_in, in a clock
      gate to its clock pin; timing_sense the polarity of that pin in data_in or in the
      output's state_function;
    - clear / preset: a clear or preset function naming the pin; timing_sense positive_unate
      where the output moves the way the pin does (an active-low clear, an active-high preset);
    - no other timing_type."""
    path = str(lib_path)
    try:
        lib = read_library(path)
        bad = []
        for name in lib.cell_names():
            bad += _cell_logic_findings(lib, name)
    except LibertyError as exc:
        return CheckOutcome(False, [f"logic check: {exc}"])
    return CheckOutcome(not bad, bad)


# ---------------------------------------------------------------------------
# OpenSTA

def _run(cmd: list, env_extra: dict, cwd: Optional[str] = None):
    """Run cmd; returns (exit status, output lines). The status is None when the
    tool could not be started, did not finish within TIMEOUT_S seconds or was
    ended by a signal; the last line then says which. The tool runs in a process
    group of its own, which is killed as a whole at the time-out (yosys starts
    yosys-abc, and a child left running would keep the output pipes open)."""
    env = dict(os.environ)
    env.update(env_extra)
    name = Path(cmd[0]).name
    try:
        p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL,
                             text=True, errors="replace", env=env, cwd=cwd, start_new_session=True)
    except OSError as exc:
        return None, [f"cannot run {name}: {exc}"]
    try:
        out, err = p.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        out, err = p.communicate()
        lines = ((out or "") + (err or "")).splitlines()
        return None, lines + [f"{name} did not finish within {TIMEOUT_S} s; it was killed"]
    lines = (out + err).splitlines()
    if p.returncode < 0:
        return None, lines + [f"{name} was ended by signal {signal.Signals(-p.returncode).name}"]
    return p.returncode, lines


def _sta_cmd(tcl: Path) -> Optional[list]:
    exe = shutil.which("sta")
    if exe is None:
        return None
    return [exe, "-no_init", "-no_splash", "-exit", str(tcl)]


def check_opensta(lib_path, attributes: bool = True) -> CheckOutcome:
    """OpenSTA read_liberty of lib_path: ok only if it exits 0, prints the end
    marker and prints no line with 'warning' or 'error'. With attributes=True
    (the default) check_attributes and check_logic must pass as well."""
    path = Path(lib_path)
    if not path.is_file():
        return CheckOutcome(False, [f"{path}: no such file"])
    cmd = _sta_cmd(READ_TCL)
    if cmd is None:
        return CheckOutcome(False, ["OpenSTA: no `sta` on PATH; the read check cannot run"])
    rc, lines = _run(cmd, {"OMEN_STRIKE_LIB": str(path.resolve())})
    ok = rc == 0
    findings = []
    if rc is None:
        findings.append(f"OpenSTA did not run to its end reading {path}")
    elif rc != 0:
        findings.append(f"OpenSTA exited with status {rc} reading {path}")
    bad = [ln for ln in lines if _BAD_LINE.search(ln)]
    if bad:
        ok = False
        findings.append(f"OpenSTA printed {len(bad)} warning/error line(s) reading {path}")
    if READ_MARKER not in lines:
        ok = False
        findings.append(f"OpenSTA did not reach the end of {READ_TCL.name} for {path}")
    out = list(lines) + findings
    if attributes:
        for a in (check_attributes(path), check_logic(path)):
            ok = ok and a.ok
            out += a.lines
    return CheckOutcome(ok, out)


def opensta_delays(lib_path, cell: str, points: Sequence, related_pin: Optional[str] = None,
                   output_pin: Optional[str] = None) -> list:
    """OpenSTA's numbers for the arc related_pin -> output_pin of cell at each
    (input_transition, load) point, in library units.

    Returns one dict per point: {"cell_rise", "cell_fall", "rise_transition",
    "fall_transition"} (keys present for the output edges OpenSTA reports).
    Defaults: the cell's clock pin and its one output pin. Raises LibertyError
    if OpenSTA cannot run, warns, or its report cannot be read."""
    lib = read_library(lib_path)
    c = lib.cell(cell)
    inputs = [p for p in c.pins.values() if p.direction == "input"]
    outputs = [p for p in c.pins.values() if p.direction == "output"]
    if related_pin is None:
        clocks = [p.name for p in inputs if p.clock]
        if len(clocks) != 1:
            raise LibertyError(f"{lib_path}: cell {cell}: give related_pin (clock pins: {clocks})")
        related_pin = clocks[0]
    if output_pin is None:
        if len(outputs) != 1:
            raise LibertyError(f"{lib_path}: cell {cell}: give output_pin (outputs: {[p.name for p in outputs]})")
        output_pin = outputs[0].name
    if not points:
        raise LibertyError(f"{lib_path}: cell {cell}: no points to report")
    cmd = _sta_cmd(DCALC_TCL)
    if cmd is None:
        raise LibertyError("OpenSTA: no `sta` on PATH; cannot report delays")
    ports = [p.name for p in inputs] + [p.name for p in outputs]
    verilog = (f"module omen_probe ({', '.join(ports)});\n"
               + "".join(f"  input {p.name};\n" for p in inputs)
               + "".join(f"  output {p.name};\n" for p in outputs)
               + f"  {cell} u0 (" + ", ".join(f".{n}({n})" for n in ports) + ");\nendmodule\n")
    with tempfile.TemporaryDirectory(prefix="omen_sta_") as tmp:
        net = Path(tmp) / "probe.v"
        net.write_text(verilog)
        env = {"OMEN_STRIKE_LIB": str(Path(lib_path).resolve()), "OMEN_STRIKE_NETLIST": str(net),
               "OMEN_STRIKE_TOP": "omen_probe", "OMEN_STRIKE_FROM": related_pin,
               "OMEN_STRIKE_TO": output_pin,
               "OMEN_STRIKE_POINTS": " ".join(f"{float(t)!r} {float(c_)!r}" for t, c_ in points)}
        rc, lines = _run(cmd, env, cwd=tmp)
    if rc != 0:
        status = "it did not run to its end" if rc is None else f"status {rc}"
        raise LibertyError(f"{lib_path}: OpenSTA report_dcalc for {cell} failed ({status}):\n"
                           + "\n".join(lines[-20:]))
    bad = [ln for ln in lines if _BAD_LINE.search(ln)]
    if bad:
        raise LibertyError(f"{lib_path}: OpenSTA warned during report_dcalc for {cell}:\n" + "\n".join(bad))
    if f"omen-strike: dcalc done {len(points)}" not in lines:
        raise LibertyError(f"{lib_path}: OpenSTA report_dcalc for {cell} did not finish")
    return _parse_dcalc(lines, len(points), f"{lib_path} {cell}")


_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")
_VAL = re.compile(r"^(Delay|Slew) = (\S+)\s*$")


def _parse_dcalc(lines: list, n: int, what: str) -> list:
    out = [dict() for _ in range(n)]
    point = None
    edge = None
    for ln in lines:
        m = re.match(r"^omen-strike: point (\d+)$", ln)
        if m:
            point = int(m.group(1))
            edge = None
            continue
        m = _ARC.match(ln)
        if m:
            edge = "rise" if m.group(4) == "^" else "fall"
            continue
        m = _VAL.match(ln)
        if m and point is not None:
            if edge is None:
                raise LibertyError(f"{what}: OpenSTA value line before an arc line: {ln!r}")
            key = f"cell_{edge}" if m.group(1) == "Delay" else f"{edge}_transition"
            if key in out[point]:
                raise LibertyError(f"{what}: OpenSTA reported {key} twice for point {point}")
            out[point][key] = float(m.group(2))
    for i, d in enumerate(out):
        if not d:
            raise LibertyError(f"{what}: OpenSTA reported nothing for point {i}")
    return out


# ---------------------------------------------------------------------------
# Yosys

_FF_FINE = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE|DLATCH|DLATCHSR|SR)_")
_FF_COARSE = re.compile(r"^\$(dff|dffe|adff|adffe|sdff|sdffe|sdffce|aldff|aldffe|dffsr|dffsre|"
                        r"dlatch|adlatch|dlatchsr|sr|ff)$")


_TYPE = re.compile(r"\$?[A-Za-z_][A-Za-z0-9_$]*")


def _is_ff_type(t: str) -> bool:
    return bool(_FF_FINE.match(t) or _FF_COARSE.match(t))


def _stat_counts(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise LibertyError(f"{path}: cannot read yosys stat -json output: {exc}") from exc
    design = data.get("design")
    if design is None:
        mods = data.get("modules", {})
        if len(mods) != 1:
            raise LibertyError(f"{path}: stat -json has no design total and {len(mods)} modules")
        design = next(iter(mods.values()))
    counts = design.get("num_cells_by_type")
    if counts is None:
        raise LibertyError(f"{path}: stat -json lacks num_cells_by_type")
    return dict(counts)


def check_yosys(lib_path, design_v, top: Optional[str] = None,
                expect: Optional[dict] = None, clock_gate: bool = False) -> CheckOutcome:
    """Yosys: read_verilog, synth -flatten -noabc, dfflibmap -liberty lib_path; ok when
    every flip-flop and latch counted by stat before dfflibmap is an instance of a cell of
    the library with an ff or latch group after it, and none is left.

    clock_gate: `clockgate -liberty lib_path` runs between synth and dfflibmap; it puts a
    clock-gating cell of the library in front of the rising-edge registers that share a
    clock and an enable, and drops their enable. The check then also needs at least one
    instance of a cell of the library with clock_gating_integrated_cell in the mapped
    netlist.

    expect: {cell type: count} asserted in the mapped netlist by Yosys itself
    (`select -assert-count N t:<type>`, after dfflibmap); a count of 0 asserts
    that the type is not used. A failed assertion stops Yosys with an error."""
    lib_path, design_v = Path(lib_path), Path(design_v)
    expect = dict(expect or {})
    for t, n in expect.items():
        if not _TYPE.fullmatch(str(t)) or not isinstance(n, int) or isinstance(n, bool) or n < 0:
            return CheckOutcome(False, [f"Yosys check: expected count {t!r}: {n!r} is not a cell type "
                                        "and a count of 0 or more"])
    for p in (lib_path, design_v):
        if not p.is_file():
            return CheckOutcome(False, [f"{p}: no such file"])
    try:
        lib = read_library(lib_path)
    except LibertyError as exc:
        return CheckOutcome(False, [f"Yosys check: {exc}"])
    seq_cells = {n for n in lib.cell_names() if lib.cell(n).ff is not None or lib.cell(n).latch is not None}
    if not seq_cells:
        return CheckOutcome(False, [f"{lib_path}: no cell with an ff or latch group"])
    gate_cells = {n for n in lib.cell_names() if "clock_gating_integrated_cell" in lib.cell(n).attributes}
    if clock_gate and not gate_cells:
        return CheckOutcome(False, [f"{lib_path}: no cell with clock_gating_integrated_cell; "
                                    "the clock-gate mapping cannot be checked"])
    if top is None:
        try:
            mods = re.findall(r"^\s*module\s+(\w+)", design_v.read_text(), re.M)
        except (OSError, UnicodeDecodeError) as exc:
            return CheckOutcome(False, [f"{design_v}: cannot read: {exc}"])
        if len(mods) != 1:
            return CheckOutcome(False, [f"{design_v}: give top (modules: {mods})"])
        top = mods[0]
    exe = shutil.which("yosys")
    if exe is None:
        return CheckOutcome(False, ["Yosys: no `yosys` on PATH; the mapping check cannot run"])
    with tempfile.TemporaryDirectory(prefix="omen_yosys_") as tmp:
        before, after = Path(tmp) / "before.json", Path(tmp) / "after.json"
        # -icells: a design may instantiate Yosys's own gate-level cells ($_DFFSR_NNN_ ...).
        # -noabc: the check maps flip-flops, which abc does not touch (the same design maps to
        # the same cells with and without it); in a CI run of 2026-12-17 a yosys-abc child
        # process sat blocked on its input pipe until the test's time-out.
        script = (f'read_verilog -icells "{design_v.resolve()}"; synth -flatten -noabc -top {top}; '
                  f'tee -q -o "{before}" stat -json; '
                  + (f'clockgate -liberty "{lib_path.resolve()}"; ' if clock_gate else "")
                  + f'dfflibmap -liberty "{lib_path.resolve()}"; opt_clean; '
                  f'tee -q -o "{after}" stat -json'
                  + "".join(f"; select -assert-count {n} t:{t}" for t, n in expect.items()))
        # yosys-abc puts its scratch files under $TMPDIR: a folder of this check's own
        scratch = Path(tmp) / "scratch"
        scratch.mkdir()
        rc, lines = _run([exe, "-q", "-p", script], {"TMPDIR": str(scratch)}, cwd=tmp)
        if rc is None:
            return CheckOutcome(False, lines + ["Yosys did not run to its end; the mapping check did not run"])
        if rc != 0:
            return CheckOutcome(False, lines + [f"Yosys exited with status {rc}"])
        try:
            n_before = _stat_counts(before)
            n_after = _stat_counts(after)
        except LibertyError as exc:
            return CheckOutcome(False, lines + [str(exc)])
    findings = []
    ffs = sum(v for k, v in n_before.items() if _is_ff_type(k))
    mapped = {k: v for k, v in n_after.items() if k in seq_cells}
    left = {k: v for k, v in n_after.items() if _is_ff_type(k)}
    gates = {k: v for k, v in n_after.items() if k in gate_cells}
    findings.append(f"flip-flops before dfflibmap: {ffs}; mapped to library cells: {mapped}; "
                    f"left unmapped: {left}")
    ok = True
    if clock_gate:
        findings.append(f"clock-gating cells inserted by clockgate: {gates}")
        if not gates:
            ok = False
            findings.append(f"{design_v}: clockgate put no clock-gating cell of {lib_path} in the design")
    if ffs == 0:
        ok = False
        findings.append(f"{design_v}: no flip-flop in the design; nothing was checked")
    if left:
        ok = False
        findings.append(f"{design_v}: flip-flops left unmapped by {lib_path}: {left}")
    if sum(mapped.values()) != ffs:
        ok = False
        findings.append(f"{design_v}: {sum(mapped.values())} library flip-flops after mapping, {ffs} before")
    if any(_BAD_LINE.search(ln) for ln in lines):
        ok = False
        findings.append("Yosys printed a warning or error")
    if expect:
        findings.append("asserted by Yosys in the mapped netlist: "
                        + ", ".join(f"{t} x {n}" for t, n in expect.items()))
    return CheckOutcome(ok, lines + findings)


# ---------------------------------------------------------------------------
# Off-grid gate: written model against direct runs (bench specification, section 9)

@dataclass(frozen=True)
class PointError:
    label: str
    predicted_ns: float
    direct_ns: float
    error_ns: float          # |predicted - direct|
    limit_ns: float          # max(rel * |direct|, abs_ps * 1e-3)
    ok: bool


@dataclass(frozen=True)
class Verdict:
    ok: bool
    points: tuple            # PointError per input point, in input order
    worst: PointError        # the point with the largest error over its own limit (first of equals)
    rel: float
    abs_ps: float


def offgrid_verdict(points: Sequence, rel: float, abs_ps: float) -> Verdict:
    """points: (label, predicted_ns, direct_ns). A point passes when
    |predicted - direct| <= max(rel * |direct|, abs_ps * 1e-3); the verdict holds
    when every point passes. The worst point is the one whose error is largest against
    its own limit (a 2.1 ps miss on a 20 ps transition is worse than 10 ps on 0.5 ns), so
    that a verdict that fails names a point that fails. Raises LibertyError on no points
    or a value that is not a finite number."""
    if not points:
        raise LibertyError("off-grid gate: no points; the gate cannot run")
    if not (math.isfinite(rel) and math.isfinite(abs_ps)) or rel < 0 or abs_ps < 0:
        raise LibertyError(f"off-grid gate: limits rel={rel}, abs_ps={abs_ps} are not usable")
    errs = []
    for label, pred, direct in points:
        try:
            pred, direct = float(pred), float(direct)
        except (TypeError, ValueError):
            raise LibertyError(f"off-grid gate: point {label}: predicted {pred!r}, direct {direct!r} "
                               "are not numbers") from None
        if not (math.isfinite(pred) and math.isfinite(direct)):
            raise LibertyError(f"off-grid gate: point {label}: predicted {pred}, direct {direct} not finite")
        e = abs(pred - direct)
        lim = max(rel * abs(direct), abs_ps * 1e-3)
        errs.append(PointError(str(label), pred, direct, e, lim, e <= lim))
    def over(pe: PointError) -> float:
        if pe.limit_ns > 0:
            return pe.error_ns / pe.limit_ns
        return math.inf if pe.error_ns > 0 else 0.0

    worst = errs[0]
    for pe in errs[1:]:
        if over(pe) > over(worst):
            worst = pe
    return Verdict(all(p.ok for p in errs), tuple(errs), worst, rel, abs_ps)
