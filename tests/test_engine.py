"""The ngspice engine (omen_strike/engine/) on real libngspice, and the pool.

Every ngspice check runs in its own spawned process: libngspice keeps global
state, changes the process's working folder, and a failed `source` leaves it
unable to run again. Small decks are written by the test into tmp_path; the
charge check runs the bench's own strike deck of sky130_fd_sc_hd__dfxtp_1 at
the nominal corner (plain view: the kit's netlist, no Magic run).
"""
from __future__ import annotations

import dataclasses
import multiprocessing as mp
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from omen_strike import config
from omen_strike.engine import pool
from omen_strike.engine.ngspice import errors_in
from omen_strike.engine.session import DeckSession, crossing, value_at
from omen_strike.errors import SimulationError
from omen_strike.strike import charge_check

CELL = "sky130_fd_sc_hd__dfxtp_1"
RC = """* rc
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.end
"""


def in_child(fn, *args, timeout=240):
    """Run fn(*args) in a fresh spawned process; return its value or raise its exception."""
    with ProcessPoolExecutor(max_workers=1, mp_context=mp.get_context("spawn")) as ex:
        return ex.submit(fn, *args).result(timeout=timeout)


def small_deck(tmp_path: Path, text: str, name="deck.sp", tstop=10e-9):
    p = tmp_path / name
    p.write_text(text)
    return SimpleNamespace(path=p, tran=(1e-12, tstop, 10e-12))


# -- functions run in the child ---------------------------------------------------------

def _load_and_run(deck, run_dir, nets, before=()):
    """Load a deck, run optional commands, one transient; returns (points, last time)."""
    from omen_strike.engine.ngspice import NgSpice
    ng = NgSpice.get(Path(run_dir))
    s = DeckSession(ng, deck)
    for cmd in before:
        ng.command(cmd, check=False)
    w = s.run(nets)
    return len(w.time), float(w.time[-1]), s.transients


def _command(deck, run_dir, cmd):
    from omen_strike.engine.ngspice import NgSpice
    ng = NgSpice.get(Path(run_dir))
    DeckSession(ng, deck).run(["out"])
    return ng.command(cmd)


def _alter(deck, run_dir, element):
    from omen_strike.engine.ngspice import NgSpice
    s = DeckSession(NgSpice.get(Path(run_dir)), deck)
    s.alter(element, "dc", 1.0)
    return s.run(["out"]).v["out"][-1]


# -- errors_in ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "stderr Error: unknown subckt: x1 in out nokit_sub",
    "stderr Error on line 3 or its substitute:",
    "stderr could not find a valid modelname",
    "stderr doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.",
    "stderr tran simulation(s) aborted",
    "stderr Error: circuit not parsed.",
    "stderr nokcommand: no such command available in ngspice",
    "stderr Error: no such device or model name nokdev",
    "stderr Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
    "gmin stepping failed",
])
def test_errors_in_finds_error_lines(line):
    assert errors_in(["stdout Circuit: * rc", line, "stdout No. of Data Rows : 1011"]) == [line]


@pytest.mark.parametrize("line", [
    "stdout Note: Compatibility modes selected: hs a",
    "stdout Circuit: * omen-strike deck: Qcrit strikes",
    "stdout option SCALE: Scale is set to 1e-06 for instance and model parameters",
    "stdout Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    "stdout No. of Data Rows : 1373",
    "stderr Warning: vd#branch has zero length",
    # a warning ngspice may recover from; a failure that follows prints an Error line
    "stderr Warning: singular matrix:  check node a",
    "",
    "stdout   ",
])
def test_errors_in_passes_clean_lines(line):
    assert errors_in([line]) == []


def test_errors_in_mixed_keeps_only_errors_in_order():
    lines = ["stdout Circuit: * x", "stderr Error: a", "stdout fine", "stderr fatal b"]
    assert errors_in(lines) == ["stderr Error: a", "stderr fatal b"]


# -- real libngspice ----------------------------------------------------------------------

def test_clean_deck_runs(tmp_path):
    n, t_end, transients = in_child(_load_and_run, small_deck(tmp_path, RC), str(tmp_path / "run"),
                                    ["out", "in"])
    assert n > 10 and t_end == pytest.approx(10e-9) and transients == 1


@pytest.mark.parametrize("garble,match", [
    ("X1 in out nokit_sub\n", "unknown subckt"),
    ("M1 out in 0 0 nokit_model w=1u l=1u\n", "modelname"),
    ("R2 in out\n", "ignored"),
    ("Q1 a b\n", "modelname|not parsed"),
])
def test_garbled_deck_raises(tmp_path, garble, match):
    text = RC.replace(".end\n", garble + ".end\n")
    with pytest.raises(SimulationError, match=match):
        in_child(_load_and_run, small_deck(tmp_path, text), str(tmp_path / "run"), ["out"])


