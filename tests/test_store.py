"""Results store and cache (omen_strike/store.py)."""
import sqlite3

import pytest

from omen_strike.results import SanityPoint, StrikeResult, StrikeSpec
from omen_strike.store import Store, StoreError, default_path

CELL = "sky130_fd_sc_hd__dfxtp_1"
NODES = [("n_m0", "master"), ("n_m1", "master"), ("n_s0", "slave")]


def strike(node="n_m0", state=1, phase="opaque", status="upset", q=12.5, key=None, latch="master",
           message="", option_set="default"):
    spec = StrikeSpec(cell=CELL, corner="nominal", option_set=option_set, view="extracted", node=node,
                      latch=latch, state=state, phase=phase)
    return StrikeResult(spec=spec, status=status,
                        qcrit_fc=q if status == "upset" else None,
                        bracket_fc=(q - 0.03, q) if status == "upset" else None,
                        transients=14, cache_key=key or f"k-{node}-{state}-{phase}", message=message,
                        extra={"t0_ns": 5.0})


def sanity(key="s1", measured=0.31, error=0.0333, message=""):
    return SanityPoint(cell=CELL, corner="nominal", view="plain", arc="CLK->Q", edge="rise",
                       quantity="delay", input_transition_ns=0.01, load_pf=0.0005, table_ns=0.3,
                       measured_ns=measured, error=error, cache_key=key, message=message)


def six():
    """Three nodes x two states: six strikes with unequal Qcrit."""
    rows = [(n, latch, st) for n, latch in NODES for st in (0, 1)]
    return [strike(n, st, "opaque", latch=latch, q=10.0 + i) for i, (n, latch, st) in enumerate(rows)]


def test_write_reopen_read_back(tmp_path):
    db = tmp_path / "ws" / "results.sqlite"
    st = Store(db)
    rid = st.new_run("measure", ["omen-strike", "measure", "--corner", "nominal"], git_commit="abc123",
                     kit_hashes={"sky130.lib.spice": "f00d"}, corner="nominal", option_set="default",
                     view="extracted", workers=2)
    s1 = strike()
    p1 = sanity()
    st.put_strike(rid, s1)
    st.put_sanity(rid, p1)
    st.finish_run(rid)
    st.close()

    st = Store(db)
    got = st.get_strike(s1.cache_key)
    assert got == s1 and got.run == rid
    assert got.bracket_fc == (12.47, 12.5) and isinstance(got.bracket_fc, tuple)
    assert got.extra == {"t0_ns": 5.0}
    assert st.get_sanity("s1") == p1
    assert st.run_strikes(rid) == [s1]
    assert st.run_sanity(rid) == [p1]
    run = st.run(rid)
    assert run["command"] == "omen-strike measure --corner nominal"
    assert run["git_commit"] == "abc123" and run["kit_hashes"] == {"sky130.lib.spice": "f00d"}
    assert (run["corner"], run["option_set"], run["view"]) == ("nominal", "default", "extracted")
    assert run["meta"] == {"workers": 2}
    assert run["finished_utc"] is not None and run["started_utc"].endswith("Z")
    assert st.latest_run("measure")["run_id"] == rid
    # columns hold the record too
    row = sqlite3.connect(db).execute("SELECT node, state, status, qcrit_fc, bracket_lo FROM strikes").fetchone()
    assert row == ("n_m0", 1, "upset", 12.5, 12.47)


def test_store_in_workspace_folder(tmp_path):
    st = Store(tmp_path)
    assert st.path == default_path(tmp_path) == tmp_path / "results.sqlite"
    st.new_run("measure", "x")
    st.close()
    assert (tmp_path / "results.sqlite").is_file()


