"""Fill the deck template (decks/cell.sp) for a strike run or a timing run.

One template serves both: a strike deck holds the data input at the stored
value and carries one EXP current source per (storage node, phase); a timing
deck moves the input of one arc so that the output rises and then falls, with
the input ramp and output load of one table point.

Times: the clock's 50 % crossings are the edge times. With period T and the
clock starting at its inactive level (low for a latch open while high and for
the clock gate), its first edge falls at T/2 and the next ones at T, 3T/2, 2T
(bench specification, section 5.2). Where a strike deck strikes and samples
follows the observation rule of section 5.4 for the cell (strike_times): a
flip-flop is struck in the two phases after the first active edge and sampled
at the second (3T/2); a latch and the clock gate are sampled at the instant
their rule names, per phase. The clock-arc deck of a flip-flop clocks Q up at
3T/2 and down at 5T/2; each other arc's deck says where its edges are.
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
    sample_times: dict = field(default_factory=dict)  # (node, phase) -> sampling instant, s (latch, clock gate)
    stop_times: dict = field(default_factory=dict)    # (node, phase) -> end of its transient, s
    data_source: str = "vd"                       # the source that carries the stored value
    edges: dict = field(default_factory=dict)     # sanity: {"rise": (t_clk_edge, ...), "fall": ...}
    clock_net: str = "clk"
    output_net: str = "q"
    active: str = "rising"
    slew_ns: float | None = None
    load_pf: float | None = None
    complement_sources: tuple = ()                # sources held at the complement of the stored value
    other_outputs: tuple = ()                     # nets of the outputs recorded beside Q (q_n)
    # timing decks (sanity_deck): what timing.measure_point reads
    arc: str = ""                                 # "CLK->Q", "GATE->Q", "D->Q", "CLK->GCLK", "RESET_B->Q" ...
    input_net: str = ""                           # the net whose edge starts each delay
    input_rising: bool = True                     # direction of the first measured edge's input edge
    input_edges: dict = field(default_factory=dict)  # output edge -> the input edge ("rise" | "fall") it is timed from
    ramps_s: dict = field(default_factory=dict)   # input edge -> its full 0-100 % ramp, s
    charge_windows: dict = field(default_factory=dict)  # pin_charge_fc key -> (source, t0 s, t1 s)
    q_still_after: float | None = None            # the output holds its level from here to the end
    clock_quiet_after: float | None = None        # the clock stays at clock_quiet_level from here
    clock_quiet_level: int = 0                    # 0 or 1: the clock's level from clock_quiet_after
    altered: tuple = ()                           # elements a shared session alters per point
    comb_points: int = 0                          # breakpoints of the time-point comb
    comb_sources: tuple = ()                      # strike decks: the comb's sources, moved per strike
    spare_combs: dict = field(default_factory=dict)  # output edge -> its spare comb source (parked)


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
        elif p == cellspec.data_pin:
            lines.append(f"V{p} {net} 0 {data_value}")
        elif tie is not None:
            lines.append(f"V{p} {net} 0 {_fmt(vdd * tie)}")
        elif p in cellspec.complement:
            lines.append(f"V{p} {net} 0 {complement_value}")
        else:
            raise OmenError(f"deck: cell {cellspec.name}: no rule for input pin {p} "
                            "(config/cells.toml gives ties and complement pins)")
    if cellspec.data_pin not in ports:
        raise OmenError(f"deck: cell {cellspec.name}: its data pin {cellspec.data_pin} is no port "
                        f"({' '.join(ports)})")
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
           pulses: int | None = None, ramp_back: float | None = None) -> dict:
    """PULSE fields so that the first active 50 % crossing is at period/2. With `pulses`
    (timing decks) the clock makes that many pulses and then stays at its inactive level.
    ramp_back (timing decks whose clock edges have ramps of their own): the ramp of the edge
    back to the inactive level, when it is not `ramp`; the template's clock line carries one
    ramp, so the deck's builder writes it into the filled text (_clock_ramp_back)."""
    high = period * duty
    active = {"high": "rising", "low": "falling", config.ICG_ACTIVE: "rising"}.get(active, active)
    back = ramp if ramp_back is None else ramp_back
    if active == "rising":
        v1, v2 = 0.0, vdd
        width = high - ramp if ramp_back is None else high - (ramp + back) / 2
    elif active == "falling":
        v1, v2 = vdd, 0.0
        width = (period - high) - ramp if ramp_back is None else (period - high) - (ramp + back) / 2
    else:
        raise OmenError(f"deck: clock '{active}' is none of rising, falling, high, low, "
                        f"'{config.ICG_ACTIVE}'")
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
        # keyed on the file the line names (a relative name resolved from the deck's folder)
        key = (str((Path(deck_dir) / target).resolve()), line.split()[2].lower())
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


def strike_times(cellspec, opaque_level: int, period: float, ramp: float) -> dict:
    """{phase: (t0, sampling instant or None, end of the transient)} of a storage node whose
    latch is opaque at clock level `opaque_level` (bench specification, sections 5.2 to 5.4).

    The clock's phase k is [k T/2, (k+1) T/2] (50 % crossings); its level in phase k is
    k mod 2 for a clock that starts low, the other for one that starts high. t0 is the
    middle of the struck phase.

    - flip-flop: the phases after the first active edge (T/2): the one that follows it and
      the one after the inactive edge at T; sampled at the 50 % crossing of the next active
      edge (3T/2), read from the clock's waveform (None here).
    - latch: after the first transparent phase (the initialisation), the opaque phase that
      follows it and the transparent phase after that; the output is sampled at the end of
      the opaque phase in which the strike lands, or, for the transparent strike, at the end
      of the opaque phase that follows it: the instant the enable's ramp starts to open the
      latch again.
    - clock gate: the first opaque phase (CLK high; phase 0, CLK low, is the transparent
      phase that initialises the latch), sampled where CLK starts to fall at its end; and
      the transparent phase after it, sampled in the middle of the next CLK-high phase.
    """
    half = period / 2
    start = 0 if cellspec.clock_waveform == "rising" else 1

    def level(k):
        return (k + start) % 2

    mid = {k: (k + 0.5) * half for k in range(8)}
    if cellspec.family == "flip-flop":
        t_next = 3 * half                          # the second active edge
        level_after_active = level(1)
        opaque_mid = mid[1] if opaque_level == level_after_active else mid[2]
        other_mid = mid[2] if opaque_mid == mid[1] else mid[1]
        stop = t_next + 2 * ramp
        return {"opaque": (opaque_mid, None, stop), "transparent": (other_mid, None, stop)}
    if cellspec.family == "latch":
        k0 = next(k for k in range(1, 4) if level(k) != opaque_level)   # first transparent phase
        t_op = (k0 + 2) * half - ramp / 2          # end of the opaque phase k0 + 1
        t_tr = (k0 + 4) * half - ramp / 2          # end of the opaque phase k0 + 3
        return {"opaque": (mid[k0 + 1], t_op, t_op + 2 * ramp),
                "transparent": (mid[k0 + 2], t_tr, t_tr + 2 * ramp)}
    k1 = next(k for k in range(1, 4) if level(k) == opaque_level)        # first opaque phase
    t_op = (k1 + 1) * half - ramp / 2              # CLK starts to fall at its end
    t_tr = mid[k1 + 2]                             # middle of the next opaque (CLK-high) phase
    return {"opaque": (mid[k1], t_op, t_op + 2 * ramp),
            "transparent": (mid[k1 + 1], t_tr, t_tr + 2 * ramp)}