def test_missing_deck_file_raises(tmp_path):
    deck = SimpleNamespace(path=tmp_path / "nokit_deck.sp", tran=(1e-12, 1e-9, 1e-11))
    with pytest.raises(SimulationError, match="nokit_deck.sp"):
        in_child(_load_and_run, deck, str(tmp_path / "run"), ["out"])


def test_unknown_command_raises(tmp_path):
    with pytest.raises(SimulationError, match="nokcommand"):
        in_child(_command, small_deck(tmp_path, RC), str(tmp_path / "run"), "nokcommand 1")


def test_alter_unknown_device_raises(tmp_path):
    with pytest.raises(SimulationError, match="nokdev"):
        in_child(_alter, small_deck(tmp_path, RC), str(tmp_path / "run"), "nokdev")


def test_missing_vector_raises(tmp_path):
    with pytest.raises(SimulationError, match="nokvec"):
        in_child(_load_and_run, small_deck(tmp_path, RC), str(tmp_path / "run"), ["out", "nokvec"])


def test_impossible_source_does_not_converge(tmp_path):
    text = "* two sources in parallel\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.end\n"
    with pytest.raises(SimulationError, match="(?i)timestep too small|aborted|singular"):
        in_child(_load_and_run, small_deck(tmp_path, text), str(tmp_path / "run"), ["a"])


def test_transient_stopped_early_raises(tmp_path):
    """ngspice halted at 5 ns by a breakpoint reports no error; the tstop check catches it."""
    with pytest.raises(SimulationError, match="transient stopped at 5"):
        in_child(_load_and_run, small_deck(tmp_path, RC), str(tmp_path / "run"), ["out"],
                 ["stop when time > 5n"])


# -- the session's checks on a stand-in for ngspice ---------------------------------------

class FakeNg:
    def __init__(self, time, vectors):
        self.time, self.vectors, self.commands = time, vectors, []

    def command(self, cmd, check=True):
        self.commands.append(cmd)
        return ["stdout Circuit: * fake"] if cmd.startswith("source") else []

    def vector(self, name):
        if name == "time":
            return self.time
        if name not in self.vectors:
            raise SimulationError(f"ngspice has no vector '{name}'")
        return self.vectors[name]


def fake_session(time, vectors, tstop=10e-9):
    deck = SimpleNamespace(path=Path("fake.sp"), tran=(1e-12, tstop, 1e-11))
    return DeckSession(FakeNg(np.asarray(time), vectors), deck)


def test_session_tstop_check_each_side():
    t = np.linspace(0, 10e-9, 101)
    ok = fake_session(t, {"out": np.zeros(101)})
    assert ok.run(["out"]).time[-1] == 10e-9
    # ends within 1e-3 of tstop: accepted; just past that: an error
    t_in = np.linspace(0, 10e-9 * (1 - 0.999e-3), 101)
    fake_session(t_in, {"out": np.zeros(101)}).run(["out"])
    t_out = np.linspace(0, 10e-9 * (1 - 1.001e-3), 101)
    with pytest.raises(SimulationError, match="transient stopped"):
        fake_session(t_out, {"out": np.zeros(101)}).run(["out"])


def test_session_rejects_nan_and_short_vectors():
    t = np.linspace(0, 10e-9, 101)
    bad = np.zeros(101)
    bad[50] = np.nan
    with pytest.raises(SimulationError, match="out"):
        fake_session(t, {"out": bad}).run(["out"])
    with pytest.raises(SimulationError, match="out"):
        fake_session(t, {"out": np.zeros(100)}).run(["out"])
    with pytest.raises(SimulationError, match="transient stopped"):
        fake_session(t[:5], {"out": np.zeros(5)}).run(["out"])


def test_session_not_parsed():
    class NoCircuit(FakeNg):
        def command(self, cmd, check=True):
            return ["stderr something else"]
    with pytest.raises(SimulationError, match="did not parse"):
        DeckSession(NoCircuit(np.zeros(3), {}), SimpleNamespace(path=Path("x.sp"), tran=(0, 1, 1)))


def test_crossing_and_value_at():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing(t, v, 0.5, 0.0, True) == pytest.approx(0.5)
    assert crossing(t, v, 0.5, 1.0, True) == pytest.approx(2.5)
    assert crossing(t, v, 0.5, 0.0, False) == pytest.approx(1.5)
    with pytest.raises(SimulationError, match="no rising crossing"):
        crossing(t, v, 0.5, 3.0, True)
    assert value_at(t, v, 2.5) == pytest.approx(0.5)
    with pytest.raises(SimulationError, match="outside"):
        value_at(t, v, 4.5)


