"""Decks (omen_strike/decks/): template, probed netlist, cache key, strike
instants, time-point comb, sanity deck; and the strike direction on one real
ngspice run (bench specification, sections 5.1 to 5.3, 6 and 8.2).

Decks are built on the plain view (the kit's SPICE netlist), so no Magic run
is needed. The one ngspice run happens in a spawned process (libngspice keeps
global state and changes the working folder of the process it runs in).
"""
from __future__ import annotations

import dataclasses
import multiprocessing as mp
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from omen_strike import config
from omen_strike.decks import deck as deckmod
from omen_strike.decks.deck import (comb_times, deck_key, sanity_deck, strike_deck, subckt_block,
                                    write_probed_netlist)
from omen_strike.decks.files import files_read
from omen_strike.errors import NetlistError, OmenError
from omen_strike.kit import Kit, read_subckt
from omen_strike.kit.nodes import find_storage_nodes

CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def kit():
    return Kit.from_env("sky130A")


@pytest.fixture(scope="module")
def nodes(kit):
    return find_storage_nodes(read_subckt(kit.cell_netlist, CELL), config.cell(CELL).clock_pin)


def build(kit, nodes, deck_dir, netlist=None, opts=None, model_lib=None, corner="nominal"):
    return strike_deck(kit.name, config.cell(CELL), config.corner(corner),
                       opts or config.option_set("default"), "plain", model_lib or kit.model_lib,
                       netlist or kit.cell_netlist, nodes, deck_dir)


def cell_copy(kit, path: Path, caps: list[str] = (), edit=None) -> Path:
    """dfxtp_1 alone in a file, with optional capacitor lines and an edit of its device lines."""
    ports, body = subckt_block(kit.cell_netlist, CELL)
    if edit:
        body = edit(body)
    path.write_text("\n".join([f".subckt {CELL} " + " ".join(ports), *body, *caps, ".ends", ""]))
    return path


def pulse_of(text: str, name: str) -> list[float]:
    m = re.search(rf"^{name} \S+ \S+ PULSE\(([^)]*)\)", text, re.M)
    assert m, f"no PULSE source {name}"
    return [float(x) for x in m.group(1).split()]


def clock_edges(text: str, n: int = 4):
    """50 % crossings (rising, falling) of the deck's clock, read from its PULSE line."""
    v1, v2, td, tr, tf, pw, per = pulse_of(text, "VCLK")[:7]
    first_up = td + tr / 2
    first_down = td + tr + pw + tf / 2
    ups = [first_up + k * per for k in range(n)]
    downs = [first_down + k * per for k in range(n)]
    return (ups, downs) if v2 > v1 else (downs, ups)


# -- template -------------------------------------------------------------------------

def test_template_fills(kit, nodes, tmp_path):
    d = build(kit, nodes, tmp_path / "d")
    text = d.path.read_text()
    assert text == d.text
    assert "${" not in text and "$" not in text
    corner, opts = config.corner("nominal"), config.option_set("default")
    assert re.search(rf'^\.lib "{re.escape(str(kit.model_lib))}" {corner.model_section}$', text, re.M)
    assert '.include "cell_probed.sp"' in text
    assert re.search(r"^\.temp 25$", text, re.M)
    assert f"reltol={opts.reltol:.9g} abstol={opts.abstol:.9g}" in text
    assert re.search(r"^VVPWR vpwr 0 1\.8$", text, re.M)
    assert re.search(r"^VVGND vgnd 0 0$", text, re.M)
    assert re.search(r"^CLOAD q 0 2e-15$", text, re.M)
    assert re.search(rf"^XDUT .* {CELL}__omen_probe$", text, re.M)
    for n in nodes:
        assert f"x_{n.node}" in text.split("XDUT", 1)[1].splitlines()[0]
    assert len(d.sources) == 2 * len(nodes) == 8
    for name, sense, _t0 in d.sources.values():
        assert re.search(rf"^{name.upper()} 0 \S+ EXP\(0 0 ", text, re.M)
        assert re.search(rf"^{sense.upper()} x_\S+ \S+ 0$", text, re.M)
    assert d.tran[2] == opts.tran_max_step_ps * 1e-12


def test_template_with_unknown_field_fails(kit, nodes, tmp_path, monkeypatch):
    tpl = tmp_path / "cell.sp"
    tpl.write_text(deckmod.TEMPLATE.read_text() + "\n* ${nokey}\n")
    monkeypatch.setattr(deckmod, "TEMPLATE", tpl)
    with pytest.raises(OmenError, match="nokey"):
        build(kit, nodes, tmp_path / "d")


