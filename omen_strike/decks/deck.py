"""Fill the deck template (decks/cell.sp) for a strike run or a deck-sanity run.

One template serves both: a strike deck holds the data input at the stored
value and carries one EXP current source per (storage node, phase); a sanity
deck toggles the data input so that Q rises at one active edge and falls at
the next, with the clock ramp and output load of one table point.

Times: the clock's 50 % crossings are the edge times. With period T and the
clock starting at its inactive level, active edges fall at T/2, 3T/2, 5T/2
and inactive edges at T, 2T (bench specification, section 5.2). A strike deck
strikes in the two phases after the first active edge and samples Q at the
second (3T/2); a sanity deck clocks Q up at 3T/2 and down at 5T/2.
"""
from __future__ import annotations

import hashlib
import json
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .. import config
from ..errors import NetlistError, OmenError
from ..kit.netlist import read_subckt
from ..results import StorageNode
from .files import file_hash, files_read

TEMPLATE = Path(__file__).with_name("cell.sp")
PROBE_SUFFIX = "__omen_probe"
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}


@dataclass
class Deck:
    path: Path
    text: str
    files: list            # files the deck reads (models, netlists), resolved paths
    key: str               # sha256 of deck text, contents of files read, option values
    vdd_v: float
    tran: tuple            # (tstep, tstop, tmax) in seconds
    sources: dict = field(default_factory=dict)   # (node, phase) -> (source name, sense name, t0 s)
    sample_time: float = 0.0                      # nominal time of the sampling edge
    sample_edge_after: float = 0.0                # the sampling edge is the first active edge after this
    edges: dict = field(default_factory=dict)     # sanity: {"rise": (t_clk_edge, ...), "fall": ...}
    clock_net: str = "clk"
    output_net: str = "q"
    active: str = "rising"
    slew_ns: float | None = None
    load_pf: float | None = None
    complement_sources: tuple = ()                # sources held at the complement of the stored value
    other_outputs: tuple = ()                     # nets of the outputs recorded beside Q (q_n)
    # timing decks (sanity_deck): what timing.measure_point reads
    arc: str = ""                                 # "CLK->Q", "CLK_N->Q", "RESET_B->Q", "SET_B->Q"
    input_net: str = ""                           # the net whose edge starts each delay
    input_rising: bool = True                     # direction of that edge
    charge_windows: dict = field(default_factory=dict)  # pin_charge_fc key -> (source, t0 s, t1 s)
    q_still_after: float | None = None            # Q holds its level from here to the end
    clock_quiet_after: float | None = None        # the clock stays at its inactive level from here
    altered: tuple = ()                           # elements a shared session alters per point
    comb_points: int = 0                          # breakpoints of the time-point comb


def _fmt(x: float) -> str:
    return f"{x:.9g}"


def subckt_block(path: Path, cell: str) -> tuple[list[str], list[str]]:
    """(ports, element lines) of `.subckt cell` in a SPICE file, read by kit.netlist."""
    sub = read_subckt(Path(path), cell)
    return list(sub.ports), [it.to_line() for it in sub.items]


def write_probed_netlist(src: Path, cell: str, nodes: list[str], out: Path) -> list[str]:
    """Copy `.subckt cell` from src into out, renamed, with the storage nodes added as ports.

    Capacitor lines are written sorted (Magic writes them in a new order on
    every run), so the same extraction gives the same bytes and the same key.
    Returns the port list of the probed subckt.
    """
    sub = read_subckt(Path(src), cell)
    nets = set(sub.nets())
    missing = [n for n in nodes if n not in nets]
    if missing:
        raise NetlistError(f"{src}: cell {cell} has no node {', '.join(missing)}")
    cap_items = sub.capacitors
    cap_ids = {id(it) for it in cap_items}
    caps = sorted(it.to_line() for it in cap_items)
    rest = [it.to_line() for it in sub.items if id(it) not in cap_ids]
    new_ports = list(sub.ports) + [n for n in nodes if n not in sub.ports]
    text = [f"* {cell}, storage nodes brought out as ports (omen-strike)",
            f".subckt {cell}{PROBE_SUFFIX} " + " ".join(new_ports)]
    text += rest + caps + [".ends", ""]
    out.write_text("\n".join(text))
    return new_ports