# -- the pool -----------------------------------------------------------------------------

def _test_worker(job):
    """Stands in for pool._worker in the spawned workers (set by monkeypatch below)."""
    if job.kind == "die":
        os._exit(7)
    if job.kind == "echo":
        for item in job.items:
            pool._QUEUE.put(("ok", job.kind, item, 42.0))
        return len(job.items)
    return pool.__dict__["_real_worker"](job)


def collect():
    got = {"ok": [], "fail": []}
    return got, (lambda k, item, res: got["ok"].append((k, item, res))), \
        (lambda k, item, msg: got["fail"].append((k, item, msg)))


def strike_item(tag):
    from omen_strike.results import StrikeSpec
    return (StrikeSpec(CELL, "nominal", "default", "plain", f"a_{tag}#", "master", 0, "opaque"),
            f"key-{tag}")


def test_pool_missing_deck_gives_error_results(tmp_path):
    deck = SimpleNamespace(path=tmp_path / "nokit_deck.sp", tran=(1e-12, 1e-9, 1e-11))
    items = [strike_item(1), strike_item(2)]
    job = pool.Job("strike", deck, items, "run1", str(tmp_path / "runs"))
    got, on_ok, on_fail = collect()
    pool.run_jobs([job], 1, on_ok, on_fail)
    assert got["ok"] == []
    assert [f[1] for f in got["fail"]] == items
    assert all("nokit_deck.sp" in f[2] for f in got["fail"])


def test_pool_dead_worker_gives_error_results(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "_worker", _test_worker)
    alive = pool.Job("echo", None, ["e1", "e2"], "run1", str(tmp_path / "runs"))
    dead = pool.Job("die", None, ["d1", "d2"], "run1", str(tmp_path / "runs"))
    got, on_ok, on_fail = collect()
    pool.run_jobs([alive, dead], 1, on_ok, on_fail)
    assert sorted(i for _k, i, _r in got["ok"]) == ["e1", "e2"]
    assert all(r == 42.0 for _k, _i, r in got["ok"])
    assert sorted(i for _k, i, _m in got["fail"]) == ["d1", "d2"]
    assert all("worker process ended" in m for _k, _i, m in got["fail"])


def test_pool_dead_worker_first(tmp_path, monkeypatch):
    """The same with the dying job submitted first: no item is lost or given a number."""
    monkeypatch.setattr(pool, "_worker", _test_worker)
    dead = pool.Job("die", None, ["d1"], "run1", str(tmp_path / "runs"))
    alive = pool.Job("echo", None, ["e1"], "run1", str(tmp_path / "runs"))
    got, on_ok, on_fail = collect()
    pool.run_jobs([dead, alive], 1, on_ok, on_fail)
    fails = {i for _k, i, _m in got["fail"]}
    oks = {i for _k, i, _r in got["ok"]}
    assert "d1" in fails and "d1" not in oks
    assert fails | oks == {"d1", "e1"} and not fails & oks


def test_pool_unknown_kind_is_error(tmp_path):
    deck = small_deck(tmp_path, RC)
    job = pool.Job("nokind", deck, ["x"], "run1", str(tmp_path / "runs"))
    got, on_ok, on_fail = collect()
    pool.run_jobs([job], 1, on_ok, on_fail)
    assert got["ok"] == [] and len(got["fail"]) == 1 and "nokind" in got["fail"][0][2]


# -- the charge check ---------------------------------------------------------------------

CHARGES = (1.0, 10.0, 100.0)


def _charges(deck, run_dir, node):
    """Signed charge asked for and applied, at each charge, for the node at 1 and at 0."""
    from omen_strike.engine.ngspice import NgSpice
    from omen_strike.results import StrikeSpec
    from omen_strike.strike import NodeStriker
    s = DeckSession(NgSpice.get(Path(run_dir)), deck)
    out = []
    for state in (0, 1):
        st = NodeStriker(s, StrikeSpec(CELL, "nominal", "default", "plain", node, "master",
                                       state, "opaque"))
        st.prepare()
        for q in CHARGES:
            out.append((state, st.sign * q, float(st.run(q).injected_fc)))
    return out


