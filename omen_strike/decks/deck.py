"""Fill the deck template (decks/cell.sp) for a strike run or a deck-sanity run.

One template serves both: a strike deck holds the data input at the stored
value and carries one EXP current source per (storage node, phase); a sanity
deck toggles the data input so that Q rises at one active edge and falls at
the next, with the clock ramp and output load of one table point.

Times: the clock's 50 % crossings are the edge times. With period T and the
clock starting at its inactive level, active edges fall at T/2, 3T/2, 5T/2
and inactive edges at T, 2T (bench specification, section 5.2).
"""
from __future__ import annotations

import hashlib
import json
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
    caps = sorted(it.to_line() for it in sub.capacitors)
    rest = [it.to_line() for it in sub.items if it not in sub.capacitors]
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


def _input_sources(ports: list[str], clock_pin: str, data_value: str, vdd: float) -> str:
    """Voltage sources for every input port but the clock and the supplies.

    D carries the data (a DC value or a PWL). Enables select D (DE = 1,
    SCE = 0); asynchronous set and reset are held inactive (section 5.2).
    """
    lines = []
    for p in ports:
        if p in SUPPLY_NETS or p == clock_pin or p in ("Q", "Q_N", "GCLK"):
            continue
        net = p.lower()
        if p == "D":
            lines.append(f"VD {net} 0 {data_value}")
        elif p == "DE":
            lines.append(f"VDE {net} 0 {_fmt(vdd)}")
        elif p in ("SCE", "SCD"):
            lines.append(f"V{p} {net} 0 0")
        elif p in ("RESET_B", "SET_B"):
            lines.append(f"V{p} {net} 0 {_fmt(vdd)}")
        else:
            raise OmenError(f"deck: no rule for input pin {p}")
    return "\n".join(lines)


def _clock(active: str, period: float, duty: float, ramp: float, vdd: float) -> dict:
    """PULSE fields so that the first active 50 % crossing is at period/2."""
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
            "clk_ramp": _fmt(ramp), "clk_width": _fmt(width), "clk_period": _fmt(period)}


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


def _finish(text: str, deck_dir: Path, opts, source_netlist: Path) -> tuple[Path, list, str]:
    """Write the deck; its key covers the files it reads and the netlist the probed copy
    was made from (the copy drops comments, so it alone would miss a change there)."""
    path = deck_dir / "deck.sp"
    path.write_text(text)
    files = files_read(text, deck_dir)
    src = Path(source_netlist).resolve()
    if src not in files:
        files.append(src)
    return path, files, deck_key(text, files, opts.values())


def strike_deck(kit_name: str, cellspec, corner, opts, view: str, model_lib: Path,
                netlist: Path, nodes: list[StorageNode], deck_dir: Path) -> Deck:
    """A deck for the Qcrit searches of one cell at one corner, view and option set.

    The stored state is set by altering VD's DC value; each (node, phase) has
    its own source, with its amplitude altered per transient.
    """
    cond, pulse = config.conditions(), config.pulse()
    period = cond.clock_period_ns * 1e-9
    ramp = cond.input_ramp_ps * 1e-12
    ports, _ = subckt_block(Path(netlist), cellspec.name)
    values = _common(kit_name, cellspec.name, corner, opts, view, model_lib, netlist, ports,
                     [n.node for n in nodes], deck_dir)
    clk = _clock(cellspec.active, period, cond.clock_duty, ramp, corner.vdd_v)
    # Second period: active edge at 3T/2, inactive edge at 2T, active edge at 5T/2.
    t_act, t_inact, t_next = 1.5 * period, 2.0 * period, 2.5 * period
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
        "input_sources": _input_sources(ports, cellspec.clock_pin, "0", corner.vdd_v),
        "output_net": "q", "load": _fmt(cond.output_load_ff * 1e-15),
        "strike_sources": "\n".join(lines),
    })
    text = _fill(values)
    path, files, key = _finish(text, deck_dir, opts, netlist)
    tmax = opts.tran_max_step_ps * 1e-12
    tstop = t_next + 2 * ramp
    return Deck(path=path, text=text, files=files, key=key, vdd_v=corner.vdd_v,
                tran=(1e-12, tstop, tmax), sources=sources, sample_time=t_next,
                sample_edge_after=t_inact + ramp, clock_net=cellspec.clock_pin.lower(),
                active=cellspec.active)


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


# Time points of a sanity deck around each clock edge and data edge that it measures
# (timing.measure_point). With the option set's 10 ps largest step, Q edges of 11 to 25 ps
# (the least loads) were resolved by two or three time points: an independent run with a
# 1 ps step (tests/test_independent.py, 2026-12-17) read the output transitions at 0.0005 pF
# 4 to 28 % shorter, and the clock's charge over its edge 2.7 % larger, than the bench did.
TIMING_COMB = ((1e-12, 1e-9), (2e-12, 3e-9))   # (spacing, up to this long after the clock's 50 % point)
COMB_BEFORE_S = 50e-12     # at most this much of a slow clock ramp before its 50 % point is combed
EDGE_LEAD_S = 5e-12        # the comb and the charge windows start this long before an edge's ramp
DATA_COMB_S = 0.3e-9       # comb after each data edge (the window of its charge)