def test_unknown_input_pin_fails(kit, nodes, tmp_path):
    path = tmp_path / "odd.sp"
    ports, body = subckt_block(kit.cell_netlist, CELL)
    path.write_text("\n".join([f".subckt {CELL} " + " ".join(ports + ["NOKPIN"]), *body, ".ends", ""]))
    with pytest.raises(OmenError, match="NOKPIN"):
        build(kit, nodes, tmp_path / "d", netlist=path)


# -- probed netlist --------------------------------------------------------------------

def test_probed_netlist_brings_nodes_out(kit, nodes, tmp_path):
    out = tmp_path / "p.sp"
    ports = write_probed_netlist(kit.cell_netlist, CELL, [n.node for n in nodes], out)
    orig_ports, body = subckt_block(kit.cell_netlist, CELL)
    assert ports == orig_ports + [n.node for n in nodes]
    p_ports, p_body = subckt_block(out, CELL + "__omen_probe")
    assert p_ports == ports
    assert sorted(l.strip() for l in p_body if not l.startswith("*")) == \
        sorted(l.strip() for l in body if l.strip() and not l.startswith("*"))


def test_probed_netlist_missing_node_names_it(kit, tmp_path):
    with pytest.raises(NetlistError) as e:
        write_probed_netlist(kit.cell_netlist, CELL, ["a_466_413#", "a_9999_1#"], tmp_path / "p.sp")
    assert "a_9999_1#" in str(e.value) and CELL in str(e.value)
    assert "a_466_413#" not in str(e.value).split("no node", 1)[1]


def test_probed_netlist_missing_cell_or_ends(kit, tmp_path):
    with pytest.raises(NetlistError, match="nokit_cell"):
        write_probed_netlist(kit.cell_netlist, "nokit_cell", [], tmp_path / "p.sp")
    cut = tmp_path / "cut.sp"
    ports, body = subckt_block(kit.cell_netlist, CELL)
    cut.write_text("\n".join([f".subckt {CELL} " + " ".join(ports), *body]))
    with pytest.raises(NetlistError, match="no .ends"):
        write_probed_netlist(cut, CELL, [], tmp_path / "p.sp")


def test_strike_deck_with_missing_node_fails(kit, nodes, tmp_path):
    bad = nodes[:1] + [dataclasses.replace(nodes[1], node="a_9999_1#")]
    with pytest.raises(NetlistError, match="a_9999_1#"):
        build(kit, bad, tmp_path / "d")


# -- the cache key ---------------------------------------------------------------------

def test_key_same_for_two_builds(kit, nodes, tmp_path):
    a = build(kit, nodes, tmp_path / "a")
    b = build(kit, nodes, tmp_path / "b")
    c = build(kit, nodes, tmp_path / "a")
    assert a.key == b.key == c.key
    assert a.text == b.text


@pytest.mark.parametrize("field,value", [("reltol", 1e-4), ("abstol", 1e-13), ("vntol", 2e-6),
                                         ("chgtol", 1e-15), ("tran_max_step_ps", 5)])
def test_key_changes_with_one_option(kit, nodes, tmp_path, field, value):
    base = config.option_set("default")
    a = build(kit, nodes, tmp_path / "a", opts=base)
    b = build(kit, nodes, tmp_path / "b", opts=dataclasses.replace(base, **{field: value}))
    assert a.key != b.key
    # and deck_key alone: same text and files, one option value changed
    assert deck_key(a.text, a.files, base.values()) == a.key
    assert deck_key(a.text, a.files, {**base.values(), field: value}) != a.key


def test_key_changes_with_corner(kit, nodes, tmp_path):
    assert build(kit, nodes, tmp_path / "a").key != \
        build(kit, nodes, tmp_path / "b", corner="signoff_slow").key


def test_key_changes_with_one_byte_of_netlist_copy(kit, nodes, tmp_path):
    one = cell_copy(kit, tmp_path / "one.sp")

    def edit(body):
        out = list(body)
        i = next(k for k, l in enumerate(out) if "w=420000u" in l)
        out[i] = out[i].replace("w=420000u", "w=420001u", 1)
        return out
    two = cell_copy(kit, tmp_path / "two.sp", edit=edit)
    a = build(kit, nodes, tmp_path / "a", netlist=one)
    b = build(kit, nodes, tmp_path / "b", netlist=two)
    assert a.text == b.text            # same deck text: the difference is in the file read
    assert a.key != b.key
    # one byte of the probed copy, changed after the build, changes the key
    probed = a.path.parent / "cell_probed.sp"
    assert probed in a.files
    raw = bytearray(probed.read_bytes())
    k = raw.index(b"w=420000u") + 7
    raw[k] = ord("1")
    probed.write_bytes(bytes(raw))
    assert deck_key(a.text, files_read(a.text, a.path.parent),
                    config.option_set("default").values()) != a.key