def test_interrupted_measure_resumes_from_cache(tmp_path):
    db = tmp_path / "results.sqlite"
    todo = six()
    st = Store(db)
    r1 = st.new_run("measure", "omen-strike measure")
    for s in todo[:3]:
        st.put_strike(r1, s)
    del st  # interrupted: no finish, no close

    st = Store(db)
    assert st.latest_run("measure") is None            # the interrupted run never finished
    assert st.latest_run("measure", finished_only=False)["run_id"] == r1
    r2 = st.new_run("measure", "omen-strike measure")
    computed = []
    for s in todo:
        hit = st.get_strike(s.cache_key)
        if hit is not None:
            st.link(r2, "strike", s.cache_key)
        else:
            computed.append(s.cache_key)
            st.put_strike(r2, s)
    st.finish_run(r2)
    assert computed == [s.cache_key for s in todo[3:]]
    got = st.run_strikes(r2)
    assert [g.cache_key for g in got] == [s.cache_key for s in todo]
    assert [g.run for g in got] == [r1] * 3 + [r2] * 3      # which run made each figure
    assert len(st.run_strikes(r1)) == 3
    assert st.latest_run("measure")["run_id"] == r2


def test_error_result_is_stored_but_not_a_cache_hit(tmp_path):
    db = tmp_path / "results.sqlite"
    st = Store(db)
    r1 = st.new_run("measure", "m")
    bad = strike(status="error", message="transient failed at 5.1 ns: timestep too small")
    st.put_strike(r1, bad)
    st.close()
    st = Store(db)
    assert st.get_strike(bad.cache_key) is None
    kept = st.stored_strike(bad.cache_key)
    assert kept.status == "error" and "timestep too small" in kept.message
    assert st.run_strikes(r1)[0].status == "error"
    r2 = st.new_run("measure", "m")
    good = strike(q=11.0)
    st.put_strike(r2, good)
    assert st.get_strike(good.cache_key).qcrit_fc == 11.0


def test_failed_sanity_point_is_not_a_cache_hit(tmp_path):
    st = Store(tmp_path)
    r = st.new_run("sanity", "s")
    st.put_sanity(r, sanity(measured=None, error=None, message="no crossing of Q"))
    assert st.get_sanity("s1") is None
    assert st.run_sanity(r)[0].message == "no crossing of Q"


def test_latest_run_picks_the_last_in_both_orders(tmp_path):
    for kinds in (("measure", "compare"), ("compare", "measure")):
        st = Store(tmp_path / f"{kinds[0]}.sqlite")
        ids = {}
        for k in kinds + kinds:
            ids.setdefault(k, []).append(st.new_run(k, k))
            st.finish_run(ids[k][-1])
        assert st.latest_run("measure")["run_id"] == ids["measure"][1]
        assert st.latest_run("compare")["run_id"] == ids["compare"][1]
        assert st.latest_run("sanity") is None
        st.close()


@pytest.mark.parametrize("content", [b"this is not a database file\n" * 200,
                                     b"SQLite format 3\x00" + b"\xff" * 4000])
def test_garbled_database_names_the_file(tmp_path, content):
    db = tmp_path / "results.sqlite"
    db.write_bytes(content)
    with pytest.raises(StoreError) as ei:
        Store(db)
    assert str(db) in str(ei.value)


def test_foreign_sqlite_file_names_the_file(tmp_path):
    db = tmp_path / "other.sqlite"
    con = sqlite3.connect(db)
    con.execute("CREATE TABLE runs (x INTEGER)")
    con.commit()
    con.close()
    with pytest.raises(StoreError, match="other.sqlite.*schema version 0"):
        Store(db)


def test_store_missing_a_table_names_the_file(tmp_path):
    db = tmp_path / "results.sqlite"
    Store(db).close()
    con = sqlite3.connect(db)
    con.execute("DROP TABLE baseline_items")
    con.commit()
    con.close()
    with pytest.raises(StoreError, match="results.sqlite.*missing tables baseline_items"):
        Store(db)