def deck_key(text: str, files: list[Path], option_values: dict) -> str:
    h = hashlib.sha256()
    h.update(b"deck\0" + text.encode())
    for p in files:
        h.update(f"\0file\0{p.name}\0{file_hash(p)}".encode())
    h.update(b"\0options\0" + json.dumps(option_values, sort_keys=True).encode())
    return h.hexdigest()


def _input_sources(ports: list[str], cellspec, data_value: str, complement_value: str,
                   vdd: float, waves: dict | None = None) -> str:
    """Voltage sources for every input port but the clock and the supplies
    (bench specification, section 5.2).

    D carries the data (a DC value or a PWL); the cell's ties hold enables at the
    level that selects D (DE = 1, SCE = 0) and asynchronous set and reset inactive
    (config/cells.toml); a `complement` pin (SCD) carries complement_value, the
    complement of the data, so that a wrong mux selection shows up. waves (timing
    decks only): pin -> a source value (a PWL) that replaces a tie or complement pin's
    own, for a pin that a timing deck moves (an asynchronous pin, a toggled static pin).
    """
    lines = []
    outputs = set(cellspec.outputs)
    waves = waves or {}
    for p in ports:
        if p in SUPPLY_NETS or p == cellspec.clock_pin or p in outputs:
            continue
        net = p.lower()
        tie = cellspec.tie(p)
        if p in waves and (tie is not None or p in cellspec.complement):
            lines.append(f"V{p} {net} 0 {waves[p]}")
        elif p == "D":
            lines.append(f"VD {net} 0 {data_value}")
        elif tie is not None:
            lines.append(f"V{p} {net} 0 {_fmt(vdd * tie)}")
        elif p in cellspec.complement:
            lines.append(f"V{p} {net} 0 {complement_value}")
        else:
            raise OmenError(f"deck: cell {cellspec.name}: no rule for input pin {p} "
                            "(config/cells.toml gives ties and complement pins)")
    unused = sorted(set(waves) - {p for p in ports if cellspec.tie(p) is not None
                                  or p in cellspec.complement})
    if unused:
        raise OmenError(f"deck: cell {cellspec.name}: a wave for {', '.join(unused)}, which is "
                        "no tie or complement pin of its netlist")
    return "\n".join(lines)


def _other_loads(cellspec, load_f: float) -> str:
    """A load on each output of the cell but Q (Q_N of dfbbn_1)."""
    return "\n".join(f"CLOAD_{p} {p.lower()} 0 {_fmt(load_f)}" for p in cellspec.outputs[1:]) \
        or "* no other output"


def _clock(active: str, period: float, duty: float, ramp: float, vdd: float,
           pulses: int | None = None) -> dict:
    """PULSE fields so that the first active 50 % crossing is at period/2. With `pulses`
    (timing decks) the clock makes that many pulses and then stays at its inactive level."""
    high = period * duty
    if active == "rising":
        v1, v2 = 0.0, vdd
        width = high - ramp
    elif active == "falling":
        v1, v2 = vdd, 0.0
        width = (period - high) - ramp
    else:
        raise OmenError(f"deck: clock '{active}' is not an edge (latches are not built)")
    if width <= 0:
        raise OmenError(f"deck: clock ramp {ramp} s does not fit a phase of period {period} s")
    return {"clk_v1": _fmt(v1), "clk_v2": _fmt(v2), "clk_delay": _fmt(period / 2 - ramp / 2),
            "clk_ramp": _fmt(ramp), "clk_width": _fmt(width), "clk_period": _fmt(period),
            "clk_pulses": "" if pulses is None else f" {int(pulses)}"}


def _fill(values: dict) -> str:
    tpl = Template(TEMPLATE.read_text())
    try:
        return tpl.substitute(values)
    except KeyError as exc:
        raise OmenError(f"{TEMPLATE}: no value for ${{{exc.args[0]}}}") from exc


def _common(kit_name, cell, corner, opts, view, model_lib, netlist, ports, nodes, deck_dir):
    deck_dir.mkdir(parents=True, exist_ok=True)
    probed = deck_dir / "cell_probed.sp"
    new_ports = write_probed_netlist(Path(netlist), cell, nodes, probed)
    inst = []
    for p in new_ports:
        if p in SUPPLY_NETS:
            inst.append(SUPPLY_NETS[p])
        elif p in ports:
            inst.append(p.lower())
        else:
            inst.append("x_" + p)
    return {
        "kit": kit_name, "cell": cell, "corner": corner.name,
        "model_section": corner.model_section, "vdd_v": _fmt(corner.vdd_v),
        "temp_c": _fmt(corner.temp_c), "view": view, "option_set": opts.name,
        "model_lib": str(model_lib), "netlist": probed.name,
        "reltol": _fmt(opts.reltol), "abstol": _fmt(opts.abstol), "vntol": _fmt(opts.vntol),
        "chgtol": _fmt(opts.chgtol), "instance_nodes": " ".join(inst),
        "probed_cell": cell + PROBE_SUFFIX,
    }