def strike_deck(kit_name: str, cellspec, corner, opts, view: str, model_lib: Path,
                netlist: Path, nodes: list[StorageNode], deck_dir: Path) -> Deck:
    """A deck for the Qcrit searches of one cell at one corner, view and option set.

    The stored state is set by altering the data source's DC value (VD; VGATE of the clock
    gate), and a complement pin's (SCD) to the other level; each (node, phase) has its own
    source, with its amplitude altered per transient. Strike and sampling instants follow
    the cell's observation rule (strike_times).
    """
    cond, pulse = config.conditions(), config.pulse()
    period = cond.clock_period_ns * 1e-9
    ramp = cond.input_ramp_ps * 1e-12
    ports, _ = subckt_block(Path(netlist), cellspec.name)
    values = _common(kit_name, cellspec.name, corner, opts, view, model_lib, netlist, ports,
                     [n.node for n in nodes], deck_dir)
    clk = _clock(cellspec.active, period, cond.clock_duty, ramp, corner.vdd_v)
    tr, tf = pulse.tau_rise_ps * 1e-12, pulse.tau_fall_ps * 1e-12
    lines, sources, samples, stops = [], {}, {}, {}
    for i, n in enumerate(nodes):
        times = strike_times(cellspec, n.opaque_level, period, ramp)
        for phase in ("opaque", "transparent"):
            t0, t_sample, t_stop = times[phase]
            name = f"ISTRIKE{i}{phase[0].upper()}"
            sense = f"VSENSE{i}{phase[0].upper()}"
            mid = f"xs{i}{phase[0]}"
            lines.append(f"* {n.latch} node {n.node}, {phase} phase, t0 = {_fmt(t0)} s")
            lines.append(f"{sense} x_{n.node} {mid} 0")
            lines.append(f"{name} 0 {mid} EXP(0 0 {_fmt(t0)} {_fmt(tr)} {_fmt(t0)} {_fmt(tf)})")
            sources[(n.node, phase)] = (name.lower(), sense.lower(), t0)
            stops[(n.node, phase)] = t_stop
            if t_sample is not None:
                samples[(n.node, phase)] = t_sample
    first_t0 = min(v[2] for v in sources.values())
    comb_lines, comb_names = _comb_sources(strike_comb_segments(first_t0, tr, tf),
                                           "through the struck instant (each strike moves it to "
                                           "its own t0)")
    lines += comb_lines
    out_net = cellspec.output.lower()
    values.update(clk)
    values.update({
        "purpose": "Qcrit strikes (bench specification, sections 5.1 to 5.5)",
        "clock_net": cellspec.clock_pin.lower(),
        "input_sources": _input_sources(ports, cellspec, "0", _fmt(corner.vdd_v), corner.vdd_v),
        "output_net": out_net, "load": _fmt(cond.output_load_ff * 1e-15),
        "other_loads": _other_loads(cellspec, cond.output_load_ff * 1e-15),
        "strike_sources": "\n".join(lines),
    })
    text = _fill(values)
    path, files, key = _finish(text, deck_dir, opts, netlist)
    tmax = opts.tran_max_step_ps * 1e-12
    tstop = max(stops.values())
    return Deck(path=path, text=text, files=files, key=key, vdd_v=corner.vdd_v,
                tran=(1e-12, tstop, tmax), sources=sources, sample_time=1.5 * period,
                sample_edge_after=period + ramp, sample_times=samples, stop_times=stops,
                data_source=f"v{cellspec.data_pin.lower()}",
                clock_net=cellspec.clock_pin.lower(), output_net=out_net,
                active=cellspec.active,
                complement_sources=tuple(f"v{p.lower()}" for p in cellspec.complement
                                         if p in ports),
                other_outputs=tuple(p.lower() for p in cellspec.outputs[1:]),
                comb_sources=comb_names)


# The comb through a strike. ngspice places a time point at every corner of any source, so
# zero PULSE sources on resistors (_comb_sources) make the transient resolve the 5 ps rise
# of the pulse although the option set allows 10 ps steps. Measured on dfxtp_1, nominal,
# default options, plain view (2026-12-17), with a comb of corners 2 ps apart to 4 tau_rise,
# 5 ps to 2 tau_fall and 10 ps to 5 tau_fall after t0: without it the applied charge came
# out 3.1 % short (the charge check allows 0.5 %), with it 0.004 % short. Until 2026-12-18
# every strike deck carried that comb through every strike instant of the deck (two per
# flip-flop, 3 and 5 ns), so a strike at 3 ns paid for the comb at 5 ns too. Now the comb is
# two PULSE segments that each strike moves to its own t0 (strike.py NodeStriker.prepare),
# and the 10 ps part (the option set's own largest step) is gone: on dfxtp_1, extracted
# view, master node a_466_413# at 3 ns, a transient took 749 time points against 961 and
# the applied charge was 0.03 % off at 2 to 12 fC (2026-12-18).
STRIKE_COMB_FINE_S = 2e-12       # corners this far apart to 4 tau_rise after t0
STRIKE_COMB_COARSE_S = 5e-12     # then this far apart to 2 tau_fall after t0


def strike_comb_segments(t0: float, tau_r: float, tau_f: float) -> list[tuple[float, float, int]]:
    """(first corner, spacing, corners) of the two comb segments through a strike at t0:
    from t0 every STRIKE_COMB_FINE_S to at least 4 tau_rise, then every STRIKE_COMB_COARSE_S
    to at least 2 tau_fall (each segment has 3 k + 1 corners, _segment)."""
    fine = _segment(t0, STRIKE_COMB_FINE_S, t0 + 4 * tau_r)
    fine_end = fine[0] + (fine[2] - 1) * fine[1]
    coarse = _segment(fine_end + STRIKE_COMB_COARSE_S, STRIKE_COMB_COARSE_S, t0 + 2 * tau_f)
    return [fine, coarse]


def comb_times(t0: float, tau_r: float, tau_f: float) -> list[float]:
    """The time points of strike_comb_segments, in order."""
    return [t for seg in strike_comb_segments(t0, tau_r, tau_f) for t in segment_times(seg)]


