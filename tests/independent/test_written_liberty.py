"""Independent checks of the written Liberty (`report --format lib`): tables at five grid
points against own runs at the written header's thresholds, pin capacitances against own
charge runs, the ff, latch and clock-gating groups and each arc's timing type and sense
against what the own runs show, Qcrit attributes against the JSON report, the header and
other entries against the kit's Liberty and the runs' conditions; for
sky130_fd_sc_hd__dfxtp_1 (fixtures product, indep) and the two latches and the clock gate
(lat_lib, lat_written, lat; test_latch_written_*). Planted entries are rejected, one wrong
entry among several gives exactly one problem more."""
from __future__ import annotations

import math
import re

import pytest

from conftest import CELL

from .cells import GATE_BY_CELL, gate_pins, GateCase, GATES
from .common import (
    agree, CORNER, IndependentError, _level, PIN_CAP_REL, rel_err, SAME_REL, TABLES, TAU_F,
    TAU_R, TEMP_C, THRESHOLDS, TIMING_REL, VDD,
)
from .decks import Q_READS
from .liberty_read import (
    arc_tables, _attr, cap_unit_pf, clk_q_arc, group_one, kit_cells_lib, kit_header, number,
    one, pin_capacitance_pf, plain, q_arc, read_table, time_unit_ns, _written_cap,
    written_tables_of,
)
from .own_runs import Lat, own_strike, report_json, Written
from .planted import _cell_span, _cell_starts, _in_cell, _reparse, _span, _swap


# ---------------------------------------------------------------------------------------
# Comparisons (each returns a list of problems, at most one per item; empty = agrees)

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
# sky130_fd_sc_hd__dfxtp_1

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


def test_predicted_q():
    assert predicted_q("CLK", "D") == {"qa": 0, "qb": 0, "qc": 1, "qd": 1, "qe": 0}
    assert predicted_q("CLK", "!D") == {"qa": 1, "qb": 1, "qc": 0, "qd": 0, "qe": 1}
    assert predicted_q("!CLK", "D") == {"qa": None, "qb": 1, "qc": 1, "qd": 0, "qe": 0}
    with pytest.raises(IndependentError, match="not of a D flip-flop"):
        predicted_q("GATE", "D")


# =======================================================================================
# The written Liberty of the two latches and the clock gate: `report --format lib --run R`
# of the `latches` workspace, R the eight-cell run (the first line of eight.out names it)

def gate_written_timing_problems(lib, where: str, own: dict, cells=None) -> list[str]:
    """written_timing_problems of every arc of the three cells (of `cells`) against the
    own runs {(cell, arc): {(tr, ld): values}}."""
    out = []
    for gc in GATES:
        if cells is not None and gc.cell not in cells:
            continue
        for spec in gc.arc_specs:
            out += written_timing_problems(lib, where, own.get((gc.cell, spec.arc), {}), cell=gc.cell,
                                           related=spec.related, pin=spec.output,
                                           timing_type=spec.timing_type, names=spec.tables)
    return out


def gate_pin_cap_problems(lib, where: str, caps: dict) -> list[str]:
    out = []
    for gc in GATES:
        out += pin_cap_problems(lib, where, caps.get(gc.cell, {}), cell=gc.cell, pins=gate_pins(gc))
    return out


# -- sequential entries ---------------------------------------------------------------------

def eval_function(expr: str, values: dict, where: str) -> int:
    """A Liberty boolean function of pin names (!, ', *, &, +, |, parentheses) at `values`."""
    e = re.sub(r"([A-Za-z_][A-Za-z0-9_]*)'", r"!\1", expr.replace(" ", ""))
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!*&+|()]", e)
    if "".join(toks) != e:
        raise IndependentError(f"{where}: function {expr!r} not read")
    py = []
    for t in toks:
        if t in "*&":
            py.append(" and ")
        elif t in "+|":
            py.append(" or ")
        elif t == "!":
            py.append(" not ")
        elif t in "()":
            py.append(t)
        else:
            if t not in values or values[t] is None:
                raise IndependentError(f"{where}: function {expr!r}: {t} has no value")
            py.append(str(int(values[t])))
    try:
        return int(bool(eval("".join(py), {"__builtins__": {}})))
    except SyntaxError:
        raise IndependentError(f"{where}: function {expr!r} not read") from None