def test_capacitor_order_gives_the_same_probed_copy(kit, nodes, tmp_path):
    """The probed copy sorts capacitors; the key also hashes the source netlist's bytes
    (so a reordered source misses the cache: a cost, not a wrong result). Magic's
    random capacitor order never reaches the source: kit/extract.py writes a canonical form."""
    caps = [f"C{i} {n} VGND {0.1 * (i + 1):.2f}f" for i, n in
            enumerate(["a_466_413#", "a_634_159#", "a_891_413#", "a_1059_315#", "Q", "a_27_47#"])]
    # same file name in two folders (the probed copy's first line names its source file)
    (tmp_path / "x").mkdir()
    (tmp_path / "y").mkdir()
    one = cell_copy(kit, tmp_path / "x/cell.sp", caps=caps)
    two = cell_copy(kit, tmp_path / "y/cell.sp", caps=[caps[i] for i in (3, 0, 5, 1, 4, 2)])
    assert one.read_bytes() != two.read_bytes()
    a = build(kit, nodes, tmp_path / "a", netlist=one)
    b = build(kit, nodes, tmp_path / "b", netlist=two)
    assert (tmp_path / "a/cell_probed.sp").read_bytes() == (tmp_path / "b/cell_probed.sp").read_bytes()
    assert a.key != b.key
    # the same source bytes in another folder give the same key
    (tmp_path / "w").mkdir()
    same = tmp_path / "w/cell.sp"
    same.write_bytes(one.read_bytes())
    assert build(kit, nodes, tmp_path / "e", netlist=same).key == a.key
    # one capacitor value changed changes the key
    (tmp_path / "z").mkdir()
    three = cell_copy(kit, tmp_path / "z/cell.sp", caps=caps[:-1] + [caps[-1].replace("0.60f", "0.61f")])
    assert build(kit, nodes, tmp_path / "c", netlist=three).key != a.key


def mini_models(root: Path, body: str = "* model body\n") -> Path:
    """A model library copy: .lib tt includes a file in a subfolder, which includes another."""
    (root / "sub").mkdir(parents=True, exist_ok=True)
    (root / "sub" / "models.spice").write_text('* models\n.include "more.spice"\n')
    (root / "sub" / "more.spice").write_text(body)
    lib = root / "models.lib.spice"
    lib.write_text('* library\n.lib tt\n.include "sub/models.spice"\n.endl tt\n'
                   '.lib ss\n.include "sub/unused.spice"\n.endl ss\n')
    return lib


def test_files_read_follows_lib_and_include(kit, nodes, tmp_path):
    lib = mini_models(tmp_path / "m")
    d = build(kit, nodes, tmp_path / "d", model_lib=lib)
    names = [p.name for p in d.files]
    assert names == ["models.lib.spice", "models.spice", "more.spice", "cell_probed.sp",
                     kit.cell_netlist.name]
    assert "unused.spice" not in names       # the ss section is not read


def test_key_changes_with_model_file_copy(kit, nodes, tmp_path):
    lib_a = mini_models(tmp_path / "ma", "* model body\n")
    lib_b = mini_models(tmp_path / "mb", "* model bodz\n")      # one byte, two folders down
    a = build(kit, nodes, tmp_path / "a", model_lib=lib_a)
    b = build(kit, nodes, tmp_path / "b", model_lib=lib_b)
    assert a.key != b.key
    # same contents in another folder: only the .lib path in the text differs
    lib_c = mini_models(tmp_path / "mc", "* model body\n")
    c = build(kit, nodes, tmp_path / "c", model_lib=lib_c)
    assert deck_key(a.text.replace(str(lib_a), str(lib_c)), a.files, {}) == \
        deck_key(c.text, c.files, {})


def test_files_of_a_model_library_are_followed_again_when_one_changes(kit, nodes, tmp_path):
    """The files a `.lib` line reads are kept for the process (deck._deck_files) while each
    keeps its size and modification time: an include added to a model file is followed, and
    the key changes."""
    lib = mini_models(tmp_path / "m")
    a = build(kit, nodes, tmp_path / "a", model_lib=lib)
    assert [p.name for p in a.files][:3] == ["models.lib.spice", "models.spice", "more.spice"]
    (tmp_path / "m/sub/extra.spice").write_text("* extra\n")
    more = tmp_path / "m/sub/more.spice"
    more.write_text(more.read_text() + '.include "extra.spice"\n')
    b = build(kit, nodes, tmp_path / "b", model_lib=lib)
    assert [p.name for p in b.files][:4] == ["models.lib.spice", "models.spice", "more.spice",
                                             "extra.spice"]
    assert b.key != a.key
    assert b.files == files_read(b.text, b.path.parent) + [kit.cell_netlist.resolve()]
    # a file that went away is not taken from the kept list
    (tmp_path / "m/sub/extra.spice").unlink()
    with pytest.raises(NetlistError, match="extra.spice"):
        build(kit, nodes, tmp_path / "c", model_lib=lib)