def test_bad_records_and_requests_are_refused(tmp_path):
    st = Store(tmp_path)
    r = st.new_run("measure", "m")
    s = strike()
    s.qcrit_fc = None
    with pytest.raises(StoreError, match="n_m0.*upset without a finite qcrit"):
        st.put_strike(r, s)
    s = strike()
    s.qcrit_fc = float("nan")
    with pytest.raises(StoreError, match="finite"):
        st.put_strike(r, s)
    s = strike()
    s.cache_key = ""
    with pytest.raises(StoreError, match="no cache key"):
        st.put_strike(r, s)
    with pytest.raises(StoreError, match="status error without a message"):
        st.put_strike(r, strike(status="error"))
    s = strike(status="no_upset_to_limit")
    s.qcrit_fc = 200.0
    with pytest.raises(StoreError, match="carries a Qcrit"):
        st.put_strike(r, s)
    with pytest.raises(StoreError, match="no run 'nope'"):
        st.put_strike("nope", strike())
    with pytest.raises(StoreError, match="k-absent.*not stored"):
        st.link(r, "strike", "k-absent")
    with pytest.raises(StoreError, match="link kind 'fit'"):
        st.link(r, "fit", "k")
    st.finish_run(r)
    with pytest.raises(StoreError, match="finished"):
        st.put_strike(r, strike())
    with pytest.raises(StoreError, match="already finished"):
        st.finish_run(r)
    assert st.run_strikes(r) == []


def test_baselines_copy_rows_as_they_stood(tmp_path):
    st = Store(tmp_path)
    r1 = st.new_run("measure", "m", corner="nominal")
    for s in six():
        st.put_strike(r1, s)
    st.put_sanity(r1, sanity())
    with pytest.raises(StoreError, match="did not finish"):
        st.save_baseline("nightly", r1)
    st.finish_run(r1)
    st.save_baseline("nightly", r1)
    # a later run replaces the live row of one cache key; the baseline keeps its copy
    r2 = st.new_run("measure", "m")
    moved = strike(q=99.0)
    st.put_strike(r2, moved)
    st.finish_run(r2)
    assert st.get_strike(moved.cache_key).qcrit_fc == 99.0
    strikes, points, meta = st.baseline("nightly")
    assert [s.cache_key for s in strikes] == [s.cache_key for s in six()]
    before = {s.cache_key: s.qcrit_fc for s in six()}[moved.cache_key]
    assert {s.cache_key: s.qcrit_fc for s in strikes}[moved.cache_key] == before != 99.0
    assert points == [st.run_sanity(r1)[0]]
    assert meta["run_id"] == r1 and meta["name"] == "nightly" and meta["run"]["corner"] == "nominal"
    with pytest.raises(StoreError, match="baseline 'nightly' exists"):
        st.save_baseline("nightly", r2)
    st.save_baseline("weekly", r2)
    assert [(b["name"], b["strikes"], b["sanity"]) for b in st.baselines()] == [("nightly", 6, 1), ("weekly", 1, 0)]
    st.save_baseline("nightly", r2, replace=True)
    assert len(st.baseline("nightly")[0]) == 1
    st.close()
    st = Store(tmp_path)
    with pytest.raises(StoreError, match="no baseline 'monthly' \\(known: nightly, weekly\\)"):
        st.baseline("monthly")


def test_truncated_database_names_the_file(tmp_path):
    db = tmp_path / "results.sqlite"
    st = Store(db)
    for _ in range(200):
        st.new_run("measure", "x" * 500)
    st.close()
    data = db.read_bytes()
    db.write_bytes(data[: len(data) // 2])
    with pytest.raises(StoreError) as ei:
        Store(db).runs()
    assert str(db) in str(ei.value)


def test_results_survive_a_killed_process(tmp_path):
    """Each put commits at once: a process that dies without close or finish keeps what it stored."""
    import os
    import subprocess
    import sys
    import textwrap
    db = tmp_path / "results.sqlite"
    code = textwrap.dedent(f"""
        import os, sys
        sys.path.insert(0, {os.path.dirname(__file__)!r})
        from test_store import six
        from omen_strike.store import Store
        st = Store({str(db)!r})
        run = st.new_run("measure", "killed")
        for s in six()[:3]:
            st.put_strike(run, s)
        os._exit(9)
    """)
    out = subprocess.run([sys.executable, "-c", code], cwd=os.path.dirname(os.path.dirname(__file__)),
                         capture_output=True, text=True)
    assert out.returncode == 9, out.stderr
    st = Store(db)
    assert [st.get_strike(s.cache_key) is not None for s in six()] == [True] * 3 + [False] * 3
    assert st.latest_run("measure", finished_only=False)["finished_utc"] is None