_LIB_LINE = re.compile(r"^\s*\.lib\s+\S+\s+\S+\s*$", re.IGNORECASE)
_LIB_FILES: dict = {}


def _deck_files(text: str, deck_dir: Path) -> list[Path]:
    """files_read of a deck. Following the kit's model library through its includes takes
    about 0.2 s, for each of the hundreds of timing decks of a measure: the files a `.lib`
    line reads are kept for the process and used again while every one of them has the
    size and modification time it had (checked on each use)."""
    lines = text.splitlines()
    out: list[Path] = []
    for line in lines:
        if not _LIB_LINE.match(line):
            continue
        target = line.split()[1].strip("\"'")
        key = (line.strip(), "" if Path(target).is_absolute() else str(Path(deck_dir).resolve()))
        hit = _LIB_FILES.get(key)
        if hit is not None:
            try:
                fresh = all((p.stat().st_mtime_ns, p.stat().st_size) == stamp for p, stamp in hit)
            except OSError:
                fresh = False
            if not fresh:
                hit = None
        if hit is None:
            found = files_read(line, deck_dir)
            hit = [(p, (p.stat().st_mtime_ns, p.stat().st_size)) for p in found]
            _LIB_FILES[key] = hit
        out += [p for p, _stamp in hit if p not in out]
    rest = "\n".join(line for line in lines if not _LIB_LINE.match(line))
    out += [p for p in files_read(rest, deck_dir) if p not in out]
    return out


def _finish(text: str, deck_dir: Path, opts, source_netlist: Path) -> tuple[Path, list, str]:
    """Write the deck; its key covers the files it reads and the netlist the probed copy
    was made from (the copy drops comments, so it alone would miss a change there)."""
    path = deck_dir / "deck.sp"
    path.write_text(text)
    files = _deck_files(text, deck_dir)
    src = Path(source_netlist).resolve()
    if src not in files:
        files.append(src)
    return path, files, deck_key(text, files, opts.values())