def test_files_read_missing_include_or_section_fails(kit, nodes, tmp_path):
    lib = mini_models(tmp_path / "m")
    (tmp_path / "m/sub/more.spice").unlink()
    with pytest.raises(NetlistError, match="more.spice"):
        build(kit, nodes, tmp_path / "d", model_lib=lib)
    lib2 = mini_models(tmp_path / "m2")
    lib2.write_text(lib2.read_text().replace(".lib tt", ".lib tx"))
    with pytest.raises(NetlistError, match="section '.lib tt'"):
        build(kit, nodes, tmp_path / "d2", model_lib=lib2)


def test_real_model_files_are_followed(kit, nodes, tmp_path):
    d = build(kit, nodes, tmp_path / "d")
    assert d.files[0] == kit.model_lib.resolve()
    assert len(d.files) > 10          # the tt section includes many model files
    assert all(p.is_file() for p in d.files)


# -- strike instants and phases --------------------------------------------------------

def test_strike_instants_mid_phase(kit, nodes, tmp_path):
    d = build(kit, nodes, tmp_path / "d")
    period = config.conditions().clock_period_ns * 1e-9
    assert period == 4e-9
    ups, downs = clock_edges(d.text)
    assert ups[:3] == pytest.approx([2e-9, 6e-9, 10e-9], abs=1e-15)
    assert downs[:2] == pytest.approx([4e-9, 8e-9], abs=1e-15)
    by_latch = {}
    for n in nodes:
        t_op = d.sources[(n.node, "opaque")][2]
        t_tr = d.sources[(n.node, "transparent")][2]
        by_latch.setdefault(n.latch, set()).add((round(t_op * 1e12), round(t_tr * 1e12)))
        # mid-phase: halfway between the clock edges around it, after the first active edge
        for t in (t_op, t_tr):
            assert t == pytest.approx(3e-9, abs=1e-15) or t == pytest.approx(5e-9, abs=1e-15)
        # the opaque phase is where the clock sits at the node's opaque level
        clk_high_at = lambda t: any(u < t < dn for u, dn in zip(ups, downs))  # noqa: E731
        assert clk_high_at(t_op) == (n.opaque_level == 1)
        assert clk_high_at(t_tr) == (n.opaque_level == 0)
    # master opaque while CLK high (3 ns), slave opaque while CLK low (5 ns)
    assert by_latch == {"master": {(3000, 5000)}, "slave": {(5000, 3000)}}   # ps
    # initialised by the active edge at 2 ns; sampled at the next one (6 ns), after the last
    # strike and the inactive edge at 4 ns
    assert min(t for _n, t in [(k, v[2]) for k, v in d.sources.items()]) > 2e-9
    assert d.sample_time == pytest.approx(6e-9)
    assert 4e-9 <= d.sample_edge_after < 6e-9 - config.conditions().input_ramp_ps * 1e-12
    assert d.tran[1] > d.sample_time
    assert d.tran[1] == pytest.approx(6e-9 + 2 * config.conditions().input_ramp_ps * 1e-12)


def test_opaque_level_decides_phase(kit, nodes, tmp_path):
    """A node declared with the other opaque level swaps its two instants."""
    flipped = [dataclasses.replace(n, opaque_level=1 - n.opaque_level) for n in nodes]
    a = build(kit, nodes, tmp_path / "a")
    b = build(kit, flipped, tmp_path / "b")
    for n in nodes:
        assert a.sources[(n.node, "opaque")][2] == b.sources[(n.node, "transparent")][2]
        assert a.sources[(n.node, "transparent")][2] == b.sources[(n.node, "opaque")][2]


def test_strike_sources_carry_t0_and_taus(kit, nodes, tmp_path):
    d = build(kit, nodes, tmp_path / "d")
    p = config.pulse()
    for (node, phase), (name, sense, t0) in d.sources.items():
        m = re.search(rf"^{name.upper()} 0 (\S+) EXP\(([^)]*)\)", d.text, re.M)
        v = [float(x) for x in m.group(2).split()]
        assert v == pytest.approx([0, 0, t0, p.tau_rise_ps * 1e-12, t0, p.tau_fall_ps * 1e-12])
        assert re.search(rf"^{sense.upper()} x_{re.escape(node)} {m.group(1)} 0$", d.text, re.M)


# -- the comb --------------------------------------------------------------------------