def timing_comb_times(t_edge: float, ramp: float) -> list[float]:
    """Time points around the clock edge whose 50 % point is at t_edge: every 1 ps from just
    before its ramp starts (from 50 ps before t_edge for a slower ramp, whose start is a time
    point of the PULSE source already) to 1 ns after t_edge, then every 2 ps to 3 ns after it."""
    pts, t = [], t_edge - min(ramp / 2, COMB_BEFORE_S) - EDGE_LEAD_S
    for step, until in TIMING_COMB:
        while t < t_edge + until - 1e-18:
            pts.append(t)
            t += step
    pts.append(t)
    return pts


def data_comb_times(t_start: float) -> list[float]:
    """Time points every 1 ps from just before a data edge that starts at t_start."""
    n = int(round((DATA_COMB_S + EDGE_LEAD_S) / 1e-12))
    return [t_start - EDGE_LEAD_S + k * 1e-12 for k in range(n + 1)]


# Time a phase of the sanity clock allows per pF of load, beyond the ramp and 3 ns: at
# signoff_slow and low_voltage a 4 ns period left Q short of its 80 % point at 0.16 pF
# (runs of 2026-12-17); 30 ns/pF gives that load about 5 ns more.
SANITY_S_PER_F = 30e-9 / 1e-12


def sanity_period(slew_full_s: float, base_period_s: float, load_f: float = 0.0) -> float:
    """A clock period long enough for the ramp and for Q to settle into the load:
    each phase holds the ramp, 3 ns, and 30 ns per pF of load."""
    return max(base_period_s, 2 * (slew_full_s + 3e-9 + SANITY_S_PER_F * load_f))


def sanity_deck(kit_name: str, cellspec, corner, opts, view: str, model_lib: Path,
                netlist: Path, slew_full_s: float, load_pf: float, deck_dir: Path) -> Deck:
    """A deck that clocks a 1 then a 0 through the cell at one (slew, load) point.

    slew_full_s is the full 0-100 % ramp of the clock (the caller turns the
    table's input transition into it with the Liberty's slew thresholds and
    derating). Q rises at the active edge at 3T/2 and falls at the one at 5T/2.
    """
    cond = config.conditions()
    period = sanity_period(slew_full_s, cond.clock_period_ns * 1e-9, load_pf * 1e-12)
    ramp_d = cond.input_ramp_ps * 1e-12
    ports, _ = subckt_block(Path(netlist), cellspec.name)
    values = _common(kit_name, cellspec.name, corner, opts, view, model_lib, netlist, ports,
                     [], deck_dir)
    clk = _clock(cellspec.active, period, cond.clock_duty, slew_full_s, corner.vdd_v)
    vdd = corner.vdd_v
    # D: 0 until the inactive edge at T, then 1; 0 again from the inactive edge at 2T.
    t1, t2 = period, 2 * period
    pwl = (f"PWL(0 0 {_fmt(t1)} 0 {_fmt(t1 + ramp_d)} {_fmt(vdd)} "
           f"{_fmt(t2)} {_fmt(vdd)} {_fmt(t2 + ramp_d)} 0)")
    t_rise, t_fall = 1.5 * period, 2.5 * period
    comb = timing_comb_times(t_rise, slew_full_s) + timing_comb_times(t_fall, slew_full_s)
    comb += data_comb_times(t1) + data_comb_times(t2)
    values.update(clk)
    values.update({
        "purpose": f"deck sanity, clock ramp {_fmt(slew_full_s)} s, load {_fmt(load_pf)} pF "
                   "(bench specification, section 8.2)",
        "clock_net": cellspec.clock_pin.lower(),
        "input_sources": _input_sources(ports, cellspec.clock_pin, pwl, vdd),
        "output_net": "q", "load": _fmt(load_pf * 1e-12),
        "strike_sources": "* no strike\n" + "\n".join(
            _comb_source(comb, "through the measured clock and data edges")),
    })
    text = _fill(values)
    path, files, key = _finish(text, deck_dir, opts, netlist)
    tmax = opts.tran_max_step_ps * 1e-12
    return Deck(path=path, text=text, files=files, key=key, vdd_v=vdd,
                tran=(1e-12, t_fall + period / 2, tmax), edges={"rise": t_rise, "fall": t_fall},
                clock_net=cellspec.clock_pin.lower(), active=cellspec.active,
                slew_ns=slew_full_s * 1e9, load_pf=load_pf)