def statetable_next(inputs: list[str], table: str, values: dict, state, where: str):
    """The next internal state of a one-state statetable for input `values` and the
    current `state` (None: unknown); None when the rows leave it unknown."""
    rows = [r.strip() for r in table.split(",") if r.strip()]
    for row in rows:
        parts = [p.split() for p in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise IndependentError(f"{where}: statetable row {row!r} not read")
        ok = all(x == "-" or (x in "LH" and values[n] == (x == "H")) for x, n in zip(parts[0], inputs))
        cur = parts[1][0]
        ok = ok and (cur == "-" or (state is not None and (cur == "H") == bool(state)))
        if ok:
            nxt = parts[2][0]
            if nxt == "N":
                return state
            if nxt in "LH":
                return int(nxt == "H")
            return None
    return None


def latch_sequential_problems(lib, where: str, gc: GateCase, w: Written) -> list[str]:
    """A latch's written latch group (enable, data_in, clear), Q's function and each arc's
    timing_type and timing_sense against the own runs at the least point: Q held while
    GATE is low (D already high before edge A of the GATE->Q run, Q still low there), Q
    following D while GATE is high (the D->Q run: Q rises with D and falls with it), Q
    rising and falling after rising GATE edges (GATE->Q), Q falling with RESET_B falling
    while GATE is low (RESET_B->Q)."""
    c = gc.cell
    out = []
    try:
        cell = group_one(lib, "cell", c, where)
        latch = group_one(cell, "latch", None, f"{where} cell {c}")
        enable = str(one(latch, "enable", f"{where} {c} latch")).replace(" ", "")
        data_in = str(one(latch, "data_in", f"{where} {c} latch")).replace(" ", "")
        clear = _attr(latch, "clear")
        func = str(one(group_one(cell, "pin", "Q", where), "function", f"{where} {c} pin Q")).replace(" ", "")
    except IndependentError as exc:
        return [str(exc)]
    least = w.points[c]["least"]
    g = w.levels[(c, "GATE->Q")][least]
    d = w.own[(c, "D->Q")][least]
    # GATE->Q: D = 1 while GATE low before edge A, Q low there; Q rises after the GATE rise
    # (enable GATE, active high); D->Q with GATE high: Q rises with D (data_in D)
    want_enable = "GATE" if _level(g["qa"]) == 0 and w.own[(c, "GATE->Q")][least]["cell_rise"] > 0 else None
    want_data = "D" if d["cell_rise"] > 0 and d["cell_fall"] > 0 else None
    why = []
    if enable != want_enable:
        why.append(f"enable {enable!r}; the run shows Q held while GATE is low and following D "
                   f"after GATE rises ({want_enable!r})")
    if data_in != want_data:
        why.append(f"data_in {data_in!r}; the run shows Q rising with D and falling with it "
                   f"while GATE is high ({want_data!r})")
    resets = [a for a in gc.arc_specs if a.kind == "async"]
    want_clear = "".join(f"!{a.related}" for a in resets) or None
    if resets:
        r = w.own[(c, resets[0].arc)][least]
        if not r["cell_fall"] > 0:
            want_clear = None
    got_clear = None if clear is None else str(clear).replace(" ", "")
    if got_clear != want_clear:
        why.append(f"clear {got_clear!r}; the runs give {want_clear!r}")
    if why:
        out.append(f"{c}: latch group: " + "; ".join(why))
    if not latch.args or func != str(plain(latch.args[0])):
        out.append(f"{c}: pin Q function {func!r} is not the latch state "
                   f"{plain(latch.args[0]) if latch.args else None!r}")
    out += arc_type_problems(lib, where, gc, w)
    return out


WANT_TYPES = {"enable": ("rising_edge", "non_unate"), "comb": ("combinational", "positive_unate"),
              "async": ("clear", "positive_unate")}


def arc_type_problems(lib, where: str, gc: GateCase, w: Written) -> list[str]:
    """Each written arc's timing_type and timing_sense against the own run at the least
    point: the enable arc (Q rises after one rising GATE edge and falls after another:
    rising_edge, non_unate); a combinational arc (the output rises with the pin's rise and
    falls with its fall: positive_unate); RESET_B (Q falls as RESET_B falls: clear,
    positive_unate)."""
    out = []
    c = gc.cell
    least = w.points[c]["least"]
    for spec in gc.arc_specs:
        try:
            arcs = [t for t in group_one(group_one(lib, "cell", c, where), "pin", spec.output, where).get_groups("timing")
                    if _attr(t, "related_pin") == spec.related]
            if len(arcs) != 1:
                raise IndependentError(f"{where}: {c} {spec.arc}: {len(arcs)} timing groups, expected 1")
            ttype, tsense = _attr(arcs[0], "timing_type"), _attr(arcs[0], "timing_sense")
        except IndependentError as exc:
            out.append(str(exc))
            continue
        v = w.own[(c, spec.arc)][least]
        seen = all(v.get(n, 0) > 0 for n in spec.tables)
        want = WANT_TYPES[spec.kind] if seen else (None, None)
        if (ttype, tsense) != want:
            out.append(f"{c} {spec.arc}: timing_type {ttype!r}, timing_sense {tsense!r}; the run "
                       f"gives {want}")
    return out


def clock_gate_problems(lib, where: str, gc: GateCase, w: Written, refs: dict) -> list[str]:
    """The clock gate's statetable, GCLK's state_function, clock_gating_integrated_cell and
    the arc's types against the own runs: the CLK->GCLK run at the least point (GATE at 1:
    GCLK low while CLK is low, high after CLK rises, low after it falls) and the runs with
    no charge (refs {(state, phase): output V}: GATE held at the state, GCLK read while CLK
    is high), each stepped through the written statetable (CLK low, then high)."""
    c = gc.cell
    out = []
    try:
        cell = group_one(lib, "cell", c, where)
        st = group_one(cell, "statetable", None, f"{where} cell {c}")
        inputs = str(plain(st.args[0])).split() if st.args else []
        states = str(plain(st.args[1])).split() if len(st.args) > 1 else []
        table = str(one(st, "table", f"{where} {c} statetable"))
        gpin = group_one(cell, "pin", gc.output, where)
        sf = str(one(gpin, "state_function", f"{where} {c} pin {gc.output}"))
        icg = str(one(cell, "clock_gating_integrated_cell", f"{where} {c}"))
    except IndependentError as exc:
        return [str(exc)]
    if sorted(inputs) != sorted([gc.clock_pin, gc.data_pin]) or len(states) != 1:
        return [f"{c}: statetable ({inputs}, {states}) is not of CLK and GATE with one state"]
    if icg != "latch_posedge":
        out.append(f"{c}: clock_gating_integrated_cell {icg!r}: the runs show GCLK following the "
                   "rising CLK with a latch open while CLK is low (latch_posedge)")

    def step(seq, what, observed):
        m0 = None
        for (clk, gate), want in zip(seq, observed):
            vals = {gc.clock_pin: clk, gc.data_pin: gate}
            try:
                m0 = statetable_next(inputs, table, vals, m0, f"{where} {c}")
                got = eval_function(sf, {**vals, states[0]: m0}, f"{where} {c}")
            except IndependentError as exc:
                return [f"{c} {what}: {exc}"]
            if want is not None and got != want:
                return [f"{c} {what}: at CLK {clk}, GATE {gate} the written statetable and "
                        f"state_function give {gc.output} {got}, the run shows {want}"]
        return []
    least = w.points[c]["least"]
    lv = w.levels[(c, "CLK->GCLK")][least]
    obs = [_level(lv["qa"]), _level(lv["qb"]), _level(lv["qz"])]
    logic = []
    if None in obs:
        logic.append(f"{c}: GCLK levels {lv} are not logic levels")
    else:
        logic += step([(0, 1), (1, 1), (0, 1)], "CLK->GCLK run (GATE at 1)", obs)
    if len(refs) != 4:
        logic.append(f"{c}: {len(refs)} no-charge runs, 4 wanted")
    for (s, ph), v in sorted(refs.items()):
        lvl = _level(v)
        if lvl is None:
            logic.append(f"{c}: no-charge run state {s} {ph}: GCLK {v:.3f} V is not a logic level")
            continue
        logic += step([(0, s), (1, s), (0, s), (1, s)], f"no-charge run, GATE at {s}, {ph}",
                      [None, None, None, lvl])
    if logic:       # the statetable and state_function are one item: one problem
        out.append(f"{c}: statetable {table!r} with state_function {sf!r}: " + "; ".join(logic))
    out += arc_type_problems(lib, where, gc, w)
    return out


def gate_sequential_problems(lib, where: str, w: Written, lat: Lat) -> list[str]:
    out = []
    for gc in GATES:
        if gc.family == "latch":
            out += latch_sequential_problems(lib, where, gc, w)
        else:
            refs = {k: own_strike(lat, gc.cell, label).vq for k, label in lat.refs[gc.cell].items()}
            out += clock_gate_problems(lib, where, gc, w, refs)
    return out


def written_cells_problems(lib, where: str) -> list[str]:
    out = []
    for gc in GATES:
        try:
            group_one(lib, "cell", gc.cell, where)
        except IndependentError as exc:
            out.append(str(exc))
    return out


def _gq(w):
    """(the written library, its path) of a Written or WrittenLib."""
    return w.product.lib, str(w.product.lib_path)


def test_latch_written_cells_and_header(lat_lib):
    """The three cells are in the written Liberty of the eight-cell run; its header's units
    readable and thresholds the kit's (the own runs use the written header's: test
    test_latch_written_runs_use_the_written_header)."""
    lib, where = _gq(lat_lib)
    agree(written_cells_problems(lib, where))
    agree(header_problems(lib, where, kit_header()))


def test_latch_written_cells_and_header_planted(lat_lib):
    """A cell's group renamed (one problem), the derating times 2 (one problem), the rise
    slew thresholds swapped (two)."""
    text = lat_lib.product.lib_text
    gc = GATES[1]
    gone = text.replace(f'cell ("{gc.cell}")', 'cell ("nokit_cell")')
    got = written_cells_problems(_reparse(gone, "gone"), "gone")
    assert len(got) == 1 and gc.cell in got[0], got
    kit = kit_header()
    t2 = text.replace("slew_derate_from_library : 1.0;", "slew_derate_from_library : 2.0;")
    sw = text.replace("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 80.0;X")
    sw = sw.replace("slew_upper_threshold_pct_rise : 80.0;", "slew_upper_threshold_pct_rise : 20.0;")
    sw = sw.replace("80.0;X", "80.0;")
    for name, planted, n in (("derate x 2", t2, 1), ("rise slew thresholds swapped", sw, 2)):
        assert planted != text, name
        assert len(header_problems(_reparse(planted, name), name, kit)) == n, name


def test_latch_written_runs_use_the_written_header(lat_written, lat):
    assert lat_written.th == lat.kit_th == kit_header()


def test_latch_written_grid_points_agree(lat_written):
    """Five points of each written arc's tables (both corners, three inside) against own
    runs at the written header's thresholds, 1 %."""
    lib, where = _gq(lat_written)
    for gc in GATES:
        assert len(set(lat_written.points[gc.cell].values())) == 5
    assert len(lat_written.own) == 6
    agree(gate_written_timing_problems(lib, where, lat_written.own))


def test_latch_written_grid_planted_rejected(lat_written):
    """Planted: every value times 2, rise and fall swapped, the load index reversed (the
    greatest load's values read for the least), one value doubled (exactly one problem
    more, naming it)."""
    w = lat_written
    text = w.product.lib_text
    lib, where = _gq(w)
    base = gate_written_timing_problems(lib, where, w.own)
    n = sum(len(v) * len(GATE_BY_CELL[c].arc_spec(a).tables) for (c, a), v in w.own.items())
    s0 = min(_cell_starts(text))

    def double(m):
        return re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda k: repr(2 * float(k.group(0))), m.group(0))
    doubled = text[:s0] + re.sub(r"values \(.*?\);", double, text[s0:], flags=re.S)
    assert len(gate_written_timing_problems(_reparse(doubled, "x2"), "x2", w.own)) == n
    swapped = _swap(_swap(text, "cell_rise (", "cell_fall ("), "rise_transition (", "fall_transition (")
    # RESET_B->Q has only fall tables: swapped it has none (one problem for the arc)
    assert len(gate_written_timing_problems(_reparse(swapped, "sw"), "sw", w.own)) >= n // 2
    t = written_tables_of(lib, GATES[0], where)["GATE->Q"]["cell_rise"]
    old = "index_2 (\"" + ", ".join(f"{x:g}" for x in t.ld_pf) + "\");"
    new = "index_2 (\"" + ", ".join(f"{x:g}" for x in reversed(t.ld_pf)) + "\");"
    assert old in text
    rev = _reparse(text.replace(old, new), "rev")
    assert len(gate_written_timing_problems(rev, "rev", w.own)) >= n // 2
    gc = GATES[2]
    tr, ld = w.points[gc.cell]["inner_b"]
    v = written_tables_of(lib, gc, where)["CLK->GCLK"]["cell_fall"].at(tr, ld)
    assert rel_err("x", v, w.own[(gc.cell, "CLK->GCLK")][(tr, ld)]["cell_fall"], TIMING_REL) is None
    one_lib = _reparse(_in_cell(text, repr(v), repr(2 * v), gc.cell), "one")
    got = gate_written_timing_problems(one_lib, "one", w.own)
    new_p = [x for x in got if x not in base]
    assert len(got) == len(base) + 1 and len(new_p) == 1
    assert f"{gc.cell} CLK->GCLK cell_fall at {tr} ns, {ld} pF" in new_p[0]