def test_comb_times():
    """The strike comb: corners every 2 ps from t0 to at least 4 tau_rise, then every 5 ps
    to at least 2 tau_fall, in two PULSE segments of 3 k + 1 corners each."""
    t0, tr, tf = 7e-9, 5e-12, 50e-12
    segs = deckmod.strike_comb_segments(t0, tr, tf)
    assert len(segs) == 2 and all((n - 1) % 3 == 0 for _f, _s, n in segs)
    pts = comb_times(t0, tr, tf)
    assert all(b > a for a, b in zip(pts, pts[1:]))
    assert pts[0] == pytest.approx(t0)
    rel = [p - t0 for p in pts]
    fine = rel[:segs[0][2]]
    assert 4 * tr - 1e-18 <= fine[-1] < 4 * tr + 3 * 2e-12
    assert all(b - a == pytest.approx(2e-12) for a, b in zip(fine, fine[1:]))
    coarse = rel[len(fine):]
    assert coarse[0] - fine[-1] == pytest.approx(5e-12)
    assert all(b - a == pytest.approx(5e-12) for a, b in zip(coarse, coarse[1:]))
    assert 2 * tf - 1e-18 <= coarse[-1] < 2 * tf + 3 * 5e-12


def test_comb_in_deck(kit, nodes, tmp_path):
    """The strike deck's comb is the two segments at its first strike instant; a strike
    moves them to its own (tests/test_engine.py runs that)."""
    d = build(kit, nodes, tmp_path / "d")
    p = config.pulse()
    t0 = min(s[2] for s in d.sources.values())
    want = deckmod.strike_comb_segments(t0, p.tau_rise_ps * 1e-12, p.tau_fall_ps * 1e-12)
    got = comb_pulses(d.text)
    assert len(got) == len(want) == len(d.comb_sources)
    for (f1, s1, n1), (f2, s2, n2) in zip(got, want):
        assert (f1, s1, n1) == (pytest.approx(f2), pytest.approx(s2), n2)
    assert d.comb_sources == ("vcomb0", "vcomb1")
    for seg, name in zip(want, d.comb_sources):
        assert deckmod.comb_pulse_values(seg)[2] == seg[0]
        assert re.search(rf"^{name.upper()} ", d.text, re.M)


# -- sanity deck -----------------------------------------------------------------------

def comb_pulses(text: str) -> list[tuple[float, float, int]]:
    """(first corner, spacing, corners) of each VCOMB<k> PULSE source of a deck: a zero
    PULSE with rise = width = fall = spacing and period 3 x spacing."""
    out = []
    for m in re.finditer(r"^VCOMB(\d+) comb(\d+) 0 PULSE\(([^)]*)\)$", text, re.M):
        assert m.group(1) == m.group(2)
        v1, v2, td, tr, tf, pw, per, npulse = [float(x) for x in m.group(3).split()]
        assert (v1, v2) == (0.0, 0.0) and tr == tf == pw and per == pytest.approx(3 * tr)
        assert npulse == int(npulse) and npulse >= 1
        assert re.search(rf"^RCOMB{m.group(1)} comb{m.group(1)} 0 1k$", text, re.M)
        out.append((td, tr, 3 * int(npulse) + 1))
    return out


def comb_corners(text: str) -> list[float]:
    return sorted(t0 + k * st for t0, st, n in comb_pulses(text) for k in range(n))