def strike_deck(kit_name: str, cellspec, corner, opts, view: str, model_lib: Path,
                netlist: Path, nodes: list[StorageNode], deck_dir: Path) -> Deck:
    """A deck for the Qcrit searches of one cell at one corner, view and option set.

    The stored state is set by altering VD's DC value (and a complement pin's, SCD, to
    the other level); each (node, phase) has its own source, with its amplitude
    altered per transient.
    """
    cond, pulse = config.conditions(), config.pulse()
    period = cond.clock_period_ns * 1e-9
    ramp = cond.input_ramp_ps * 1e-12
    ports, _ = subckt_block(Path(netlist), cellspec.name)
    values = _common(kit_name, cellspec.name, corner, opts, view, model_lib, netlist, ports,
                     [n.node for n in nodes], deck_dir)
    clk = _clock(cellspec.active, period, cond.clock_duty, ramp, corner.vdd_v)
    # The phases after the first active edge (T/2): the cell is initialised by that edge
    # (bench specification, section 5.2), then struck in the phase that follows it or in the
    # one after the inactive edge at T, and sampled at the next active edge, 3T/2.
    t_act, t_inact, t_next = 0.5 * period, 1.0 * period, 1.5 * period
    level_after_active = 1 if cellspec.active == "rising" else 0
    mid_after_active = (t_act + t_inact) / 2
    mid_after_inactive = (t_inact + t_next) / 2
    tr, tf = pulse.tau_rise_ps * 1e-12, pulse.tau_fall_ps * 1e-12
    lines, sources = [], {}
    for i, n in enumerate(nodes):
        for phase in ("opaque", "transparent"):
            opaque_mid = mid_after_active if n.opaque_level == level_after_active else mid_after_inactive
            other_mid = mid_after_inactive if opaque_mid == mid_after_active else mid_after_active
            t0 = opaque_mid if phase == "opaque" else other_mid
            name = f"ISTRIKE{i}{phase[0].upper()}"
            sense = f"VSENSE{i}{phase[0].upper()}"
            mid = f"xs{i}{phase[0]}"
            lines.append(f"* {n.latch} node {n.node}, {phase} phase, t0 = {_fmt(t0)} s")
            lines.append(f"{sense} x_{n.node} {mid} 0")
            lines.append(f"{name} 0 {mid} EXP(0 0 {_fmt(t0)} {_fmt(tr)} {_fmt(t0)} {_fmt(tf)})")
            sources[(n.node, phase)] = (name.lower(), sense.lower(), t0)
    lines += _breakpoint_comb(sorted({v[2] for v in sources.values()}), tr, tf)
    values.update(clk)
    values.update({
        "purpose": "Qcrit strikes (bench specification, sections 5.1 to 5.5)",
        "clock_net": cellspec.clock_pin.lower(),
        "input_sources": _input_sources(ports, cellspec, "0", _fmt(corner.vdd_v), corner.vdd_v),
        "output_net": "q", "load": _fmt(cond.output_load_ff * 1e-15),
        "other_loads": _other_loads(cellspec, cond.output_load_ff * 1e-15),
        "strike_sources": "\n".join(lines),
    })
    text = _fill(values)
    path, files, key = _finish(text, deck_dir, opts, netlist)
    tmax = opts.tran_max_step_ps * 1e-12
    tstop = t_next + 2 * ramp
    return Deck(path=path, text=text, files=files, key=key, vdd_v=corner.vdd_v,
                tran=(1e-12, tstop, tmax), sources=sources, sample_time=t_next,
                sample_edge_after=t_inact + ramp, clock_net=cellspec.clock_pin.lower(),
                active=cellspec.active,
                complement_sources=tuple(f"v{p.lower()}" for p in cellspec.complement
                                         if p in ports),
                other_outputs=tuple(p.lower() for p in cellspec.outputs[1:]))


def comb_times(t0: float, tau_r: float, tau_f: float) -> list[float]:
    """Time points that the comb source puts after a strike instant t0.

    ngspice places a time point at every PWL corner of any source, so a zero
    PWL source on a resistor makes the transient resolve the 5 ps rise of the
    pulse although the option set allows 10 ps steps. Measured on dfxtp_1,
    nominal, default options, plain view (2026-12-17): without the comb the
    applied charge came out 3.1 % short (the charge check allows 0.5 %); with
    this comb 0.004 % short, and a transient takes 5 % longer.
    """
    pts, t = [], 0.0
    for step, until in ((2e-12, 4 * tau_r), (5e-12, 2 * tau_f), (10e-12, 5 * tau_f)):
        while t < until - 1e-18:
            t += step
            pts.append(t0 + t)
    return pts


def _comb_source(pts: list[float], what: str) -> list[str]:
    """A zero PWL source on a resistor whose corners are the time points pts."""
    pts = sorted(set(round(p, 16) for p in pts if p > 0))
    body = " ".join(f"{_fmt(p)} 0" for p in pts)
    return [f"* time-point comb: a zero PWL source whose corners set ngspice time points {what}",
            f"VCOMB comb 0 PWL(0 0 {body})", "RCOMB comb 0 1k"]


def _breakpoint_comb(t0s: list[float], tau_r: float, tau_f: float) -> list[str]:
    pts = []
    for t0 in t0s:
        pts.append(t0)
        pts += comb_times(t0, tau_r, tau_f)
    return _comb_source(pts, "through each strike")


# Time points of a timing deck around each clock (or asynchronous pin) edge and data edge
# that it measures (timing.measure_point). With the option set's 10 ps largest step, Q edges
# of 11 to 25 ps (the least loads) were resolved by two or three time points: an independent
# run with a 1 ps step (tests/test_independent.py, 2026-12-17) read the output transitions at
# 0.0005 pF 4 to 28 % shorter, and the clock's charge over its edge 2.7 % larger, than the
# bench did. The comb is a row of breakpoints (corners of zero PULSE sources): after each one
# ngspice cuts its step to a tenth of the gap to the next and lets it grow again, so
# breakpoints 2 ps apart gave time steps of at most 1.06 ps, and 1 ps apart at most 0.53 ps
# with four times the time points (sdfxtp_1, plain view, 2026-12-17). Below 5 fF of load the
# breakpoints are 2 ps apart to 1 ns after the edge's 50 % point, then 4 ps apart to 3 ns
# after it; from 5 fF (Q edges of 45 ps and more) 4 ps and 8 ps. Against breakpoints 1 ps and
# 2 ps apart (dfxtp_1, plain view, five points, 2026-12-17) delays moved by at most 1e-5,
# output transitions by at most 0.22 % (at 0.0005 pF; 0.044 % from 0.008 pF) and pin charges
# by at most 0.03 %, and a transient took a half to a third of the time.
TIMING_COMB = {"fast": ((2e-12, 1e-9), (4e-12, 3e-9)),   # (spacing, up to this long after the
               "slow": ((4e-12, 1e-9), (8e-12, 3e-9))}   # edge's 50 % point), below / from 5 fF