def test_latch_written_pin_caps_agree(lat_written):
    """The capacitance of GATE and D (latches), RESET_B (dlrtp_2), CLK and GATE (dlclkp_1)
    against the charge each pin's source gave over its edges in the own runs at the least
    point / vdd (GATE's and CLK's rising edge; the mean of D's, RESET_B's and the clock
    gate's GATE's rising and falling edges), 2 %."""
    lib, where = _gq(lat_written)
    assert {c: set(v) for c, v in lat_written.pin_caps.items()} == {gc.cell: set(gate_pins(gc)) for gc in GATES}
    agree(gate_pin_cap_problems(lib, where, lat_written.pin_caps))


def test_latch_written_pin_caps_planted_rejected(lat_written):
    """Planted: the capacitance unit times 2 (every pin), D's value doubled in one cell
    (exactly one problem more), the clock gate's CLK and GATE values swapped (two more)."""
    w = lat_written
    text = w.product.lib_text
    lib, where = _gq(w)
    n = sum(len(gate_pins(gc)) for gc in GATES)
    unit2 = _reparse(text.replace('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (2, "pf");'), "u2")
    assert len(gate_pin_cap_problems(unit2, "u2", w.pin_caps)) == n
    base = gate_pin_cap_problems(lib, where, w.pin_caps)
    gc = GATES[0]
    cap = _written_cap(lib, gc.cell, "D")
    one_lib = _reparse(_in_cell(text, f"capacitance : {cap!r};", f"capacitance : {2 * cap!r};", gc.cell), "d2")
    got = gate_pin_cap_problems(one_lib, "d2", w.pin_caps)
    assert len(got) == len(base) + 1 and sum(f"{gc.cell} pin D " in x for x in got) == 1, got
    # the clock gate's CLK and GATE values swapped (they differ by more than twice 2 %)
    icg = GATES[2]
    ck, ga = _written_cap(lib, icg.cell, "CLK"), _written_cap(lib, icg.cell, "GATE")
    assert abs(ck - ga) / min(ck, ga) > 2 * PIN_CAP_REL
    blk = slice(*_span(text, icg.cell))
    sw = text[:blk.start] + _swap(text[blk], f"capacitance : {ck!r};", f"capacitance : {ga!r};") + text[blk.stop:]
    got = gate_pin_cap_problems(_reparse(sw, "sw"), "sw", w.pin_caps)
    assert len(got) == len(base) + 2, got