def comb_pulse_values(seg: tuple[float, float, int]) -> list[float]:
    """The eight PULSE values of one comb segment's source (_comb_sources)."""
    first, step, n = seg
    return [0.0, 0.0, first, step, step, step, 3 * step, float((n - 1) // 3)]


# Time points of a timing deck around each clock (or asynchronous pin) edge and data edge
# that it measures (timing.measure_point). With the option set's 10 ps largest step, Q edges
# of 11 to 25 ps (the least loads) were resolved by two or three time points: an independent
# run with a 1 ps step (the independent checks, then tests/test_independent.py, 2026-12-17) read the output transitions at
# 0.0005 pF 4 to 28 % shorter, and the clock's charge over its edge 2.7 % larger, than the
# bench did. The comb is a row of breakpoints (corners of zero PULSE sources): after each one
# ngspice cuts its step to a tenth of the gap to the next and lets it grow again, so
# breakpoints 2 ps apart gave time steps of at most 1.06 ps, and 1 ps apart at most 0.53 ps
# with four times the time points (sdfxtp_1, plain view, 2026-12-17); each breakpoint costs
# about four time steps.
#
# The comb of 2026-12-17 ran 2 ps apart for 1 ns after each measured edge and 4 ps apart to
# 3 ns (4 ps and 8 ps from 5 fF), and 2 ps apart over each data edge's 0.3 ns window: 2300 to
# 2700 breakpoints, four fifths of a transient's time points (dfxtp_1 CLK->Q at 0.01 ns and
# 0.0005 pF, extracted view: 11536 time points, 1877 without the comb). The output moves in
# a small part of that: at nominal, Q and GCLK cross from 2 % to 98 % of vdd 35 to 1100 ps
# after the input's 50 % point below 5 fF (the later ones behind the slowest ramps). The comb
# of 2026-12-18 puts the breakpoints where the measurement needs them:
#
# - the fine comb through each measured input edge, from just before its ramp (at most 50 ps
#   of a slower ramp before its 50 % point, as before) to 50 ps after the ramp (after its
#   50 % point plus 50 ps for a ramp of more than 100 ps), 2 ps apart (4 ps for the slower
#   ramp): the input's charge and the first internal nodes the edge moves; without it the
#   clock gate's CLK->GCLK delay at (0.01 ns, 0.0005 pF), 95 ps, came out 1.1 ps short;
# - the output comb (OUTPUT_COMBS), from there to a quarter of the ramp and a reach past
#   the 50 % point, spaced by the load: the output's edges are slower the larger the load
#   (transitions of 10 to 87 ps below 5 fF, 37 to 180 ps to 20 fF, 80 to 335 ps to 50 fF,
#   147 ps and more above, at nominal; the reach covers every edge of the eight cells at
#   nominal with 0.1 to 0.14 ns to spare); from 50 fF the option set's 10 ps step resolves
#   the edge; the output comb is laid so that the input's charge window ends on one of its
#   corners, and a load without an output comb has four breakpoints up to that instant
#   instead (a window that ended between two 10 ps steps lost up to 2 % of the clock's
#   charge: dfbbn_1, 0.01 ns, 0.03 pF);
# - over a data or static-pin edge and an asynchronous pin's release, 4 ps apart from just
#   before its ramp to 30 ps past it (up to 0.3 ns from its start for a release ramp of more
#   than 50 ps), and four breakpoints up to the end of its charge window; over a latch's
#   closing gate edge, 2 ps apart for 0.3 ns from its start, as before (4 ps apart and a
#   breakpoint on the window's end moved the charge of its window by 0.6 %: dlrtp_2 and
#   dlxtp_1, 0.15 ns);
# - a spare comb per measured output edge, parked past the transient's end: when the time
#   steps across an output edge are longer than its transition allows (output_step_limit),
#   the point is run once more with the spare comb over that edge (timing.measure_point).
#
# Measured against the comb of 2026-12-17 (docs/timing-comb.md): every timing point of the
# eight cells at nominal, both views, within 0.5 % or 0.5 ps (delays and transitions) and
# 0.5 % (pin charges), at about half the time points and half the time per point.
FINE_COMB_STEP_S = 2e-12   # the fine comb through each edge
COMB_BEFORE_S = 50e-12     # at most this much of a slow ramp before its 50 % point is combed
COMB_AFTER_S = 50e-12      # the fine comb runs this long past a measured edge's ramp (a slow
                           # ramp: past its 50 % point plus COMB_BEFORE_S)
SLOW_EDGE_STEP_S = 4e-12   # the fine comb of a measured ramp of more than 100 ps; over a
                           # release ramp of more than 50 ps
DATA_STEP_S = 4e-12        # over a data, static-pin or release edge
# (loads below, spacing, reach past a quarter of the ramp after the 50 % point)
OUTPUT_COMBS = ((5e-15, 6e-12, 0.7e-9), (20e-15, 10e-12, 0.85e-9), (50e-15, 14e-12, 1.15e-9))
OUTPUT_COMB_RAMP_SHARE = 0.25
DATA_FINE_S = 30e-12       # past a data or static-pin ramp (of section 5.2's 50 ps)
EDGE_LEAD_S = 5e-12        # the comb and the charge windows start this long before an edge's ramp
DATA_COMB_S = 0.3e-9       # a data or static-pin edge's charge window lasts this long from its start
EDGE_TAIL_S = 0.1e-9       # a clock or asynchronous pin's charge window ends this long after its ramp
TOGGLE_GAP_S = 1e-9        # static-pin toggles: from the clock's last ramp, and between edges
ASYNC_LEAD_S = 1e-9        # asynchronous arc: from the clock's last ramp to the pin's ramp
PARK_AFTER_S = 1e-9        # a parked comb starts this long after the transient's end
END_CORNERS = 4            # breakpoints up to the end of a charge window


def _segment(first: float, step: float, until: float) -> tuple[float, float, int]:
    """(first, step, corners) from `first` to at least `until`, with a count of corners one
    more than a multiple of 3 (a comb PULSE has three corners per period): the segment ends
    up to two spacings past `until`."""
    n = int(round((until - first) / step))
    return (first, step, 3 * -(-n // 3) + 1)


def _ending(start: float, step: float, end: float) -> tuple[float, float, int]:
    """A segment whose last corner is `end`, from `start` or up to two spacings before it."""
    n = max(3, 3 * -(-int(round((end - start) / step)) // 3))
    return (end - n * step, step, n + 1)


def _end_segment(t1: float) -> tuple[float, float, int]:
    """Four fine breakpoints, the last one on t1 (the end of a charge window)."""
    return (t1 - (END_CORNERS - 1) * FINE_COMB_STEP_S, FINE_COMB_STEP_S, END_CORNERS)


def output_comb(load_f: float):
    """(spacing, reach) of the output comb for a load, or None (50 fF and more)."""
    for below, step, reach in OUTPUT_COMBS:
        if load_f < below:
            return step, reach
    return None


def comb_kind(load_f: float) -> str:
    """"fast" below 5 fF of load (Q edges of 10 to 87 ps), else "slow"."""
    return "fast" if load_f < OUTPUT_COMBS[0][0] else "slow"


def timing_comb_segments(t_edge: float, ramp: float, load_f: float,
                         t_window_end: float | None = None) -> list:
    """The comb around a measured input edge whose 50 % point is at t_edge, as (first time,
    spacing, corners) segments: the fine comb, from just before the ramp starts (from 50 ps
    before t_edge for a slower ramp; the start moves up to two spacings earlier so that the
    segment ends on its end) to COMB_AFTER_S past the ramp (t_edge + 50 ps + COMB_AFTER_S
    for a ramp of more than 100 ps), 2 ps apart (4 ps for that ramp); then the output comb of
    the load, from there to a quarter of the ramp and its reach past t_edge, laid so that
    t_window_end (the end of the input's charge window) is one of its corners when it falls
    after the fine comb; for a load without an output comb, four breakpoints up to
    t_window_end, or None (a parked segment) when the fine comb ends on it."""
    half = min(ramp / 2, COMB_BEFORE_S)
    fine_end = t_edge + half + COMB_AFTER_S
    fine = _ending(t_edge - half - EDGE_LEAD_S,
                   FINE_COMB_STEP_S if ramp <= 2 * COMB_BEFORE_S else SLOW_EDGE_STEP_S, fine_end)
    late = t_window_end is not None and t_window_end > fine_end + FINE_COMB_STEP_S / 2
    oc = output_comb(load_f)
    if oc is None:
        return [fine, _end_segment(t_window_end) if late else None]
    step, reach = oc
    until = t_edge + OUTPUT_COMB_RAMP_SHARE * ramp + reach
    anchor = t_window_end if late else fine_end
    first = anchor - int((anchor - fine_end - step / 2) // step) * step if late else fine_end + step
    if late and first < fine_end + step / 2:
        first += step
    seg = _segment(first, step, max(until, anchor))
    if late:
        k = int(round((anchor - first) / step))
        if abs(first + k * step - anchor) > 1e-15 or k >= seg[2]:
            raise OmenError(f"deck: the output comb from {first:.6g} s misses the window end "
                            f"{anchor:.6g} s")
    return [fine, seg]


def edge_comb_segments(t_start: float, ramp: float, t_window_end: float) -> list:
    """The comb over an input edge that the deck does not time (a data, static-pin or release
    edge) whose ramp starts at t_start: 4 ps apart from EDGE_LEAD_S before it to DATA_FINE_S
    past it, up to DATA_COMB_S from its start (the comb of 2026-12-17 ran 2 ps apart over
    that whole span); then four breakpoints up to the end of its charge window."""
    if ramp <= COMB_BEFORE_S:
        fine = _segment(t_start - EDGE_LEAD_S, DATA_STEP_S, t_start + ramp + DATA_FINE_S)
    else:
        fine = _segment(t_start - EDGE_LEAD_S, SLOW_EDGE_STEP_S,
                        t_start + min(ramp + DATA_FINE_S, DATA_COMB_S))
    if t_window_end <= fine[0] + (fine[2] - 1) * fine[1] + FINE_COMB_STEP_S / 2:
        return [fine, None]
    return [fine, _end_segment(t_window_end)]


def data_comb_segment(t_start: float) -> tuple[float, float, int]:
    """The comb over a data or static-pin edge that starts at t_start (section 5.2's ramp;
    the first of edge_comb_segments)."""
    return edge_comb_segments(t_start, config.conditions().input_ramp_ps * 1e-12,
                              t_start + DATA_COMB_S)[0]


def spare_segment(tstop: float) -> tuple[float, float, int]:
    """A comb parked past the transient's end (a spare, or a segment a point does not need)."""
    return (tstop + PARK_AFTER_S, FINE_COMB_STEP_S, 4)


def segment_times(seg: tuple[float, float, int]) -> list[float]:
    first, step, n = seg
    return [first + k * step for k in range(n)]


def timing_comb_times(t_edge: float, ramp: float, load_f: float,
                      t_window_end: float | None = None) -> list[float]:
    """The time points of timing_comb_segments, in order."""
    return [t for seg in timing_comb_segments(t_edge, ramp, load_f, t_window_end)
            if seg is not None for t in segment_times(seg)]


def data_comb_times(t_start: float) -> list[float]:
    """The time points of the comb over a data edge (edge_comb_segments), in order."""
    ramp = config.conditions().input_ramp_ps * 1e-12
    return [t for seg in edge_comb_segments(t_start, ramp, t_start + DATA_COMB_S)
            for t in segment_times(seg)]


# The largest time step across a measured output edge, against its transition T (measured):
# ngspice's linear interpolation between time points put the transition off by about
# 0.38 h^2 / T at a largest step h (against the comb of 2026-12-17: runs without a comb and
# with output combs 2 to 12 ps apart, dfxtp_1, dfbbn_1 and dlclkp_1, extracted view, six
# points each, 2026-12-18: 2.1 ps at h = 10 ps on an 18 ps edge, 0.79 ps on a 49 ps edge,
# 0.2 ps at h = 3.2 ps on an 18 ps edge); a step of at most sqrt(0.6 T b / 0.38), b the
# larger of 0.5 % of T and 0.5 ps, keeps that within 0.6 b.
OUTPUT_STEP_COEF = 0.38
OUTPUT_STEP_SHARE = 0.6
OUTPUT_STEP_BOUND = (0.005, 0.5e-12)


def output_step_limit(transition_s: float) -> float:
    """The largest time step allowed across an output edge whose transition (between the
    slew thresholds) is transition_s."""
    b = max(OUTPUT_STEP_BOUND[0] * transition_s, OUTPUT_STEP_BOUND[1])
    return (OUTPUT_STEP_SHARE * transition_s * b / OUTPUT_STEP_COEF) ** 0.5


def retry_segment(t_from: float, t_to: float, step_limit: float) -> tuple[float, float, int]:
    """The spare comb over an output edge that was sampled too coarsely, from t_from to t_to:
    spaced so that its steps (up to 0.45 of the spacing) keep within 0.9 of step_limit, 1 ps apart
    at the least."""
    step = max(1e-12, min(FINE_COMB_STEP_S * 5, 2.0 * step_limit))
    step = float(f"{step:.3g}")
    return _segment(t_from, step, t_to)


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
    complement pins (DE, SCE, SCD), in port order; asynchronous pins have arcs of their own,
    and the data pin moves in every timing deck."""
    asyn = {a.pin for a in cellspec.async_arcs}
    return [p for p in ports if p not in asyn and p != cellspec.data_pin
            and (cellspec.tie(p) is not None or p in cellspec.complement)]


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{_fmt(t)} {_fmt(v)}" for t, v in points) + ")"


def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def arc_edges(cellspec, arc: str | None = None) -> dict:
    """{output edge: input edge} of one arc of the cell, in the order its timing deck makes
    the output edges (bench specification, section 8.2):

    - the clock arc of a flip-flop or a latch (CLK->Q, CLK_N->Q, GATE->Q): both output edges
      from the clock's active edge (the latch's opening edge), rising for a clock that
      starts low (cellspec.clock_waveform);
    - the clock gate's CLK->GCLK (combinational, positive_unate): GCLK rises from the CLK
      rise and falls from the CLK fall;
    - a latch's data arc (D->Q, combinational through the open latch): each output edge from
      the input edge of the same direction (positive_unate) or of the other (negative_unate);
    - an asynchronous arc: its one output edge from the pin's fall (the pin going active).
    """
    if arc is None or arc == cellspec.clock_arc:
        if cellspec.family == "clock gate":
            return {"rise": "rise", "fall": "fall"}
        active = "rise" if cellspec.clock_waveform == "rising" else "fall"
        return {"rise": active, "fall": active}
    for a in cellspec.data_arcs:
        if a.arc == arc:
            if a.timing_sense == "positive_unate":
                return {"rise": "rise", "fall": "fall"}
            return {"fall": "rise", "rise": "fall"}
    for a in cellspec.async_arcs:
        if a.arc == arc:
            return {a.output_edge: "fall"}
    raise OmenError(f"deck: cell {cellspec.name} has no arc {arc} (its arcs: "
                    + ", ".join(arc_names(cellspec)) + ")")


def arc_names(cellspec) -> list[str]:
    """The cell's arcs whose timing decks are built: the clock arc, the data arcs of a latch,
    the asynchronous arcs."""
    return [cellspec.clock_arc] + [a.arc for a in cellspec.data_arcs] \
        + [a.arc for a in cellspec.async_arcs]


def _ramps(slew_full_s, wanted, cell: str, arc: str) -> dict:
    """{input edge: full ramp s} for the input edges an arc's deck measures from: a number
    is the ramp of every edge; a dict gives each edge its own."""
    if isinstance(slew_full_s, dict):
        missing = [e for e in wanted if e not in slew_full_s]
        if missing:
            raise OmenError(f"deck: cell {cell}, arc {arc}: no ramp for the input "
                            f"{' and '.join(missing)} (ramps given for "
                            f"{', '.join(slew_full_s) or 'no edge'})")
        out = {e: float(slew_full_s[e]) for e in wanted}
    else:
        out = {e: float(slew_full_s) for e in wanted}
    bad = [e for e, r in out.items() if not r > 0]
    if bad:
        raise OmenError(f"deck: cell {cell}, arc {arc}: the input {bad[0]} ramp "
                        f"{out[bad[0]]} s is not a positive time")
    return out


def _timing_text(values: dict, clk: dict, cellspec, deck_dir: Path, opts, netlist: Path,
                 comb_lines: list[str], load_f: float, purpose: str, clock_net: str,
                 input_sources: str, post=None) -> tuple[str, Path, list, str]:
    """Fill the template for a timing deck (no strike source; the comb's lines in its place;
    the point's load on the sampled output, the load of section 5.2 on any other), apply
    `post` to the text, and write it: (text, path, files read, key)."""
    values.update(clk)
    values.update({
        "purpose": purpose, "clock_net": clock_net, "input_sources": input_sources,
        "output_net": cellspec.output.lower(), "load": _fmt(load_f),
        "other_loads": _other_loads(cellspec, config.conditions().output_load_ff * 1e-15),
        "strike_sources": "* no strike\n" + "\n".join(comb_lines),
    })
    text = _fill(values)
    if post is not None:
        text = post(text)
    path, files, key = _finish(text, deck_dir, opts, netlist)
    return text, path, files, key


def sanity_deck(kit_name: str, cellspec, corner, opts, view: str, model_lib: Path,
                netlist: Path, slew_full_s, load_pf: float, deck_dir: Path,
                arc: str | None = None) -> Deck:
    """A timing deck of one arc of the cell at one (input ramp, load) point.

    slew_full_s: the full 0-100 % ramp of the arc's input (the caller turns the table's
    input transition into it with the Liberty's slew thresholds and derating), one number
    for every input edge, or {"rise": s, "fall": s} with each input edge's own (the
    thresholds of the two edges may differ; arc_edges names the edges an arc needs). arc:
    the clock arc (the default), a latch's data arc ("D->Q") or an asynchronous arc
    ("RESET_B->Q") by name.
    """
    edges = arc_edges(cellspec, arc)
    name = arc or cellspec.clock_arc
    ramps = _ramps(slew_full_s, list(dict.fromkeys(edges.values())), cellspec.name, name)
    args = (kit_name, cellspec, corner, opts, view, model_lib, netlist)
    if name == cellspec.clock_arc:
        if cellspec.family == "flip-flop":
            return _clock_arc_deck(*args, ramps[edges["rise"]], load_pf, deck_dir)
        if cellspec.family == "latch":
            return _latch_clock_deck(*args, ramps[edges["rise"]], load_pf, deck_dir)
        return _clock_gate_deck(*args, ramps, load_pf, deck_dir)
    for a in cellspec.data_arcs:
        if a.arc == name:
            return _data_arc_deck(*args, a, ramps, load_pf, deck_dir)
    a = next(a for a in cellspec.async_arcs if a.arc == name)
    return _async_arc_deck(kit_name, cellspec, a, corner, opts, view, model_lib, netlist,
                           ramps["fall"], load_pf, deck_dir)


def _toggle(pin: str, level: float, t: float, vdd: float, ramp_d: float,
            before: list | None = None) -> tuple[list, dict, list, float]:
    """A pin held at `level` goes to the other level at t and back 1 ns later, each over the
    data ramp (after the points `before`, the wave it had so far). Returns (PWL points,
    charge windows "<pin>_<rise|fall>" of its two edges, their comb segments, the time the
    next toggle may start)."""
    other = vdd - level
    pts = list(before) if before else [(0, level)]
    a, b = t, t + TOGGLE_GAP_S
    pts += [(a, level), (a + ramp_d, other), (b, other), (b + ramp_d, level)]
    first, second = ("fall", "rise") if level > vdd / 2 else ("rise", "fall")
    src = f"v{pin.lower()}"
    windows = {f"{pin}_{first}": (src, a - EDGE_LEAD_S, a + DATA_COMB_S),
               f"{pin}_{second}": (src, b - EDGE_LEAD_S, b + DATA_COMB_S)}
    return (pts, windows, edge_comb_segments(a, ramp_d, a + DATA_COMB_S)
            + edge_comb_segments(b, ramp_d, b + DATA_COMB_S), b + TOGGLE_GAP_S)


def _static_toggles(cellspec, statics: list[str], t: float, vdd: float, ramp_d: float,
                    c_pts: list) -> tuple[dict, dict, list, float]:
    """Each static pin (DE, SCE, SCD) to its other level and back, one pin at a time from t
    (_toggle); a complement pin keeps its wave c_pts before. Returns (pin -> PWL, charge
    windows, comb segments, the end of the last toggle's gap)."""
    waves, windows, comb = {}, {}, []
    for p in statics:
        level = vdd * cellspec.tie(p) if cellspec.tie(p) is not None else c_pts[-1][1]
        pts, w, segs, t = _toggle(p, level, t, vdd, ramp_d,
                                  c_pts if p in cellspec.complement else None)
        waves[p] = _pwl(pts)
        windows.update(w)
        comb += segs
    return waves, windows, comb, t


def _toggles_after_clock(cellspec, ports, period, slew_full_s, vdd, ramp_d, c_pts, t_fall):
    """The static-pin toggles of a clock-arc deck whose clock stays at its inactive level from
    its last edge at 3T: (static pins, pin -> PWL, charge windows, comb segments, the time from
    which Q must hold its level or None, the deck's stop time)."""
    statics = static_pins(cellspec, ports)
    t_first = 3 * period + slew_full_s / 2 + TOGGLE_GAP_S
    waves, windows, segs, t_next = _static_toggles(cellspec, statics, t_first, vdd, ramp_d, c_pts)
    q_still = t_first - EDGE_LEAD_S if statics else None
    tstop = t_next if statics else t_fall + period / 2
    return statics, waves, windows, segs, q_still, tstop


def _apart(segments: list[tuple[float, float, int]]) -> list[tuple[float, float, int]]:
    """Comb segments in time order, each one cut short (by whole PULSE periods, never below
    one) so that it ends at least one of its spacings before the next one starts: two combs
    whose corners fell a fraction of a picosecond apart would give ngspice needless steps.
    The count of segments never changes (the decks of one family differ in values only)."""
    out = []
    for k, (first, step, n) in enumerate(segments):
        if k + 1 < len(segments):
            nxt = segments[k + 1][0]
            if nxt <= first:
                raise OmenError(f"deck: comb segment at {first:.6g} s does not come before the "
                                f"next one, at {nxt:.6g} s")
            while n > 4 and first + (n - 1) * step > nxt - step:
                n -= 3
            if first + (n - 1) * step > nxt - step:
                raise OmenError(f"deck: comb segment at {first:.6g} s runs into the next one, at "
                                f"{nxt:.6g} s")
        out.append((first, step, n))
    return out


def _comb_layout(segments: list, tstop: float, out_edges, what: str) -> tuple:
    """The deck's comb sources: the segments a point needs (None: a segment this point does
    not need), in time order and apart (_apart); then each None parked past the transient's
    end; then one spare per measured output edge, parked (spare_segment), for the run that
    timing.measure_point makes again when an output edge was sampled too coarsely. The
    count of sources is the same at every point of a family (the session alters them).
    Returns (deck lines, source names, {output edge: its spare's source name}, breakpoints
    inside the transient)."""
    live = _apart(sorted(sg for sg in segments if sg is not None))
    parked = [spare_segment(tstop + k * PARK_AFTER_S)
              for k in range(sum(sg is None for sg in segments) + len(out_edges))]
    lines, names = _comb_sources(live + parked, what)
    spares = dict(zip(out_edges, names[len(names) - len(out_edges):]))
    return lines, names, spares, sum(sg[2] for sg in live)


def _clock_ramp_back(text: str, ramp: float, ramp_back: float) -> str:
    """The filled deck with the clock line's fall time (PULSE TF, the edge back to the
    inactive level) set to ramp_back where it differs from the rise time: the template's
    clock line carries one ramp for both edges."""
    if _fmt(ramp_back) == _fmt(ramp):
        return text
    pat = re.compile(r"^(VCLK \S+ 0 PULSE\(\S+ \S+ \S+ \S+ )(\S+)( .*)$", re.M)
    m = pat.search(text)
    if not m or m.group(2) != _fmt(ramp):
        raise OmenError(f"deck: no clock line with the fall time {_fmt(ramp)} to set")
    return text[:m.start()] + m.group(1) + _fmt(ramp_back) + m.group(3) + text[m.end():]


def _clock_arc_deck(kit_name, cellspec, corner, opts, view, model_lib, netlist, slew_full_s,
                    load_pf, deck_dir) -> Deck:
    """Clocks a 1 then a 0 through the cell: Q rises at the active edge at 3T/2 and falls
    at the one at 5T/2. The clock makes three pulses and then stays at its inactive level;
    after its last ramp each static pin (DE, SCE, SCD) goes to its other level and back, one
    pin at a time, so that the charge its source gives over each edge measures its
    capacitance. Q holds its level through those toggles (timing.measure_point checks it).

    Pin charges (pin_charge_fc keys): "<clock>_active" (the active edge at 3T/2), "D_rise"
    and "D_fall" (at the inactive edges, T and 2T), and "<pin>_rise", "<pin>_fall" of each
    static pin."""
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
    comb = timing_comb_segments(t_rise, slew_full_s, load_f,
                                windows[f"{cellspec.clock_pin}_active"][2]) \
        + timing_comb_segments(t_fall, slew_full_s, load_f)
    comb += edge_comb_segments(t1, ramp_d, t1 + DATA_COMB_S) \
        + edge_comb_segments(t2, ramp_d, t2 + DATA_COMB_S)
    # Static pins: after the clock's last (inactive) edge at 3T, one pin at a time.
    statics, waves, more, segs, q_still, tstop = _toggles_after_clock(
        cellspec, ports, period, slew_full_s, vdd, ramp_d, c_pts, t_fall)
    windows.update(more)
    comb += segs
    comb_lines, comb_names, spares, n_comb = _comb_layout(
        comb, tstop, ("rise", "fall"), "through the measured clock, data and static-pin edges")
    text, path, files, key = _timing_text(
        values, clk, cellspec, deck_dir, opts, netlist, comb_lines, load_pf * 1e-12,
        purpose=(f"deck sanity, {cellspec.clock_arc}, clock ramp {_fmt(slew_full_s)} s, "
                 f"load {_fmt(load_pf)} pF (bench specification, section 8.2)"),
        clock_net=cellspec.clock_pin.lower(),
        input_sources=_input_sources(ports, cellspec, _pwl(d_pts), _pwl(c_pts), vdd, waves))
    tmax = opts.tran_max_step_ps * 1e-12
    altered = ("vclk", "vd") + tuple(f"v{p.lower()}" for p in cellspec.complement if p in ports) \
        + tuple(f"v{p.lower()}" for p in statics if p not in cellspec.complement) \
        + ("cload",) + comb_names
    active = "rise" if cellspec.clock_waveform == "rising" else "fall"
    return Deck(path=path, text=text, files=files, key=key, vdd_v=vdd,
                tran=(1e-12, tstop, tmax), edges={"rise": t_rise, "fall": t_fall},
                clock_net=cellspec.clock_pin.lower(), output_net=cellspec.output.lower(),
                active=cellspec.active, slew_ns=slew_full_s * 1e9, load_pf=load_pf,
                other_outputs=tuple(p.lower() for p in cellspec.outputs[1:]),
                arc=cellspec.clock_arc, input_net=cellspec.clock_pin.lower(),
                input_rising=active == "rise", input_edges={"rise": active, "fall": active},
                ramps_s={active: slew_full_s}, charge_windows=windows,
                q_still_after=q_still, clock_quiet_after=q_still,
                clock_quiet_level=0 if active == "rise" else 1,
                altered=tuple(dict.fromkeys(altered)), comb_points=n_comb, spare_combs=spares)


def _latch_clock_deck(kit_name, cellspec, corner, opts, view, model_lib, netlist, slew_full_s,
                      load_pf, deck_dir) -> Deck:
    """The clock arc of a latch (GATE->Q, the kit's group of the opening edge, non_unate):
    Q rises when the gate opens at 3T/2 with D at 1, and falls when it opens at 5T/2 with D
    at 0, both delays taken from the opening edge (its 50 % points; T: sanity_period).

    The gate makes three pulses with the table point's ramp (the first lets D = 0 through)
    and then stays closed. D moves over the data ramp of section 5.2 in the middle of each
    opaque phase (its 50 % point there), well away from the closing edge, whose hold a
    change of D would race, and settled long before the gate opens again: each phase holds
    the ramp and 3 ns at least (sanity_period), so D moves 1.5 ns or more after the closing
    ramp ends and before the opening ramp starts. After the gate's last ramp each static pin
    is toggled as in the flip-flops' deck (sky130_fd_sc_hd's latches have none: RESET_B
    has an arc of its own and is held inactive here).

    Pin charges (pin_charge_fc keys): "<gate>_active" (the opening edge at 3T/2), the same
    window as "<gate>_rise" ("<gate>_fall" for a latch open while its gate is low), the
    closing edge at 2T as "<gate>_fall" (or "_rise"), "D_rise" and "D_fall" (in the opaque
    phases), and "<pin>_rise", "<pin>_fall" of each static pin."""
    cond = config.conditions()
    vdd = corner.vdd_v
    base = cond.clock_period_ns * 1e-9
    period = sanity_period(slew_full_s, base, load_pf * 1e-12)
    ramp_d = cond.input_ramp_ps * 1e-12
    ports, _ = subckt_block(Path(netlist), cellspec.name)
    values = _common(kit_name, cellspec.name, corner, opts, view, model_lib, netlist, ports,
                     [], deck_dir)
    clk = _clock(cellspec.active, period, cond.clock_duty, slew_full_s, vdd, pulses=3)
    opening = "rise" if cellspec.clock_waveform == "rising" else "fall"
    closing = _other(opening)
    # the gate opens at T/2 + kT (50 % points) and stays open for its active part of a period
    open_len = period * cond.clock_duty if opening == "rise" else period * (1 - cond.clock_duty)
    t_rise, t_fall = 1.5 * period, 2.5 * period           # the measured opening edges
    t_close1, t_close2 = 0.5 * period + open_len, 1.5 * period + open_len
    d1 = (t_close1 + t_rise) / 2 - ramp_d / 2              # D's ramps start here (50 % point
    d2 = (t_close2 + t_fall) / 2 - ramp_d / 2              # in the middle of the opaque phase)
    d_pts = [(0, 0), (d1, 0), (d1 + ramp_d, vdd), (d2, vdd), (d2 + ramp_d, 0)]
    c_pts = [(0, vdd), (d1, vdd), (d1 + ramp_d, 0), (d2, 0), (d2 + ramp_d, vdd)]
    gate = cellspec.clock_pin
    open_start, close_start = t_rise - slew_full_s / 2, t_close2 - slew_full_s / 2
    w_open = ("vclk", open_start - EDGE_LEAD_S, open_start + slew_full_s + EDGE_TAIL_S)
    windows = {f"{gate}_active": w_open, f"{gate}_{opening}": w_open,
               f"{gate}_{closing}": ("vclk", close_start - EDGE_LEAD_S,
                                     close_start + slew_full_s + EDGE_TAIL_S),
               "D_rise": ("vd", d1 - EDGE_LEAD_S, d1 + DATA_COMB_S),
               "D_fall": ("vd", d2 - EDGE_LEAD_S, d2 + DATA_COMB_S)}
    load_f = load_pf * 1e-12
    comb = edge_comb_segments(d1, ramp_d, d1 + DATA_COMB_S) \
        + timing_comb_segments(t_rise, slew_full_s, load_f, w_open[2]) \
        + [_segment(close_start - EDGE_LEAD_S, FINE_COMB_STEP_S, close_start + DATA_COMB_S)] \
        + edge_comb_segments(d2, ramp_d, d2 + DATA_COMB_S) \
        + timing_comb_segments(t_fall, slew_full_s, load_f)
    statics, waves, more, segs, q_still, tstop = _toggles_after_clock(
        cellspec, ports, period, slew_full_s, vdd, ramp_d, c_pts, t_fall)
    windows.update(more)
    comb += segs
    comb_lines, comb_names, spares, n_comb = _comb_layout(
        comb, tstop, ("rise", "fall"), "through the measured gate edges, the gate's closing "
        "edge, the data and static-pin edges")
    out_net = cellspec.output.lower()
    text, path, files, key = _timing_text(
        values, clk, cellspec, deck_dir, opts, netlist, comb_lines, load_f,
        purpose=(f"deck sanity, {cellspec.clock_arc}, {gate} ramp {_fmt(slew_full_s)} s, "
                 f"load {_fmt(load_pf)} pF (bench specification, section 8.2)"),
        clock_net=gate.lower(),
        input_sources=_input_sources(ports, cellspec, _pwl(d_pts), _pwl(c_pts), vdd, waves))
    tmax = opts.tran_max_step_ps * 1e-12
    altered = ("vclk", f"v{cellspec.data_pin.lower()}") \
        + tuple(f"v{p.lower()}" for p in cellspec.complement if p in ports) \
        + tuple(f"v{p.lower()}" for p in statics if p not in cellspec.complement) \
        + ("cload",) + comb_names
    return Deck(path=path, text=text, files=files, key=key, vdd_v=vdd,
                tran=(1e-12, tstop, tmax), edges={"rise": t_rise, "fall": t_fall},
                clock_net=gate.lower(), output_net=out_net, active=cellspec.active,
                slew_ns=slew_full_s * 1e9, load_pf=load_pf,
                other_outputs=tuple(p.lower() for p in cellspec.outputs[1:]),
                arc=cellspec.clock_arc, input_net=gate.lower(),
                input_rising=opening == "rise", input_edges={"rise": opening, "fall": opening},
                ramps_s={opening: slew_full_s}, charge_windows=windows,
                q_still_after=q_still, clock_quiet_after=q_still,
                clock_quiet_level=0 if opening == "rise" else 1,
                altered=tuple(dict.fromkeys(altered)), comb_points=n_comb, spare_combs=spares)


def _data_arc_deck(kit_name, cellspec, corner, opts, view, model_lib, netlist, arc, ramps,
                   load_pf, deck_dir) -> Deck:
    """A latch's combinational arc through the open latch (D->Q): the gate is held at its
    open level over the whole transient (a PULSE between two equal levels: the template's
    clock line); the data pin rises with the table point's rise ramp, its 50 % point at T/2,
    and falls with the fall ramp, its 50 % point at T (T: sanity_period of the longer ramp,
    so that the output settles into its load in between). The output rises from the D rise
    and falls from the D fall (positive_unate; the other way round for negative_unate).

    Pin charges (pin_charge_fc keys): "<pin>_rise" and "<pin>_fall" of the data pin (D_rise,
    D_fall), through the open latch."""
    cond = config.conditions()
    vdd = corner.vdd_v
    base = cond.clock_period_ns * 1e-9
    r_up, r_dn = ramps["rise"], ramps["fall"]
    load_f = load_pf * 1e-12
    period = sanity_period(max(r_up, r_dn), base, load_f)
    ports, _ = subckt_block(Path(netlist), cellspec.name)
    if arc.pin != cellspec.data_pin or arc.pin not in ports:
        raise OmenError(f"deck: cell {cellspec.name}: the data arc {arc.arc} is not of its data "
                        f"pin {cellspec.data_pin} among its ports ({' '.join(ports)})")
    values = _common(kit_name, cellspec.name, corner, opts, view, model_lib, netlist, ports,
                     [], deck_dir)
    open_level = vdd if cellspec.clock_waveform == "rising" else 0.0
    # the gate held open: the section 5.2 clock's fields, between two equal levels
    clk = _clock(cellspec.active, base, cond.clock_duty, cond.input_ramp_ps * 1e-12, vdd,
                 pulses=1)
    clk.update({"clk_v1": _fmt(open_level), "clk_v2": _fmt(open_level)})
    t_up, t_dn = period / 2, period
    a, b = t_up - r_up / 2, t_dn - r_dn / 2                  # the ramps start here
    d_pts = [(0, 0), (a, 0), (a + r_up, vdd), (b, vdd), (b + r_dn, 0)]
    src = f"v{arc.pin.lower()}"
    windows = {f"{arc.pin}_rise": (src, a - EDGE_LEAD_S, a + r_up + EDGE_TAIL_S),
               f"{arc.pin}_fall": (src, b - EDGE_LEAD_S, b + r_dn + EDGE_TAIL_S)}
    comb = timing_comb_segments(t_up, r_up, load_f, windows[f"{arc.pin}_rise"][2]) \
        + timing_comb_segments(t_dn, r_dn, load_f, windows[f"{arc.pin}_fall"][2])
    out_edges = ("rise", "fall") if arc.timing_sense == "positive_unate" else ("fall", "rise")
    comb_lines, comb_names, spares, n_comb = _comb_layout(
        comb, period + period / 2, out_edges,
        f"through the edges of {arc.pin} and {cellspec.output}")
    out_net = cellspec.output.lower()
    text, path, files, key = _timing_text(
        values, clk, cellspec, deck_dir, opts, netlist, comb_lines, load_f,
        purpose=(f"deck sanity, {arc.arc} (combinational, {arc.timing_sense}, "
                 f"{cellspec.clock_pin} held open), {arc.pin} ramps {_fmt(r_up)} s up, "
                 f"{_fmt(r_dn)} s down, load {_fmt(load_pf)} pF (bench specification, "
                 "section 8.2)"),
        clock_net=cellspec.clock_pin.lower(),
        input_sources=_input_sources(ports, cellspec, _pwl(d_pts), _pwl(d_pts), vdd))
    tmax = opts.tran_max_step_ps * 1e-12
    if arc.timing_sense == "positive_unate":
        edges, in_edges = {"rise": t_up, "fall": t_dn}, {"rise": "rise", "fall": "fall"}
    else:
        edges, in_edges = {"fall": t_up, "rise": t_dn}, {"fall": "rise", "rise": "fall"}
    return Deck(path=path, text=text, files=files, key=key, vdd_v=vdd,
                tran=(1e-12, period + period / 2, tmax), edges=edges,
                clock_net=cellspec.clock_pin.lower(), output_net=out_net, active=cellspec.active,
                slew_ns=r_up * 1e9, load_pf=load_pf,
                other_outputs=tuple(p.lower() for p in cellspec.outputs[1:]),
                arc=arc.arc, input_net=arc.pin.lower(), input_rising=True,
                input_edges=in_edges, ramps_s={"rise": r_up, "fall": r_dn},
                charge_windows=windows, q_still_after=None, clock_quiet_after=0.0,
                clock_quiet_level=1 if open_level > 0 else 0,
                altered=(src, "cload") + comb_names, comb_points=n_comb, spare_combs=spares)


def _clock_gate_deck(kit_name, cellspec, corner, opts, view, model_lib, netlist, ramps,
                     load_pf, deck_dir) -> Deck:
    """The clock gate's CLK->GCLK (combinational, positive_unate) with the enable held at 1:
    CLK makes two pulses, rising with the table point's rise ramp and falling with its fall
    ramp, and then stays low; GCLK rises from the CLK rise at 3T/2 and falls from the CLK
    fall that follows (2T at a duty of 0.5; T: sanity_period of the longer ramp). The
    latch, transparent while CLK is low, holds the enable's 1 from the start.

    After the clock's last ramp and a half period in which GCLK settles, the enable (the data
    pin, GATE) falls and rises again over the data ramp of section 5.2, 1 ns apart, with CLK
    low: GCLK stays low through it (timing.measure_point checks it) and the charge its source
    gives over each edge measures the pin's capacitance.

    Pin charges (pin_charge_fc keys): "<clock>_active" (the CLK rise at 3T/2, the edge at
    which the latch closes and GCLK rises), the same window as "<clock>_rise",
    "<clock>_fall" (the CLK fall after it), and "<enable>_fall", "<enable>_rise"."""
    cond = config.conditions()
    vdd = corner.vdd_v
    base = cond.clock_period_ns * 1e-9
    r_up, r_dn = ramps["rise"], ramps["fall"]
    load_f = load_pf * 1e-12
    period = sanity_period(max(r_up, r_dn), base, load_f)
    ramp_d = cond.input_ramp_ps * 1e-12
    ports, _ = subckt_block(Path(netlist), cellspec.name)
    values = _common(kit_name, cellspec.name, corner, opts, view, model_lib, netlist, ports,
                     [], deck_dir)
    if cellspec.clock_waveform != "rising":
        raise OmenError(f"deck: cell {cellspec.name}: a clock gate whose clock starts high has "
                        "no deck")
    clk = _clock(cellspec.active, period, cond.clock_duty, r_up, vdd, pulses=2, ramp_back=r_dn)
    t_rise = 1.5 * period
    t_fall = t_rise + period * cond.clock_duty
    up_start, dn_start = t_rise - r_up / 2, t_fall - r_dn / 2
    w_up = ("vclk", up_start - EDGE_LEAD_S, up_start + r_up + EDGE_TAIL_S)
    ck = cellspec.clock_pin
    windows = {f"{ck}_active": w_up, f"{ck}_rise": w_up,
               f"{ck}_fall": ("vclk", dn_start - EDGE_LEAD_S, dn_start + r_dn + EDGE_TAIL_S)}
    comb = timing_comb_segments(t_rise, r_up, load_f, w_up[2]) \
        + timing_comb_segments(t_fall, r_dn, load_f, windows[f"{ck}_fall"][2])
    # the enable: held at 1, then toggled a half period after the clock's last ramp
    t_first = t_fall + period / 2 + r_dn / 2 + TOGGLE_GAP_S
    en = cellspec.data_pin
    pts, w, segs, t_next = _toggle(en, vdd, t_first, vdd, ramp_d)
    windows.update(w)
    comb_lines, comb_names, spares, n_comb = _comb_layout(
        comb + segs, t_next, ("rise", "fall"),
        f"through the edges of {ck} and {cellspec.output}, and the enable's toggles")
    out_net = cellspec.output.lower()
    text, path, files, key = _timing_text(
        values, clk, cellspec, deck_dir, opts, netlist, comb_lines, load_f,
        purpose=(f"deck sanity, {cellspec.clock_arc} (combinational, {en} held at 1), {ck} "
                 f"ramps {_fmt(r_up)} s up, {_fmt(r_dn)} s down, load {_fmt(load_pf)} pF "
                 "(bench specification, section 8.2)"),
        clock_net=ck.lower(),
        input_sources=_input_sources(ports, cellspec, _pwl(pts), _pwl(pts), vdd),
        post=lambda t: _clock_ramp_back(t, r_up, r_dn))
    tmax = opts.tran_max_step_ps * 1e-12
    q_still = t_first - EDGE_LEAD_S
    return Deck(path=path, text=text, files=files, key=key, vdd_v=vdd,
                tran=(1e-12, t_next, tmax), edges={"rise": t_rise, "fall": t_fall},
                clock_net=ck.lower(), output_net=out_net, active=cellspec.active,
                slew_ns=r_up * 1e9, load_pf=load_pf,
                other_outputs=tuple(p.lower() for p in cellspec.outputs[1:]),
                arc=cellspec.clock_arc, input_net=ck.lower(), input_rising=True,
                input_edges={"rise": "rise", "fall": "fall"}, ramps_s={"rise": r_up, "fall": r_dn},
                charge_windows=windows, q_still_after=q_still, clock_quiet_after=q_still,
                clock_quiet_level=0,
                altered=("vclk", f"v{en.lower()}", "cload") + comb_names,
                comb_points=n_comb, spare_combs=spares)


def _async_arc_deck(kit_name, cellspec, arc, corner, opts, view, model_lib, netlist,
                    slew_full_s, load_pf, deck_dir) -> Deck:
    """An asynchronous arc (clear: RESET_B falls, Q falls; preset: SET_B falls, Q rises).

    D holds the level the arc moves Q from (1 for a clear, 0 for a preset) and two clock
    pulses (period and ramp of section 5.2) store it (a latch: two transparent phases); the
    clock then stays at its inactive level (the latch closed). The pin falls with the table
    point's ramp 1 ns after the clock's last ramp, holds its active level for the ramp, 3 ns
    and 30 ns per pF of load (Q settles into its load), and is released with the same ramp;
    Q holds its new level through the release.

    Pin charges (pin_charge_fc keys): "<pin>_fall" and "<pin>_rise" of the arc's pin."""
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
    tstop = release + slew_full_s + EDGE_TAIL_S + TOGGLE_GAP_S
    wave = _pwl([(0, vdd), (start, vdd), (start + slew_full_s, 0), (release, 0),
                 (release + slew_full_s, vdd)])
    src = f"v{arc.pin.lower()}"
    windows = {f"{arc.pin}_fall": (src, start - EDGE_LEAD_S, start + slew_full_s + EDGE_TAIL_S),
               f"{arc.pin}_rise": (src, release - EDGE_LEAD_S,
                                   release + slew_full_s + EDGE_TAIL_S)}
    comb = timing_comb_segments(t_act, slew_full_s, load_pf * 1e-12,
                                windows[f"{arc.pin}_fall"][2]) \
        + edge_comb_segments(release, slew_full_s, windows[f"{arc.pin}_rise"][2])
    comb_lines, comb_names, spares, n_comb = _comb_layout(
        comb, tstop, (arc.output_edge,), f"through the edges of {arc.pin} and Q")
    out_net = cellspec.output.lower()
    text, path, files, key = _timing_text(
        values, clk, cellspec, deck_dir, opts, netlist, comb_lines, load_pf * 1e-12,
        purpose=(f"deck sanity, {arc.arc} ({arc.timing_type}), {arc.pin} ramp "
                 f"{_fmt(slew_full_s)} s, load {_fmt(load_pf)} pF (bench specification, "
                 "section 8.2)"),
        clock_net=cellspec.clock_pin.lower(),
        input_sources=_input_sources(ports, cellspec, _fmt(q_from), _fmt(vdd - q_from), vdd,
                                    {arc.pin: wave}))
    tmax = opts.tran_max_step_ps * 1e-12
    return Deck(path=path, text=text, files=files, key=key, vdd_v=vdd,
                tran=(1e-12, tstop, tmax), edges={arc.output_edge: t_act},
                clock_net=cellspec.clock_pin.lower(), output_net=out_net, active=cellspec.active,
                slew_ns=slew_full_s * 1e9, load_pf=load_pf,
                other_outputs=tuple(p.lower() for p in cellspec.outputs[1:]),
                arc=arc.arc, input_net=arc.pin.lower(), input_rising=False,
                input_edges={arc.output_edge: "fall"}, ramps_s={"fall": slew_full_s},
                charge_windows=windows, q_still_after=release - EDGE_LEAD_S,
                clock_quiet_after=2 * period + ramp_d / 2,
                clock_quiet_level=0 if cellspec.clock_waveform == "rising" else 1,
                altered=(src, "cload") + comb_names, comb_points=n_comb, spare_combs=spares)