@pytest.fixture(scope="module")
def strike_deck_plain(tmp_path_factory):
    from omen_strike.decks.deck import strike_deck
    from omen_strike.kit import Kit, read_subckt
    from omen_strike.kit.nodes import find_storage_nodes
    kit = Kit.from_env("sky130A")
    cs = config.cell(CELL)
    nodes = find_storage_nodes(read_subckt(kit.cell_netlist, CELL), cs.clock_pin)
    d = tmp_path_factory.mktemp("charge")
    return strike_deck(kit.name, cs, config.corner("nominal"), config.option_set("default"),
                       "plain", kit.model_lib, kit.cell_netlist, nodes[:1], d / "deck"), nodes[0]


def test_charge_integral_within_limit(strike_deck_plain, tmp_path):
    deck, node = strike_deck_plain
    rel = config.limits()["charge_integral_check_rel"]
    assert rel == 0.005
    runs = in_child(_charges, deck, str(tmp_path / "run"), node.node)
    assert len(runs) == 6
    for state, q, inj in runs:
        assert charge_check(q, inj, rel), (state, q, inj)
        err = abs(inj - q) / abs(q)
        # the check turns on the measured error: just below it fails, just above passes
        if err > 0:
            assert not charge_check(q, inj, err * (1 - 1e-3))
            assert charge_check(q, inj, err * (1 + 1e-3))
    # both directions were struck
    assert {q > 0 for _s, q, _i in runs} == {True, False}


def test_charge_integral_without_comb_misses(strike_deck_plain, tmp_path):
    """A planted fault: with the time-point comb moved past the end of the transient (in
    the child process only: the strike's comb segments are replaced there), the pulse is
    applied short and the charge check turns the strike into an error."""
    deck, node = strike_deck_plain
    assert len(deck.comb_sources) == 2
    msg = in_child(_charge_error, deck, str(tmp_path / "run"), node.node)
    # the product checks every strike's charge and turns a miss into an error
    assert "charge check" in msg, msg


def _charge_error(deck, run_dir, node):
    """The error a strike raises with its comb moved 1 s away from the strike instant, or ''
    if none."""
    from omen_strike import strike
    from omen_strike.engine.ngspice import NgSpice
    from omen_strike.errors import SimulationError
    from omen_strike.results import StrikeSpec
    from omen_strike.strike import NodeStriker
    real = strike.strike_comb_segments
    strike.strike_comb_segments = lambda t0, tr, tf: real(t0 + 1.0, tr, tf)
    s = DeckSession(NgSpice.get(Path(run_dir)), deck)
    st = NodeStriker(s, StrikeSpec(CELL, "nominal", "default", "plain", node, "master", 1, "opaque"))
    st.prepare()
    try:
        st.run(10.0)
    except SimulationError as exc:
        return str(exc)
    return ""


@pytest.mark.parametrize("q", [1.0, -10.0, 100.0])
def test_charge_check_at_limit_each_side(q):
    rel = 0.005
    assert charge_check(q, q * (1 + rel * (1 - 1e-6)), rel)
    assert charge_check(q, q * (1 - rel * (1 - 1e-6)), rel)
    assert not charge_check(q, q * (1 + rel * (1 + 1e-6)), rel)
    assert not charge_check(q, q * (1 - rel * (1 + 1e-6)), rel)


def test_charge_check_sign_and_garbage():
    assert not charge_check(10.0, -10.0, 0.005)          # wrong direction
    assert not charge_check(-10.0, 10.0, 0.005)
    assert not charge_check(10.0, float("nan"), 0.005)
    assert not charge_check(10.0, float("inf"), 0.005)
    assert not charge_check(10.0, 10.0, -0.005)
    assert charge_check(0.0, 0.0, 0.005) and not charge_check(0.0, 1e-6, 0.005)


def test_long_command_refused_before_ngspice_sees_it():
    """libngspice cuts a command of about 1000 characters short without a message: the binding
    refuses one of MAX_COMMAND characters or more, and passes one just shorter."""
    from omen_strike.engine.ngspice import MAX_COMMAND, NgSpice
    from omen_strike.errors import SimulationError

    sent = []

    class Lib:
        def ngSpice_Command(self, cmd):
            sent.append(cmd)
            return 0

    ng = NgSpice.__new__(NgSpice)
    ng._exited, ng._lib, ng._take = None, Lib(), lambda: []
    with pytest.raises(SimulationError, match=f"command of {MAX_COMMAND} characters refused"):
        ng.command("x" * MAX_COMMAND)
    with pytest.raises(SimulationError, match="refused"):
        ng.command("x" * (MAX_COMMAND + 1))
    assert sent == []
    ng.command("x" * (MAX_COMMAND - 1))
    assert sent == [b"x" * (MAX_COMMAND - 1)]