def test_latch_written_sequential_agrees(lat_written, lat):
    """The latch groups (enable GATE, data_in D, clear !RESET_B of dlrtp_2), Q's function,
    the clock gate's statetable and state_function stepped through the own runs, and each
    arc's timing_type and timing_sense against the own runs' edge directions."""
    lib, where = _gq(lat_written)
    agree(gate_sequential_problems(lib, where, lat_written, lat))


def test_latch_written_sequential_planted_rejected(lat_written, lat):
    """Planted: enable and data_in swapped; enable !GATE; the clear removed; the statetable
    row 'L H : - : H' changed to L; the hold row 'H - : - : N' changed to L; state_function
    CLK + M0; GATE->Q falling_edge; D->Q negative_unate; CLK->GCLK non_unate. Each is
    rejected, and one of them among the three cells gives exactly one problem more."""
    w = lat_written
    text = w.product.lib_text
    lib, where = _gq(w)
    base = gate_sequential_problems(lib, where, w, lat)
    x, r, g = (c.cell for c in GATES)
    planted = {
        "enable/data_in swapped": (x, [('enable : "GATE";', 'enable : "D";'),
                                       ('data_in : "D";', 'data_in : "GATE";')]),
        "enable !GATE": (r, [('enable : "GATE";', 'enable : "!GATE";')]),
        "no clear": (r, [('\n            clear : "!RESET_B";', '')]),
        "statetable row": (g, [("L H : - : H", "L H : - : L")]),
        "hold row": (g, [("H - : - : N", "H - : - : L")]),
        "state_function": (g, [('state_function : "(CLK*M0)";', 'state_function : "(CLK+M0)";')]),
        "falling_edge": (x, [('timing_type : "rising_edge";', 'timing_type : "falling_edge";')]),
        "negative_unate": (r, [('related_pin : "D";\n                timing_type : "combinational";\n'
                                '                timing_sense : "positive_unate";',
                                'related_pin : "D";\n                timing_type : "combinational";\n'
                                '                timing_sense : "negative_unate";')]),
        "non_unate": (g, [('timing_sense : "positive_unate";', 'timing_sense : "non_unate";')]),
    }
    for name, (cell, swaps) in planted.items():
        t = text
        for a, b in swaps:
            t = _in_cell(t, a, b, cell)
        got = gate_sequential_problems(_reparse(t, name), name, w, lat)
        new = [p for p in got if p not in base]
        assert len(got) == len(base) + 1 and len(new) == 1 and cell in new[0], (name, got)