@pytest.mark.parametrize("slew_s,load_pf", [(0.05e-9, 0.0005), (1.5e-9, 0.12)])
def test_sanity_deck_data_and_clock(kit, tmp_path, slew_s, load_pf):
    corner = config.corner("nominal")
    d = sanity_deck(kit.name, config.cell(CELL), corner, config.option_set("default"), "plain",
                    kit.model_lib, kit.cell_netlist, slew_s, load_pf, tmp_path / "s")
    text = d.text
    v1, v2, td, tr, tf, pw, per, npulse = pulse_of(text, "VCLK")
    assert (v1, v2) == (0.0, corner.vdd_v)
    assert tr == pytest.approx(slew_s) and tf == pytest.approx(slew_s)
    assert npulse == 3          # three pulses, then the clock stays low
    ups, downs = clock_edges(text)
    assert d.edges["rise"] == pytest.approx(ups[1]) and d.edges["fall"] == pytest.approx(ups[2])
    # each clock phase holds the ramp and some settling time
    assert pw + tr >= slew_s + 3e-9 - 1e-15
    m = re.search(r"^VD d 0 PWL\(([^)]*)\)", text, re.M)
    vals = [float(x) for x in m.group(1).split()]
    t, v = vals[0::2], vals[1::2]
    for edge, want in (("rise", corner.vdd_v), ("fall", 0.0)):
        te = d.edges[edge]
        # D settled at the stored value from well before the clock ramp starts to after it ends
        for x in (te - slew_s / 2 - 1e-9, te, te + slew_s / 2 + 0.5e-9):
            assert float(np.interp(x, t, v)) == pytest.approx(want)
    # D changes at the inactive edges only
    assert [x for x, y in zip(t, v)] == pytest.approx(
        [0, per, per + config.conditions().input_ramp_ps * 1e-12, 2 * per,
         2 * per + config.conditions().input_ramp_ps * 1e-12])
    assert re.search(rf"^CLOAD q 0 {load_pf * 1e-12:.9g}$", text, re.M)
    assert "ISTRIKE" not in text
    # the time-point comb (2026-12-18): fine corners 2 ps apart (4 ps for a ramp of more than
    # 100 ps) from just before each measured clock edge (at most 50 ps of its ramp before its
    # 50 % point) to 50 ps past the ramp (past the 50 % point plus 50 ps for a slower ramp);
    # below 50 fF the output comb of the load after it, to a quarter of the ramp and its reach
    # past the 50 % point, with a corner on the end of the clock's charge window; 4 ps apart
    # over each data edge's ramp and 30 ps past it, four corners 2 ps apart up to the end of
    # its window; the spares parked past the transient's end
    times = [x for x in comb_corners(text) if x < d.tran[1]]
    assert all(b > a + 0.5e-12 for a, b in zip(times, times[1:]))       # no corner twice
    oc = deckmod.output_comb(load_pf * 1e-12)
    assert (oc is None) == (load_pf >= 0.05)
    clk_end = d.charge_windows["CLK_active"][2]
    fine_step = 2e-12 if slew_s <= 100e-12 else 4e-12
    for te in (d.edges["rise"], d.edges["fall"]):
        lead = min(slew_s / 2, 50e-12) + 5e-12
        fine_end = te + min(slew_s / 2, 50e-12) + 50e-12
        near = [x for x in times if te - lead - 2 * fine_step - 1e-15 <= x <= fine_end + 1e-15]
        # from just before the ramp (up to two spacings earlier: a comb PULSE has 3 corners a
        # period)
        assert te - lead - 2 * fine_step - 1e-15 <= near[0] <= te - lead + 1e-15
        assert near[-1] == pytest.approx(fine_end)
        assert max(b - a for a, b in zip(near, near[1:])) == pytest.approx(fine_step)
        # to the next edge's comb (D's, a quarter period away at the least)
        later = [x for x in times if fine_end + 1e-15 < x <= te + 0.25 * per]
        if oc is not None:
            step, reach = oc
            assert later[-1] >= te + 0.25 * slew_s + reach - step / 2 - 1e-15   # to the nearest corner
            assert later[-1] < te + 0.25 * slew_s + reach + 3 * step
            assert max(b - a for a, b in zip(later, later[1:])) == pytest.approx(step)
        elif te == d.edges["rise"] and clk_end > fine_end:
            assert later == pytest.approx([clk_end - 6e-12, clk_end - 4e-12, clk_end - 2e-12,
                                           clk_end])
        else:
            assert later == []
        if te == d.edges["rise"]:
            assert min(abs(x - clk_end) for x in times) < 1e-18     # the window ends on a corner
    for td in (per, 2 * per):
        near = [x for x in times if td - 5e-12 - 1e-15 <= x <= td + 0.3e-9 + 1e-15]
        assert near[0] == pytest.approx(td - 5e-12) and near[-1] == pytest.approx(td + 0.3e-9)
        fine = [x for x in near if x <= td + 0.09e-9 + 1e-15]
        assert fine[-1] >= td + 0.08e-9 - 2e-12 - 1e-15        # within half a spacing
        assert max(b - a for a, b in zip(fine, fine[1:])) == pytest.approx(4e-12)
        assert near[len(fine):] == pytest.approx([td + 0.294e-9, td + 0.296e-9, td + 0.298e-9,
                                                  td + 0.3e-9])
    spares = [c for c in comb_pulses(text) if c[0] > d.tran[1]]
    assert set(d.spare_combs) == {"rise", "fall"} and len(spares) >= 2
    assert d.comb_points == len(times)
    # dfxtp_1 has no static pin: the transient ends at 3T, as the clock's third pulse does
    assert d.tran[1] == pytest.approx(3 * per) and d.tran[1] > d.edges["fall"] + 1e-9
    assert d.q_still_after is None and d.clock_quiet_after is None
    assert d.slew_ns == pytest.approx(slew_s * 1e9) and d.load_pf == load_pf
    assert d.arc == "CLK->Q" and d.input_net == "clk" and d.input_rising
    assert d.input_edges == {"rise": "rise", "fall": "rise"} and d.ramps_s == {"rise": slew_s}
    assert d.output_net == "q"
    # the charge windows of the clock's active edge and of D's two edges
    clk_start = d.edges["rise"] - slew_s / 2
    for key, (src, a, b) in {"CLK_active": ("vclk", clk_start - 5e-12, clk_start + slew_s + 0.1e-9),
                             "D_rise": ("vd", per - 5e-12, per + 0.3e-9),
                             "D_fall": ("vd", 2 * per - 5e-12, 2 * per + 0.3e-9)}.items():
        got = d.charge_windows[key]
        assert got[0] == src and got[1] == pytest.approx(a) and got[2] == pytest.approx(b)
    assert set(d.charge_windows) == {"CLK_active", "D_rise", "D_fall"}


