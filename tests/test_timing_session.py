"""Timing points of one family share an ngspice session (engine/session.py, DeckSession.use;
sanity.run_timing; bench specification, section 6).

The first point's deck is loaded; each later point's own deck is brought in by alters of
the elements the family's decks differ in (clock PULSE, data and pin PWLs, the load, the
comb's PULSE sources). A point measured that way must agree with the same point measured
in a session of its own, and a deck that differs anywhere else must be refused.

Decks are built on the plain view (no Magic run). The ngspice runs happen in spawned
processes (libngspice keeps global state and changes the working folder of its process).
"""
from __future__ import annotations

import dataclasses
import multiprocessing as mp
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from omen_strike import config
from omen_strike.decks import deck as deckmod
from omen_strike.decks.deck import sanity_deck
from omen_strike.engine.session import ALTER_MAX_CHARS, DeckSession, alters_between
from omen_strike.errors import SimulationError
from omen_strike.kit import Kit
from omen_strike.sanity import LOAD_POINTS, chunk_counts, chunks, point_cost
from omen_strike.timing import TimingRequest, full_ramp_s, largest_step

CELL = "sky130_fd_sc_hd__sdfxtp_1"      # clock arc with a complement pin and a toggled tie
TH = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
      "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
      "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
      "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
      "slew_derate_from_library": 1.0}
# (input transition ns, load pF): A a slow ramp into a larger load, B the least of both
POINT_A, POINT_B = (1.5, 0.01), (0.01, 0.0005)
AGREE_REL = 1e-6     # a point in a shared session against the same point alone


@pytest.fixture(scope="module")
def kit():
    return Kit.from_env("sky130A")


def deck_at(kit, point, deck_dir: Path, cell: str = CELL):
    tr, ld = point
    return sanity_deck(kit.name, config.cell(cell), config.corner("nominal"),
                       config.option_set("default"), "plain", kit.model_lib, kit.cell_netlist,
                       full_ramp_s(tr, TH, "rise"), ld, deck_dir)


def planted(deck, old: str, new: str, where: Path):
    """A copy of a deck with one text edit (its files are the original deck's)."""
    assert deck.text.count(old) == 1, old
    text = deck.text.replace(old, new)
    where.mkdir(parents=True, exist_ok=True)
    (where / "deck.sp").write_text(text)
    return dataclasses.replace(deck, path=where / "deck.sp", text=text)


# -- in a spawned process ------------------------------------------------------------------

def _session_run(decks: list, points: list, run_dir: str, refused: list = ()) -> dict:
    """Load decks[0]; for each deck: use it, measure it. Before the last one, try each deck
    of `refused` (must raise). Returns values, charges, and the largest time step inside the
    comb around each clock edge of each point."""
    from omen_strike.engine.ngspice import NgSpice
    from omen_strike.timing import measure_point
    session = DeckSession(NgSpice.get(Path(run_dir)), decks[0])
    out = {"points": [], "refused": []}
    for i, (deck, (tr, ld)) in enumerate(zip(decks, points)):
        if i == len(decks) - 1:
            for bad in refused:
                try:
                    session.use(bad)
                    out["refused"].append("")
                except SimulationError as exc:
                    out["refused"].append(str(exc))
        session.use(deck)
        req = TimingRequest(CELL, "nominal", "plain", "default", tr, ld, dict(TH), arc=deck.arc)
        res = measure_point(session, req, "test")
        t = session.ng.vector("time")
        steps, out_steps = {}, {}
        for edge, te in deck.edges.items():
            # through the fine comb (from the ramp's start to 50 ps past it, a ramp of up to
            # 100 ps) and across the output edge (its 50 % point, one transition either side)
            m = (t >= te - 5e-12) & (t <= te + 50e-12)
            steps[edge] = float(np.max(np.diff(t[m])))
            mid, tr = te + res.values[f"cell_{edge}"] * 1e-9, res.values[f"{edge}_transition"] * 1e-9
            out_steps[edge] = (largest_step(t, mid - tr, mid + tr), tr)
        out["points"].append({"values": res.values, "charges": res.pin_charge_fc,
                              "comb_step": steps, "output_step": out_steps,
                              "transients": session.transients})
    return out