def test_latch_written_qcrit_attributes_equal_report(lat_lib):
    """omen_qcrit_* of each cell against `report --format json --run R` of the same run."""
    lib, where = _gq(lat_lib)
    rep = report_json(lat_lib.product.ws, "--run", lat_lib.run)
    problems = []
    for gc in GATES:
        problems += qcrit_attr_problems(lib, where, rep, gc.cell)
    agree(problems)


def test_latch_written_qcrit_planted_rejected(lat_lib):
    """omen_qcrit_min_fc times 2 and the greatest for the least (rejected); one node's
    figure doubled among the three cells (exactly one problem)."""
    w = lat_lib
    text = w.product.lib_text
    rep = report_json(w.product.ws, "--run", w.run)
    gc = GATES[1]
    qmin, nodes, _ = qcrit_attr(w.product.lib, "w", gc.cell)
    vals = [v for v in nodes.values() if v is not None]
    m = re.search(r"omen_qcrit_min_fc : ([^;]+);", text[slice(*_span(text, gc.cell))])
    for name, planted in (("x2", f"omen_qcrit_min_fc : {2 * qmin!r};"),
                          ("max for min", f"omen_qcrit_min_fc : {max(vals)!r};")):
        t = _in_cell(text, m.group(0), planted, gc.cell)
        assert len(qcrit_attr_problems(_reparse(t, name), name, rep, gc.cell)) >= 1, name
    k, v = next((k, v) for k, v in nodes.items() if v is not None and v > qmin)
    t = _in_cell(text, f"{k}={v!r}", f"{k}={2 * v!r}", gc.cell)
    probs = [p for c in GATES for p in qcrit_attr_problems(_reparse(t, "one"), "one", rep, c.cell)]
    assert len(probs) == 1 and gc.cell in probs[0], probs