def test_comb_segments_and_their_pulse_corners(kit, tmp_path):
    """Each comb segment is one PULSE whose corners are the segment's time points: the
    deck's corners are exactly timing_comb_times and data_comb_times of its edges."""
    d = sanity_deck(kit.name, config.cell(CELL), config.corner("nominal"),
                    config.option_set("default"), "plain", kit.model_lib, kit.cell_netlist,
                    0.2e-9, 0.002, tmp_path / "s")
    per = d.edges["fall"] - d.edges["rise"]
    want = sorted(deckmod.timing_comb_times(d.edges["rise"], 0.2e-9, 0.002e-12,
                                            d.charge_windows["CLK_active"][2])
                  + deckmod.timing_comb_times(d.edges["fall"], 0.2e-9, 0.002e-12)
                  + deckmod.data_comb_times(per) + deckmod.data_comb_times(2 * per))
    got = [x for x in comb_corners(d.text) if x < d.tran[1]]
    assert len(got) == len(want) and np.allclose(got, want, rtol=0, atol=1e-18)
    assert all(b > a + 0.5e-12 for a, b in zip(got, got[1:]))
    # the comb's sources are the deck's altered elements, and each alter is short
    names = [f"vcomb{k}" for k in range(len(comb_pulses(d.text)))]
    assert d.altered == ("vclk", "vd", "cload", *names)


def test_clock_fields_with_a_ramp_of_their_own_back():
    """_clock without ramp_back gives the fields it always gave (the strike and flip-flop
    decks); with it, the edge back to the inactive level takes its own ramp and the 50 %
    crossings stay at period/2 and period/2 + the active part of the period; the filled
    clock line gets that ramp as its fall time."""
    per, vdd = 6e-9, 1.8
    same = deckmod._clock("rising", per, 0.5, 0.1e-9, vdd, pulses=2)
    assert same == deckmod._clock("rising", per, 0.5, 0.1e-9, vdd, pulses=2, ramp_back=None)
    assert float(same["clk_width"]) == pytest.approx(per / 2 - 0.1e-9)
    for active, high in (("rising", 0.5 * per), ("falling", 0.5 * per)):
        f = deckmod._clock(active, per, 0.5, 0.1e-9, vdd, pulses=2, ramp_back=0.3e-9)
        td, tr, pw = float(f["clk_delay"]), float(f["clk_ramp"]), float(f["clk_width"])
        assert td + tr / 2 == pytest.approx(per / 2)                        # first edge
        assert td + tr + pw + 0.3e-9 / 2 == pytest.approx(per / 2 + high)   # the edge back
    line = "VCLK clk 0 PULSE(0 1.8 2.95e-09 1e-10 1e-10 2.8e-09 6e-09 2)"
    text = f"* title\n{line}\nVD d 0 0\n"
    out = deckmod._clock_ramp_back(text, 1e-10, 3e-10)
    assert out == text.replace(line, "VCLK clk 0 PULSE(0 1.8 2.95e-09 1e-10 3e-10 2.8e-09 6e-09 2)")
    assert deckmod._clock_ramp_back(text, 1e-10, 1e-10) == text
    with pytest.raises(OmenError, match="no clock line with the fall time 2e-10"):
        deckmod._clock_ramp_back(text, 2e-10, 3e-10)


@pytest.mark.parametrize("load_f,spacing", [(0.0, 6e-12), (5e-15 * (1 - 1e-9), 6e-12),
                                            (5e-15, 10e-12), (20e-15, 14e-12),
                                            (50e-15, None), (0.12e-12, None)])
def test_comb_spacing_by_load(load_f, spacing):
    """The fine comb through the edge, then the output comb of the load: 6 ps apart below
    5 fF, 10 ps below 20 fF, 14 ps below 50 fF; none from 50 fF (the option set's 10 ps step
    resolves those output edges), four corners up to the end of the charge window then."""
    te, ramp, w_end = 10e-9, 16e-12, 10e-9 + 8e-12 + 100e-12
    fine, out = deckmod.timing_comb_segments(te, ramp, load_f, w_end)
    assert fine[1] == 2e-12 and fine[0] + (fine[2] - 1) * fine[1] == pytest.approx(te + 8e-12 + 50e-12)
    assert te - 8e-12 - 5e-12 - 4e-12 - 1e-18 <= fine[0] <= te - 8e-12 - 5e-12 + 1e-18
    corners = deckmod.segment_times(out)
    assert min(abs(x - w_end) for x in corners) < 1e-18
    if spacing is None:
        assert deckmod.output_comb(load_f) is None and out == (w_end - 6e-12, 2e-12, 4)
        assert deckmod.timing_comb_segments(te, ramp, load_f)[1] is None
    else:
        assert out[1] == spacing
        assert corners[-1] >= te + ramp / 4 + deckmod.output_comb(load_f)[1] - spacing / 2 - 1e-18
        assert corners[0] > fine[0] + (fine[2] - 1) * fine[1] + spacing / 2 - 1e-18