FAST_LOAD_F = 5e-15
DATA_COMB_STEP_S = 2e-12   # the comb through each data and static-pin edge
COMB_BEFORE_S = 50e-12     # at most this much of a slow clock ramp before its 50 % point is combed
EDGE_LEAD_S = 5e-12        # the comb and the charge windows start this long before an edge's ramp
DATA_COMB_S = 0.3e-9       # comb after each data edge (the window of its charge)
EDGE_TAIL_S = 0.1e-9       # a clock or asynchronous pin's charge window ends this long after its ramp
TOGGLE_GAP_S = 1e-9        # static-pin toggles: from the clock's last ramp, and between edges
ASYNC_LEAD_S = 1e-9        # asynchronous arc: from the clock's last ramp to the pin's ramp


def _segment(first: float, step: float, until: float) -> tuple[float, float, int]:
    """(first, step, corners) from `first` to at least `until`, with a count of corners one
    more than a multiple of 3 (a comb PULSE has three corners per period): the segment ends
    up to two spacings past `until`."""
    n = int(round((until - first) / step))
    return (first, step, 3 * -(-n // 3) + 1)


def comb_kind(load_f: float) -> str:
    """"fast" below 5 fF of load (Q edges of 11 to 25 ps), else "slow"."""
    return "fast" if load_f < FAST_LOAD_F else "slow"


def timing_comb_segments(t_edge: float, ramp: float, load_f: float) -> list[tuple[float, float, int]]:
    """The comb around an edge whose 50 % point is at t_edge, as (first time, spacing,
    corners) segments (TIMING_COMB of the load): from just before its ramp starts (from 50 ps
    before t_edge for a slower ramp, whose start is a time point of its source already; the
    start moves up to two spacings earlier so that the segment ends on t_edge + 1 ns) to 1 ns
    after t_edge, then coarser to 3 ns after it."""
    (s1, u1), (s2, u2) = TIMING_COMB[comb_kind(load_f)]
    start = t_edge - min(ramp / 2, COMB_BEFORE_S) - EDGE_LEAD_S
    n = 3 * -(-int(round((t_edge + u1 - start) / s1)) // 3)
    first = (t_edge + u1 - n * s1, s1, n + 1)
    return [first, _segment(t_edge + u1 + s2, s2, t_edge + u2)]


def data_comb_segment(t_start: float) -> tuple[float, float, int]:
    """From just before a data edge that starts at t_start, over its charge window (and up to
    two spacings past it)."""
    return _segment(t_start - EDGE_LEAD_S, DATA_COMB_STEP_S, t_start + DATA_COMB_S)


def segment_times(seg: tuple[float, float, int]) -> list[float]:
    first, step, n = seg
    return [first + k * step for k in range(n)]


def timing_comb_times(t_edge: float, ramp: float, load_f: float) -> list[float]:
    """The time points of timing_comb_segments, in order."""
    return [t for seg in timing_comb_segments(t_edge, ramp, load_f) for t in segment_times(seg)]


def data_comb_times(t_start: float) -> list[float]:
    """The time points of data_comb_segment, in order."""
    return segment_times(data_comb_segment(t_start))


def _comb_sources(segments: list[tuple[float, float, int]], what: str) -> tuple[list[str], tuple]:
    """Zero-amplitude PULSE sources on resistors whose corners are the comb's time points.

    ngspice places a time point at every corner of a PULSE or PWL source. A PULSE whose rise,
    width and fall each last one spacing, with a period of three spacings, has a corner every
    spacing from its delay on, for 3 x NP spacings (with no width, ngspice 45 set no time
    point at its corners: tried 2026-12-17); so each segment (first time, spacing, count)
    of the comb is one source of eight numbers. A shared session alters
    them per point (engine/session.py): a PWL comb would need thousands of numbers per
    alter, and libngspice cuts a command at about 1000 characters without a word.
    Returns (deck lines, source names)."""
    lines = [f"* time-point comb: zero PULSE sources whose corners set ngspice time points {what}"]
    names = []
    for k, (first, step, n) in enumerate(segments):
        if n < 4 or (n - 1) % 3 or step <= 0 or first <= 0:
            raise OmenError(f"deck: comb segment ({first}, {step}, {n}) is not a comb")
        pulses = (n - 1) // 3
        lines += [f"VCOMB{k} comb{k} 0 PULSE(0 0 {_fmt(first)} {_fmt(step)} {_fmt(step)} "
                  f"{_fmt(step)} {_fmt(3 * step)} {pulses})", f"RCOMB{k} comb{k} 0 1k"]
        names.append(f"vcomb{k}")
    return lines, tuple(names)


# Time a phase of the sanity clock allows per pF of load, beyond the ramp and 3 ns: at
# signoff_slow and low_voltage a 4 ns period left Q short of its 80 % point at 0.16 pF
# (runs of 2026-12-17); 30 ns/pF gives that load about 5 ns more.
SANITY_S_PER_F = 30e-9 / 1e-12


def sanity_period(slew_full_s: float, base_period_s: float, load_f: float = 0.0) -> float:
    """A clock period long enough for the ramp and for Q to settle into the load:
    each phase holds the ramp, 3 ns, and 30 ns per pF of load."""
    return max(base_period_s, 2 * (slew_full_s + 3e-9 + SANITY_S_PER_F * load_f))


def static_pins(cellspec, ports: list[str]) -> list[str]:
    """Input pins of the cell held at one level in a timing deck of its clock arc: ties and
    complement pins (DE, SCE, SCD), in port order; asynchronous pins have arcs of their own."""
    asyn = {a.pin for a in cellspec.async_arcs}
    return [p for p in ports if p not in asyn and p != "D"
            and (cellspec.tie(p) is not None or p in cellspec.complement)]


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{_fmt(t)} {_fmt(v)}" for t, v in points) + ")"


def sanity_deck(kit_name: str, cellspec, corner, opts, view: str, model_lib: Path,
                netlist: Path, slew_full_s: float, load_pf: float, deck_dir: Path,
                arc: str | None = None) -> Deck:
    """A timing deck of one arc of the cell at one (input ramp, load) point.

    slew_full_s is the full 0-100 % ramp of the arc's input (the caller turns the table's
    input transition into it with the Liberty's slew thresholds and derating). arc: the
    clock arc (the default) or one of cellspec.async_arcs by name ("RESET_B->Q").
    """
    if arc is None or arc == cellspec.clock_arc:
        return _clock_arc_deck(kit_name, cellspec, corner, opts, view, model_lib, netlist,
                               slew_full_s, load_pf, deck_dir)
    for a in cellspec.async_arcs:
        if a.arc == arc:
            return _async_arc_deck(kit_name, cellspec, a, corner, opts, view, model_lib,
                                   netlist, slew_full_s, load_pf, deck_dir)
    raise OmenError(f"deck: cell {cellspec.name} has no arc {arc} (its arcs: "
                    + ", ".join([cellspec.clock_arc] + [a.arc for a in cellspec.async_arcs]) + ")")


def _clock_arc_deck(kit_name, cellspec, corner, opts, view, model_lib, netlist, slew_full_s,
                    load_pf, deck_dir) -> Deck:
    """Clocks a 1 then a 0 through the cell: Q rises at the active edge at 3T/2 and falls
    at the one at 5T/2. The clock makes three pulses and then stays at its inactive level;
    after its last ramp each static pin (DE, SCE, SCD) goes to its other level and back, one
    pin at a time, so that the charge its source gives over each edge measures its
    capacitance. Q holds its level through those toggles (timing.measure_point checks it)."""
    cond = config.conditions()
    period = sanity_period(slew_full_s, cond.clock_period_ns * 1e-9, load_pf * 1e-12)
    ramp_d = cond.input_ramp_ps * 1e-12
    ports, _ = subckt_block(Path(netlist), cellspec.name)
    values = _common(kit_name, cellspec.name, corner, opts, view, model_lib, netlist, ports,
                     [], deck_dir)
    clk = _clock(cellspec.active, period, cond.clock_duty, slew_full_s, corner.vdd_v, pulses=3)
    vdd = corner.vdd_v
    # D: 0 until the inactive edge at T, then 1; 0 again from the inactive edge at 2T.
    t1, t2 = period, 2 * period
    d_pts = [(0, 0), (t1, 0), (t1 + ramp_d, vdd), (t2, vdd), (t2 + ramp_d, 0)]
    c_pts = [(0, vdd), (t1, vdd), (t1 + ramp_d, 0), (t2, 0), (t2 + ramp_d, vdd)]
    t_rise, t_fall = 1.5 * period, 2.5 * period
    clk_start = t_rise - slew_full_s / 2
    windows = {f"{cellspec.clock_pin}_active": ("vclk", clk_start - EDGE_LEAD_S,
                                                 clk_start + slew_full_s + EDGE_TAIL_S),
               "D_rise": ("vd", t1 - EDGE_LEAD_S, t1 + DATA_COMB_S),
               "D_fall": ("vd", t2 - EDGE_LEAD_S, t2 + DATA_COMB_S)}
    load_f = load_pf * 1e-12
    comb = timing_comb_segments(t_rise, slew_full_s, load_f) \
        + timing_comb_segments(t_fall, slew_full_s, load_f)
    comb += [data_comb_segment(t1), data_comb_segment(t2)]
    # Static pins: after the clock's last (inactive) edge at 3T, one pin at a time.
    statics = static_pins(cellspec, ports)
    waves, t_next = {}, 3 * period + slew_full_s / 2 + TOGGLE_GAP_S
    q_still = t_next - EDGE_LEAD_S if statics else None
    for p in statics:
        level = vdd * cellspec.tie(p) if cellspec.tie(p) is not None else c_pts[-1][1]
        other = vdd - level
        pts = list(c_pts) if p in cellspec.complement else [(0, level)]
        a, b = t_next, t_next + TOGGLE_GAP_S
        pts += [(a, level), (a + ramp_d, other), (b, other), (b + ramp_d, level)]
        waves[p] = _pwl(pts)
        first, second = ("fall", "rise") if level > vdd / 2 else ("rise", "fall")
        src = f"v{p.lower()}"
        windows[f"{p}_{first}"] = (src, a - EDGE_LEAD_S, a + DATA_COMB_S)
        windows[f"{p}_{second}"] = (src, b - EDGE_LEAD_S, b + DATA_COMB_S)
        comb += [data_comb_segment(a), data_comb_segment(b)]
        t_next = b + TOGGLE_GAP_S
    tstop = t_next if statics else t_fall + period / 2
    comb_lines, comb_names = _comb_sources(comb, "through the measured clock, data and "
                                           "static-pin edges")
    values.update(clk)
    values.update({
        "purpose": f"deck sanity, {cellspec.clock_arc}, clock ramp {_fmt(slew_full_s)} s, "
                   f"load {_fmt(load_pf)} pF (bench specification, section 8.2)",
        "clock_net": cellspec.clock_pin.lower(),
        "input_sources": _input_sources(ports, cellspec, _pwl(d_pts), _pwl(c_pts), vdd, waves),
        "output_net": "q", "load": _fmt(load_pf * 1e-12),
        "other_loads": _other_loads(cellspec, cond.output_load_ff * 1e-15),
        "strike_sources": "* no strike\n" + "\n".join(comb_lines),
    })
    text = _fill(values)
    path, files, key = _finish(text, deck_dir, opts, netlist)
    tmax = opts.tran_max_step_ps * 1e-12
    altered = ("vclk", "vd") + tuple(f"v{p.lower()}" for p in cellspec.complement if p in ports) \
        + tuple(f"v{p.lower()}" for p in statics if p not in cellspec.complement) \
        + ("cload",) + comb_names
    return Deck(path=path, text=text, files=files, key=key, vdd_v=vdd,
                tran=(1e-12, tstop, tmax), edges={"rise": t_rise, "fall": t_fall},
                clock_net=cellspec.clock_pin.lower(), active=cellspec.active,
                slew_ns=slew_full_s * 1e9, load_pf=load_pf,
                other_outputs=tuple(p.lower() for p in cellspec.outputs[1:]),
                arc=cellspec.clock_arc, input_net=cellspec.clock_pin.lower(),
                input_rising=cellspec.active == "rising", charge_windows=windows,
                q_still_after=q_still, clock_quiet_after=q_still,
                altered=tuple(dict.fromkeys(altered)), comb_points=sum(c[2] for c in comb))


def _async_arc_deck(kit_name, cellspec, arc, corner, opts, view, model_lib, netlist,
                    slew_full_s, load_pf, deck_dir) -> Deck:
    """An asynchronous arc (clear: RESET_B falls, Q falls; preset: SET_B falls, Q rises).

    D holds the level the arc moves Q from (1 for a clear, 0 for a preset) and two clock
    pulses (period and ramp of section 5.2) store it; the clock then stays at its inactive
    level. The pin falls with the table point's ramp 1 ns after the clock's last ramp, holds
    its active level for the ramp, 3 ns and 30 ns per pF of load (Q settles into its load),
    and is released with the same ramp; Q holds its new level through the release."""
    cond = config.conditions()
    vdd = corner.vdd_v
    period = cond.clock_period_ns * 1e-9
    ramp_d = cond.input_ramp_ps * 1e-12
    ports, _ = subckt_block(Path(netlist), cellspec.name)
    if arc.pin not in ports:
        raise OmenError(f"deck: cell {cellspec.name} has no pin {arc.pin} for its arc {arc.arc}")
    values = _common(kit_name, cellspec.name, corner, opts, view, model_lib, netlist, ports,
                     [], deck_dir)
    clk = _clock(cellspec.active, period, cond.clock_duty, ramp_d, vdd, pulses=2)
    q_from = vdd if arc.output_edge == "fall" else 0.0
    start = 2 * period + ramp_d / 2 + ASYNC_LEAD_S          # the pin's ramp starts here
    t_act = start + slew_full_s / 2
    release = start + slew_full_s + 3e-9 + SANITY_S_PER_F * load_pf * 1e-12
    t_rel = release + slew_full_s / 2
    tstop = release + slew_full_s + EDGE_TAIL_S + TOGGLE_GAP_S
    wave = _pwl([(0, vdd), (start, vdd), (start + slew_full_s, 0), (release, 0),
                 (release + slew_full_s, vdd)])
    src = f"v{arc.pin.lower()}"
    windows = {f"{arc.pin}_fall": (src, start - EDGE_LEAD_S, start + slew_full_s + EDGE_TAIL_S),
               f"{arc.pin}_rise": (src, release - EDGE_LEAD_S,
                                   release + slew_full_s + EDGE_TAIL_S)}
    comb = timing_comb_segments(t_act, slew_full_s, load_pf * 1e-12) \
        + timing_comb_segments(t_rel, slew_full_s, load_pf * 1e-12)[:1]
    comb_lines, comb_names = _comb_sources(comb, f"through the edges of {arc.pin} and Q")
    values.update(clk)
    values.update({
        "purpose": f"deck sanity, {arc.arc} ({arc.timing_type}), {arc.pin} ramp "
                   f"{_fmt(slew_full_s)} s, load {_fmt(load_pf)} pF (bench specification, "
                   "section 8.2)",
        "clock_net": cellspec.clock_pin.lower(),
        "input_sources": _input_sources(ports, cellspec, _fmt(q_from), _fmt(vdd - q_from), vdd,
                                        {arc.pin: wave}),
        "output_net": "q", "load": _fmt(load_pf * 1e-12),
        "other_loads": _other_loads(cellspec, cond.output_load_ff * 1e-15),
        "strike_sources": "* no strike\n" + "\n".join(comb_lines),
    })
    text = _fill(values)
    path, files, key = _finish(text, deck_dir, opts, netlist)
    tmax = opts.tran_max_step_ps * 1e-12
    return Deck(path=path, text=text, files=files, key=key, vdd_v=vdd,
                tran=(1e-12, tstop, tmax), edges={arc.output_edge: t_act},
                clock_net=cellspec.clock_pin.lower(), active=cellspec.active,
                slew_ns=slew_full_s * 1e9, load_pf=load_pf,
                other_outputs=tuple(p.lower() for p in cellspec.outputs[1:]),
                arc=arc.arc, input_net=arc.pin.lower(), input_rising=False,
                charge_windows=windows, q_still_after=release - EDGE_LEAD_S,
                clock_quiet_after=2 * period + ramp_d / 2, altered=(src, "cload") + comb_names,
                comb_points=sum(c[2] for c in comb))