def test_latch_written_other_entries(lat_lib):
    """nom_voltage, nom_temperature, operating conditions, voltage_unit, the pulse time
    constants, each cell's area, its pins' direction and its clock pin's clock flag, against
    the runs' conditions and the kit's Liberty."""
    lib, where = _gq(lat_lib)
    kit = kit_cells_lib()
    problems = []
    for gc in GATES:
        pins = tuple(dict.fromkeys((gc.clock_pin, gc.data_pin, *gate_pins(gc), gc.output)))
        problems += other_entry_problems(lib, where, kit, gc.cell, pins, gc.clock_pin)
    agree(problems)


def test_latch_written_other_entries_planted_rejected(lat_lib):
    """A cell's area times 2, D given as an output: one problem each."""
    w = lat_lib
    text = w.product.lib_text
    kit = kit_cells_lib()
    gc = GATES[0]
    pins = (gc.clock_pin, gc.data_pin, gc.output)
    area = one(group_one(w.product.lib, "cell", gc.cell, "w"), "area", "w")
    for name, (a, b) in {"area x 2": (f"area : {area!r};", f"area : {2 * float(area)!r};"),
                         "D as output": ('pin ("D") {\n            direction : "input";',
                                         'pin ("D") {\n            direction : "output";')}.items():
        got = other_entry_problems(_reparse(_in_cell(text, a, b, gc.cell), name), name, kit, gc.cell, pins, gc.clock_pin)
        assert len(got) == 1, (name, got)


def test_statetable_and_function_readers():
    """The statetable stepper and function reader on the kit's clock-gate table, and on
    garbled input."""
    tab = "L L : - : L,L H : - : H,H - : - : N"
    ins = ["CLK", "GATE"]
    assert statetable_next(ins, tab, {"CLK": 0, "GATE": 1}, None, "x") == 1
    assert statetable_next(ins, tab, {"CLK": 1, "GATE": 0}, 1, "x") == 1
    assert statetable_next(ins, tab, {"CLK": 1, "GATE": 0}, None, "x") is None
    assert eval_function("(CLK*M0)", {"CLK": 1, "M0": 1}, "x") == 1
    assert eval_function("!CLK + M0'", {"CLK": 1, "M0": 1}, "x") == 0
    with pytest.raises(IndependentError, match="not read"):
        statetable_next(ins, "L L - L", {"CLK": 0, "GATE": 0}, None, "x")
    with pytest.raises(IndependentError, match="not read"):
        eval_function("CLK ^^ M0", {"CLK": 1, "M0": 1}, "x")
    with pytest.raises(IndependentError, match="no value"):
        eval_function("CLK*M0", {"CLK": 1, "M0": None}, "x")