def test_output_step_limit():
    """The largest time step allowed across an output edge: sqrt(0.6 T b / 0.38), b the
    larger of 0.5 % of T and 0.5 ps; the retry comb keeps its steps within it."""
    for t_ps, want in ((10, 2.81), (18, 3.77), (100, 8.89), (300, 26.66)):
        assert deckmod.output_step_limit(t_ps * 1e-12) == pytest.approx(want * 1e-12, rel=1e-3)
    first, step, n = deckmod.retry_segment(1e-9, 1.1e-9, 2.81e-12)
    assert 0.45 * step <= 0.9 * 2.81e-12 + 1e-18 and (n - 1) % 3 == 0
    assert first == 1e-9 and first + (n - 1) * step >= 1.1e-9 - 1e-18


def test_comb_segment_that_is_not_a_comb_fails():
    lines, names = deckmod._comb_sources([(1e-9, 1e-12, 4)], "x")     # one pulse: 4 corners
    assert names == ("vcomb0",) and "PULSE(0 0 1e-09 1e-12 1e-12 1e-12 3e-12 1)" in lines[1]
    for seg in ((1e-9, 1e-12, 1), (1e-9, 1e-12, 5), (1e-9, 0.0, 10), (0.0, 1e-12, 10)):
        with pytest.raises(OmenError, match="is not a comb"):
            deckmod._comb_sources([seg], "x")


# -- strike direction on one real run ----------------------------------------------------

def _direction_run(deck, run_dir: str) -> list[dict]:
    """In a spawned process: prepare and strike node 0 (opaque) at both stored states."""
    from omen_strike.engine.ngspice import NgSpice
    from omen_strike.engine.session import DeckSession
    from omen_strike.results import StrikeSpec
    from omen_strike.strike import NodeStriker
    session = DeckSession(NgSpice.get(Path(run_dir)), deck)
    node = next(k[0] for k in deck.sources if k[1] == "opaque")
    out = []
    for state in (0, 1):
        spec = StrikeSpec(CELL, "nominal", "default", "plain", node, "master", state, "opaque")
        st = NodeStriker(session, spec)
        st.prepare()
        r = st.run(2.0)
        out.append({"state": state, "node_v": st.node_v, "sign": st.sign,
                    "injected_fc": float(r.injected_fc), "vdd": deck.vdd_v})
    return out


def test_strike_pulls_current_out_of_a_node_at_1(kit, nodes, tmp_path):
    d = build(kit, nodes[:1], tmp_path / "d")
    with ProcessPoolExecutor(max_workers=1, mp_context=mp.get_context("spawn")) as ex:
        runs = ex.submit(_direction_run, d, str(tmp_path / "run")).result(timeout=300)
    levels = {r["node_v"] > r["vdd"] / 2 for r in runs}
    assert levels == {True, False}, runs       # the node holds 1 in one state, 0 in the other
    for r in runs:
        if r["node_v"] > r["vdd"] / 2:
            assert r["sign"] == -1.0 and r["injected_fc"] < 0, r     # pulled out
        else:
            assert r["sign"] == 1.0 and r["injected_fc"] > 0, r      # pushed in
        assert abs(abs(r["injected_fc"]) - 2.0) < 0.01 * 2.0


# -- the code in the cache keys ------------------------------------------------------------

def test_code_hash_follows_the_measuring_code(tmp_path, monkeypatch):
    """A result measured by other code than the running one is not a cache hit: the strike
    and timing keys carry the hash of the source that makes them."""
    import shutil
    from omen_strike.decks import files
    from omen_strike.measure import STRIKE_CODE
    from omen_strike.timing import MEASURE_CODE
    copy = tmp_path / "pkg"
    shutil.copytree(files.PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    files.code_hash.cache_clear()
    monkeypatch.setattr(files, "PACKAGE", copy)
    try:
        same = {m: files.code_hash(*m) for m in (STRIKE_CODE, MEASURE_CODE)}
        files.code_hash.cache_clear()
        for m, changed in ((STRIKE_CODE, "qcrit.py"), (MEASURE_CODE, "timing.py")):
            p = copy / changed
            p.write_text(p.read_text() + "\n# one more line\n")
            files.code_hash.cache_clear()
            assert files.code_hash(*m) != same[m], changed
        with pytest.raises(FileNotFoundError):
            files.code_hash("no_such_module.py")
    finally:
        files.code_hash.cache_clear()