def test_shared_session_agrees_with_the_point_alone(kit, tmp_path):
    """B measured after A in one session equals B measured in a session of its own: every
    delay, transition and pin charge within 1e-6 relative (measured: identical to the last
    bit, 2026-12-17). The comb's corners are in place after the alters (the largest time step
    through each clock edge stays near half the comb's spacing), and a deck with a planted
    difference outside the altered lines is refused by the live session."""
    a = deck_at(kit, POINT_A, tmp_path / "a")
    b = deck_at(kit, POINT_B, tmp_path / "b")
    bad = planted(b, "\n.temp 25\n", "\n.temp 26\n", tmp_path / "bad")
    ctx = mp.get_context("spawn")
    with ProcessPoolExecutor(max_workers=2, mp_context=ctx) as ex:
        alone = ex.submit(_session_run, [b], [POINT_B], str(tmp_path / "run-alone"))
        shared = ex.submit(_session_run, [a, b], [POINT_A, POINT_B], str(tmp_path / "run-shared"),
                           [bad])
        alone, shared = alone.result(timeout=600), shared.result(timeout=600)
    pa, pb = alone["points"][0], shared["points"][1]
    # each point's own transients (a second one when an output edge was sampled too coarsely:
    # B's 11 ps fall, decks/deck.py output_step_limit) are the same alone and in the session
    assert pa["transients"] == pb["transients"] - shared["points"][0]["transients"] >= 1
    assert set(pa["values"]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert set(pa["charges"]) == {"CLK_active", "D_rise", "D_fall", "SCD_fall", "SCD_rise",
                                  "SCE_rise", "SCE_fall"}
    worst = 0.0
    for kind in ("values", "charges"):
        assert set(pa[kind]) == set(pb[kind])
        for k, v in pa[kind].items():
            worst = max(worst, abs(pb[kind][k] - v) / abs(v))
    print(f"shared against alone: worst relative difference {worst:.3g}")
    assert worst <= AGREE_REL
    # A and B differ enough that a stale alter would show
    va = shared["points"][0]["values"]
    assert abs(va["rise_transition"] - pb["values"]["rise_transition"]) > 0.5 * pb["values"]["rise_transition"]
    # ngspice cuts its step after each of the comb's breakpoints: the largest step through the
    # fine comb at each clock edge stays near half the breakpoints' spacing (without the comb
    # it is the option set's 10 ps), and across each output edge within what its transition
    # allows (decks/deck.py, output_step_limit)
    for run, point in ((pa, POINT_B), (pb, POINT_B)):
        assert max(run["comb_step"].values()) <= 0.6 * deckmod.FINE_COMB_STEP_S, (point, run["comb_step"])
    for run, point in ((pa, POINT_B), (pb, POINT_B), (shared["points"][0], POINT_A)):
        for edge, (h, tr) in run["output_step"].items():
            assert h <= deckmod.output_step_limit(tr), (point, edge, h, tr)
    assert len(shared["refused"]) == 1
    assert "line" in shared["refused"][0] and ".temp 26" in shared["refused"][0]
    assert str(b.path) in shared["refused"][0] or str(bad.path) in shared["refused"][0]


def _comb_pulses(text: str) -> list:
    import re
    out = []
    for m in re.finditer(r"^VCOMB\d+ comb\d+ 0 PULSE\(([^)]*)\)$", text, re.M):
        v = [float(x) for x in m.group(1).split()]
        out.append((v[2], v[3], 3 * int(v[7]) + 1))
    return out


def _retry_run(deck, point, run_dir: str) -> dict:
    """The point measured as it is, then with its output combs parked (each output edge at the
    option set's 10 ps step): measure_point runs it again with the spare comb over each edge
    sampled too coarsely."""
    from omen_strike.engine.ngspice import NgSpice
    from omen_strike.timing import measure_point
    session = DeckSession(NgSpice.get(Path(run_dir)), deck)
    tr, ld = point
    req = TimingRequest(CELL, "nominal", "plain", "default", tr, ld, dict(TH), arc=deck.arc)
    ref = measure_point(session, req, "test")
    n_ref = session.transients
    pulses = _comb_pulses(deck.text)
    spacing = deckmod.output_comb(ld * 1e-12)[0]
    out_combs = [f"vcomb{k}" for k, (_td, st, _n) in enumerate(pulses) if st == spacing]
    for k, name in enumerate(out_combs):
        session.alter(name, "pulse", [0.0, 0.0, deck.tran[1] + (10 + k) * 1e-9, 2e-12, 2e-12,
                                      2e-12, 6e-12, 1.0])
    got = measure_point(session, req, "test")
    t = session.ng.vector("time")
    spare_after = {}
    for e, n in deck.spare_combs.items():     # parked again after the second run
        session.ng.command(f"let omen_spare_check = @{n}[pulse]")
        spare_after[e] = [float(x) for x in session.ng.vector("omen_spare_check")]
    return {"ref": ref.values, "ref_q": ref.pin_charge_fc, "got": got.values,
            "got_q": got.pin_charge_fc, "runs": (n_ref, session.transients - n_ref),
            "out_combs": out_combs, "tstop": float(t[-1]), "spares": spare_after}


def test_coarse_output_edge_is_run_again_with_the_spare_comb(kit, tmp_path):
    """With the output combs parked, the output edges of A (49 and 112 ps transitions, 10 fF)
    are sampled at the option set's 10 ps step: measure_point finds the steps across them
    longer than the transitions allow and runs the point once more with the spare comb over
    each such edge; the values agree with the point measured with its output combs (one
    transient) within 0.5 % or 0.5 ps (delays, transitions) and 0.5 % (pin charges), and the
    spares are parked again after it."""
    b = deck_at(kit, POINT_A, tmp_path / "a")
    ctx = mp.get_context("spawn")
    with ProcessPoolExecutor(max_workers=1, mp_context=ctx) as ex:
        r = ex.submit(_retry_run, b, POINT_A, str(tmp_path / "run")).result(timeout=600)
    assert len(r["out_combs"]) == 2
    assert r["runs"] == (1, 2)
    assert set(r["spares"]) == {"rise", "fall"}
    assert all(v[2] > b.tran[1] for v in r["spares"].values()), r["spares"]
    for k, v in r["ref"].items():
        assert abs(r["got"][k] - v) <= max(0.005 * abs(v), 0.0005), (k, v, r["got"][k])
    for k, v in r["ref_q"].items():
        assert abs(r["got_q"][k] - v) <= 0.005 * abs(v), (k, v, r["got_q"][k])


# -- the check of a point's deck against the loaded one (no ngspice) ----------------------------

@pytest.fixture(scope="module")
def pair(kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("pair")
    return deck_at(kit, POINT_A, root / "a"), deck_at(kit, POINT_B, root / "b"), root


def test_alters_cover_every_altered_element_with_the_points_values(pair):
    a, b, _root = pair
    alters = alters_between(a, b)
    assert sorted(x[0] for x in alters) == sorted(b.altered)
    by = {x[0]: x for x in alters}
    assert by["vclk"][1] == "pulse" and len(by["vclk"][2]) == 8 and by["vclk"][2][7] == 3
    assert by["cload"] == ("cload", None, pytest.approx(0.0005e-12))
    assert by["vsce"][1] == "pwl" and by["vscd"][1] == "pwl" and by["vd"][1] == "pwl"
    # the deck text says the same values: B's clock ramp and period
    assert by["vclk"][2][3] == pytest.approx(full_ramp_s(POINT_B[0], TH))
    # every alter is short enough for libngspice
    for el, param, val in alters:
        body = " ".join(f"{x:.9g}" for x in np.atleast_1d(val))
        assert len(f"alter @{el}[{param}] = [ {body} ]") < ALTER_MAX_CHARS
    # a deck against itself gives the same alters (its own values)
    assert alters_between(b, b) == alters


def test_only_the_title_line_may_differ_outside_the_altered_lines(pair, tmp_path):
    a, b, _root = pair
    title = b.text.splitlines()[0]
    same = planted(b, title, "* another title", tmp_path / "t")
    assert alters_between(a, same) == alters_between(a, b)


@pytest.mark.parametrize("old,new,match", [
    ("\n.temp 25\n", "\n.temp 26\n", "line .* differs outside the altered lines: '.temp 25' / '.temp 26'"),
    ("\nVVPWR vpwr 0 1.8\n", "\nVVPWR vpwr 0 1.7\n", "differs outside the altered lines"),
    ("\nRCOMB0 comb0 0 1k\n", "\nRCOMB0 comb0 0 2k\n", "differs outside the altered lines"),
    ("reltol=0.001", "reltol=0.0001", "differs outside the altered lines"),
    ("\nCLOAD q 0 5e-16\n", "\nCLOAD q_x 0 5e-16\n", "changes more than values"),
    ("\nVD d 0 PWL(", "\nVD d 0 PULSE(", "changes more than values"),
    ("\nCLOAD q 0 5e-16\n", "\nCLOAD q 0 5e-16\nCX q 0 1e-15\n", "lines against"),
    ("\nCLOAD q 0 5e-16\n", "\nCLOAD q 0 5x-16\n", "cannot read the value"),
    ("\nVSCE sce 0 PWL(0 0 ", "\nVSCE sce 0 PWL(0 zero ", "cannot read the values"),
])
def test_a_planted_difference_is_refused_naming_both_decks(pair, tmp_path, old, new, match):
    a, b, _root = pair
    bad = planted(b, old, new, tmp_path / "bad")
    with pytest.raises(SimulationError, match=match) as e:
        alters_between(a, bad)
    assert str(bad.path) in str(e.value) and str(a.path) in str(e.value)


def test_other_altered_elements_or_other_file_contents_are_refused(pair, tmp_path):
    a, b, _root = pair
    with pytest.raises(SimulationError, match="alter other elements"):
        alters_between(a, dataclasses.replace(b, altered=b.altered[:-1]))
    with pytest.raises(SimulationError, match="alter other elements"):
        alters_between(a, dataclasses.replace(b, altered=()))
    # the same deck text, but its probed netlist differs by one byte
    (tmp_path / "c").mkdir()
    probed = tmp_path / "c" / "cell_probed.sp"
    src = b.path.parent / "cell_probed.sp"
    raw = src.read_text()
    probed.write_text(raw.replace("w=", "w=1", 1))
    files = [probed if p == src.resolve() or p == src else p for p in b.files]
    assert files != b.files
    with pytest.raises(SimulationError, match="the files they read differ .*cell_probed.sp"):
        alters_between(a, dataclasses.replace(b, files=files))
    # one file fewer
    with pytest.raises(SimulationError, match="the files they read differ"):
        alters_between(a, dataclasses.replace(b, files=b.files[:-1]))


def test_a_deck_of_another_cell_is_refused(pair, kit, tmp_path):
    a, _b, _root = pair
    other = deck_at(kit, POINT_B, tmp_path / "o", cell="sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(SimulationError, match="alter other elements|lines against|differs"):
        alters_between(a, other)


# -- alters: the command limit, ngspice's answer and the read-back (a stand-in ngspice) ------

class StubNg:
    """Takes commands as libngspice would; `holds` is what a read-back returns."""

    def __init__(self, reply=(), holds=None):
        self.sent, self.reply, self.holds = [], list(reply), holds

    def command(self, cmd, check=True):
        self.sent.append(cmd)
        if cmd.startswith("source"):
            return ["stdout Circuit: * stub"]
        if cmd.startswith("alter"):
            return list(self.reply)
        return []

    def vector(self, name):
        assert name == "omen_alter_check"
        return np.asarray(self.holds, dtype=float)


def stub_session(deck, **kw):
    ng = StubNg(**kw)
    return DeckSession(ng, deck), ng


def test_an_alter_at_the_command_limit_is_refused_before_it_is_sent(pair):
    _a, b, _root = pair
    s, ng = stub_session(b, holds=[0.0] * 100)
    head = "alter @vcomb0[pwl] = [ "

    def values_for(length):
        # numbers "0" (and one "10") joined by spaces: a command of exactly `length` characters
        n = (length - len(head) - 1) // 2
        vals = [0.0] * n
        if len(head) + 2 * n + 1 < length:
            vals[0] = 10.0
        assert len(head + " ".join(f"{x:.9g}" for x in vals) + " ]") == length
        return vals
    s.alter("vcomb0", "pwl", values_for(ALTER_MAX_CHARS - 1))              # just inside
    assert ng.sent[-1].startswith(head) and len(ng.sent[-1]) == ALTER_MAX_CHARS - 1
    n_sent = len(ng.sent)
    for length in (ALTER_MAX_CHARS, ALTER_MAX_CHARS + 1):                   # at and past
        with pytest.raises(SimulationError, match=f"is {length} characters long"):
            s.alter("vcomb0", "pwl", values_for(length))
    assert len(ng.sent) == n_sent


def test_text_from_alter_or_a_wrong_read_back_fails(pair):
    _a, b, _root = pair
    s, _ng = stub_session(b, reply=["stdout alter: too many args."])
    with pytest.raises(SimulationError, match="too many args"):
        s.alter("vd", "pwl", [0.0, 0.0, 1e-9, 1.8])
    s, _ng = stub_session(b, holds=[0.0, 0.0, 1e-9])                     # one value short
    with pytest.raises(SimulationError, match="holds 3 values .* not the 4 values sent"):
        s.alter("vd", "pwl", [0.0, 0.0, 1e-9, 1.8], verify=True)
    s, _ng = stub_session(b, holds=[0.0, 0.0, 1e-9, 1.7])                 # one value wrong
    with pytest.raises(SimulationError, match="after the alter"):
        s.alter("vd", "pwl", [0.0, 0.0, 1e-9, 1.8], verify=True)
    s, ng = stub_session(b, holds=[0.0, 0.0, 1e-9, 1.8])
    s.alter("vd", "pwl", [0.0, 0.0, 1e-9, 1.8], verify=True)
    assert ng.sent[-1] == "let omen_alter_check = @vd[pwl]"
    s, ng = stub_session(b, holds=[1e-13])
    s.alter("cload", None, 1e-13, verify=True)
    assert ng.sent[-2] == "alter cload = 1e-13"
    assert ng.sent[-1] == "let omen_alter_check = @cload[capacitance]"


def test_use_sends_every_alter_and_reads_each_back(pair):
    a, b, _root = pair
    alters = alters_between(a, b)

    class Echo(StubNg):
        last = None

        def command(self, cmd, check=True):
            if cmd.startswith("alter"):
                body = cmd.split(" = ", 1)[1].strip("[] ")
                self.last = [float(x) for x in body.split()]
            return super().command(cmd, check)

        def vector(self, name):
            return np.asarray(self.last)
    ng = Echo()
    s = DeckSession(ng, a)
    s.use(b)
    assert s.deck is b and s.loaded is a
    assert sum(c.startswith("alter") for c in ng.sent) == len(alters) == len(b.altered)
    assert sum(c.startswith("let omen_alter_check") for c in ng.sent) == len(alters)


# -- splitting a family among the workers -------------------------------------------------------

@pytest.mark.parametrize("n,jobs", [(1, 2), (2, 2), (9, 2), (35, 2), (9, 1), (3, 8), (37, 3)])
def test_chunks_give_every_worker_work(n, jobs):
    costs = [1.0 + (i % 5) for i in range(n)]
    parts = chunks(costs, jobs)
    assert len(parts) == min(n, jobs)
    assert all(parts) and sorted(i for p in parts for i in p) == list(range(n))
    assert all(p == sorted(p) for p in parts)
    totals = [sum(costs[i] for i in p) for p in parts]
    assert max(totals) - min(totals) <= max(costs)


def test_chunks_of_nothing_or_no_worker():
    assert chunks([], 2) == []
    assert chunks([1.0, 2.0], 0) == [[0, 1]]


def test_chunk_counts_split_a_family_only_when_it_is_large():
    """A family is split (into at most `jobs` sessions) when it alone is more than a third of a
    worker's share of all the work, loads counted; a cell's few families always fill the
    workers."""
    b = 100_000
    # six families of equal cost: each exactly a third of a worker's share (2 workers): kept whole
    assert chunk_counts([b] * 6, [30] * 6, 2) == [1] * 6
    # one just past that: split in two; the others stay whole
    assert chunk_counts([b + 600] + [b] * 5, [30] * 6, 2) == [2] + [1] * 5
    assert chunk_counts([b + 600] + [b] * 5, [30] * 6, 1) == [1] * 6         # one worker
    # never more than the workers, nor than the family's points
    assert chunk_counts([50 * b] + [b] * 5, [30] + [30] * 5, 3)[0] == 3
    assert chunk_counts([50 * b] + [b] * 5, [2] + [30] * 5, 3)[0] == 2
    # fewer families than workers: each into `jobs` sessions (at most its points)
    assert chunk_counts([b, 10 * b], [9, 35], 3) == [3, 3]
    assert chunk_counts([b], [1], 2) == [1]
    assert chunk_counts([], [], 2) == []


def test_point_cost_counts_the_transient_and_its_comb(pair):
    a, b, _root = pair
    # the corners inside the transient (the spares parked past its end cost nothing)
    inside = [td for td, _tr, _n in _comb_pulses(b.text) if td < b.tran[1]]
    assert b.comb_points > 300 and len(inside) < len(_comb_pulses(b.text))
    assert point_cost(b) == pytest.approx(b.tran[1] / b.tran[2] + 4 * b.comb_points)
    assert a.tran[1] > b.tran[1]
    assert LOAD_POINTS > point_cost(b)


# -- the output's crossings (no ngspice) ---------------------------------------------------------

def test_smooth_crossing_reads_a_coarsely_sampled_edge():
    """An edge of 12 ps (20 to 80 %) sampled 2.7 ps apart: the cubic through the time points
    around each crossing reads its transition within 0.2 % (0.07 %), the straight line between
    two of them more than 1 % off (1.5 %); on a straight ramp both are exact, and where the cubic does not cross
    between the bracketing points the straight line's crossing is kept."""
    from omen_strike.engine.session import crossing
    from omen_strike.timing import smooth_crossing
    tau = 12e-12 / (2 * np.arctanh(0.6))          # 20-80 % of (1 + tanh(x / tau)) / 2 in 12 ps
    t = np.arange(-100e-12, 100e-12, 2.7e-12) + 0.37e-12
    wave = lambda x: 0.9 * (1 + np.tanh(x / tau))
    want = 2 * tau * np.arctanh(0.6)
    lin = crossing(t, wave(t), 1.44, -1e-9, True) - crossing(t, wave(t), 0.36, -1e-9, True)
    cub = smooth_crossing(t, wave(t), 1.44, -1e-9, True) - smooth_crossing(t, wave(t), 0.36, -1e-9, True)
    assert abs(cub - want) / want < 0.002 and abs(lin - want) / want > 0.01
    ramp = np.interp(t, [-50e-12, 50e-12], [0.0, 1.8])
    assert smooth_crossing(t, ramp, 0.9, -1e-9, True) == pytest.approx(0.0, abs=1e-18)
    assert smooth_crossing(t, 1.8 - ramp, 0.9, -1e-9, False) == pytest.approx(0.0, abs=1e-18)
