"""Reports: worst-node selection, json (bench specification, section 12a), md and the Qcrit plot."""
import json

import pytest

from omen_strike import config
from omen_strike.errors import OmenError
from omen_strike.report import worst_strikes
from omen_strike.report.json_report import build_json, dumps_json
from omen_strike.report.md import build_md, write_md
from omen_strike.report.plot import plot_qcrit
from omen_strike.results import SanityPoint, StrikeResult, StrikeSpec

CELL = "sky130_fd_sc_hd__dfxtp_1"
OTHER = "sky130_fd_sc_hd__dfrtp_4"

# Keys of the example object of bench specification, section 12a, transcribed.
SPEC_TOP_KEYS = {"tool", "version", "pulse", "strikes", "worst", "deck_sanity", "deck_sanity_summary",
                 "unmet"}
SPEC_PULSE = {"tau_rise_ps": 5, "tau_fall_ps": 50}
SPEC_STRIKE_EXAMPLE = {"kit": "sky130A", "cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "nominal",
                       "option_set": "default", "model_set": "continuous", "view": "extracted",
                       "sample": None,
                       "node": "<netlist node name>", "latch": "master", "state": 0, "phase": "opaque",
                       "qcrit_fc": 12.34, "bracket_fc": [12.31, 12.34], "status": "upset",
                       "transients": 14, "run": "<run id>"}
SPEC_WORST_KEYS = {"cell", "corner", "view", "node", "state", "phase", "qcrit_fc"}
SPEC_SANITY_EXAMPLE = {"cell": "...", "corner": "...", "model_set": "discrete", "view": "extracted",
                       "arc": "CLK->Q", "edge": "rise",
                       "quantity": "delay", "input_transition_ns": 0.01, "load_pf": 0.0005,
                       "table_ns": 0.3, "measured_ns": 0.31, "error": 0.033}
SPEC_SUMMARY_EXAMPLE = {"cell": "...", "corner": "...", "model_set": "discrete", "view": "extracted",
                        "arc": "CLK->Q", "edge": "rise", "points": 9, "median_abs_error": 0.031,
                        "signed_median_error": 0.027, "limit": 0.10, "gated": True, "met": True}
SPEC_UNMET_KEYS = {"item", "reason"}


def mk(q=10.0, node="n1", state=1, phase="opaque", status="upset", cell=CELL, view="extracted",
       corner="nominal", run="run-1", message="", latch="master"):
    spec = StrikeSpec(cell=cell, corner=corner, option_set="default", view=view, node=node,
                      latch=latch, state=state, phase=phase)
    up = status == "upset"
    return StrikeResult(spec=spec, status=status, qcrit_fc=q if up else None,
                        bracket_fc=(round(q - 0.03, 6), q) if up else None, transients=14, run=run,
                        cache_key=f"{cell}{view}{node}{state}{phase}", message=message)


def sp(measured=0.31, error=0.033, run="run-1", message=""):
    return SanityPoint(cell=CELL, corner="nominal", view="plain", arc="CLK->Q", edge="rise", quantity="delay",
                       input_transition_ns=0.01, load_pf=0.0005, table_ns=0.3, measured_ns=measured,
                       error=error, run=run, message=message)


def group():
    """Unequal Qcrit in one (cell, corner, view), plus a no-upset and an error strike."""
    return [mk(7.0, node="a"), mk(3.0, node="b", state=0), mk(5.0, node="c", phase="transparent"),
            mk(status="no_upset_to_limit", node="d"), mk(status="error", node="e", message="no convergence")]


@pytest.mark.parametrize("order", ["as_is", "reversed"])
def test_worst_is_the_least_qcrit_in_both_orders(order):
    rs = group() + [mk(9.0, node="x", cell=OTHER), mk(4.0, node="y", cell=OTHER),
                    mk(2.0, node="b", view="plain"), mk(6.0, node="a", view="plain")]
    if order == "reversed":
        rs = rs[::-1]
    w = worst_strikes(rs)
    assert [(x["cell"], x["view"], x["node"], x["qcrit_fc"]) for x in w] == [
        (OTHER, "extracted", "y", 4.0), (CELL, "extracted", "b", 3.0), (CELL, "plain", "b", 2.0)]
    assert w[1] == {"cell": CELL, "corner": "nominal", "view": "extracted", "node": "b", "state": 0,
                    "phase": "opaque", "qcrit_fc": 3.0}


def test_worst_tie_does_not_depend_on_order():
    a, b = mk(4.0, node="p"), mk(4.0, node="q")
    assert worst_strikes([a, b]) == worst_strikes([b, a])
    assert worst_strikes([a, b])[0]["node"] == "p"


def test_worst_leaves_out_groups_without_upset_and_refuses_bad_records():
    assert worst_strikes([mk(status="no_upset_to_limit"), mk(status="error", message="m")]) == []
    bad = mk(3.0)
    bad.qcrit_fc = float("nan")
    with pytest.raises(OmenError, match="node n1.*finite"):
        worst_strikes([mk(5.0), bad])
    bad = mk(3.0)
    bad.status = "upsett"
    with pytest.raises(OmenError, match="unknown status 'upsett'"):
        worst_strikes([bad])


def test_json_keys_match_the_spec_example():
    s = mk(12.34, node="<netlist node name>", state=0, run="<run id>")
    s.bracket_fc = (12.31, 12.34)
    rows = [{"item": "cell x", "reason": "not built", "kind": "cell"}]
    out = build_json([s, mk(status="no_upset_to_limit", node="d")], [sp()], rows, "0.1.0")
    # beside the keys of section 12a: "observation", the rule of section 5.4 per cell
    assert set(out) == SPEC_TOP_KEYS | {"observation"}
    assert out["observation"] == [{"cell": CELL, "family": "flip-flop", "sampled_output": "Q",
                                   "rule": config.cell(CELL).observation}]
    assert out["tool"] == "omen-strike" and out["version"] == "0.1.0"
    assert out["pulse"] == SPEC_PULSE
    # beside the keys of section 12a: the outputs read beside Q ({} for a cell with Q only)
    assert out["strikes"][0] == {**SPEC_STRIKE_EXAMPLE, "other_outputs_v": {}}
    assert set(out["strikes"][1]) == set(SPEC_STRIKE_EXAMPLE) | {"other_outputs_v"}
    assert (out["strikes"][1]["qcrit_fc"], out["strikes"][1]["bracket_fc"]) == (None, None)
    assert out["strikes"][1]["status"] == "no_upset_to_limit"
    assert len(out["worst"]) == 1 and set(out["worst"][0]) == SPEC_WORST_KEYS
    assert out["worst"][0]["qcrit_fc"] == 12.34
    # deck_sanity: the spec's keys, plus "run" (which run made each figure, section 12)
    assert set(out["deck_sanity"][0]) == set(SPEC_SANITY_EXAMPLE) | {"run"}
    for k in ("arc", "edge", "quantity", "input_transition_ns", "load_pf", "table_ns", "measured_ns", "error"):
        assert out["deck_sanity"][0][k] == SPEC_SANITY_EXAMPLE[k]
    assert out["deck_sanity"][0]["model_set"] == "continuous"
    # deck_sanity_summary: the spec's keys, plus "reason" (why a row misses)
    assert len(out["deck_sanity_summary"]) == 1
    summ = out["deck_sanity_summary"][0]
    assert set(summ) == set(SPEC_SUMMARY_EXAMPLE) | {"reason"}
    assert (summ["points"], summ["met"], summ["gated"]) == (1, False, True)
    assert "only 1 points (9 needed)" in summ["reason"]
    assert out["unmet"] == [{"item": "cell x", "reason": "not built"}]
    assert set(out["unmet"][0]) == SPEC_UNMET_KEYS
    assert json.loads(dumps_json(out)) == out


@pytest.mark.parametrize("order", ["as_is", "reversed"])
def test_json_summary_gates_the_median_of_absolute_errors(order):
    """Nine points, signed median +0.02, median of |error| 0.12: the summary row misses the
    extracted-view limit (0.10) on the absolute figure and reports the signed one beside it."""
    errs = [-0.2, -0.15, -0.13, -0.12, 0.02, 0.12, 0.13, 0.15, 0.2]
    pts = []
    for k, e in enumerate(errs):
        p = sp(measured=0.3 * (1 + e), error=e)
        p.view, p.input_transition_ns = "extracted", 0.01 * (k + 1)
        pts.append(p)
    if order == "reversed":
        pts.reverse()
    (row,) = build_json([], pts, [], "0.1.0")["deck_sanity_summary"]
    assert row["median_abs_error"] == pytest.approx(0.13)
    assert row["signed_median_error"] == pytest.approx(0.02)
    assert (row["limit"], row["met"], row["points"]) == (0.10, False, 9)


def test_json_refuses_bad_input():
    with pytest.raises(OmenError, match="unmet row 0"):
        build_json([mk()], [], [{"item": "x"}], "0.1.0")
    out = build_json([mk()], [sp(measured=float("nan"))], [], "0.1.0")
    with pytest.raises(OmenError, match="JSON cannot carry"):
        dumps_json(out)


RUNS = [{"run_id": "run-1", "kind": "measure", "command": "omen-strike measure --corner nominal",
         "started_utc": "2025-01-01T00:00:00Z", "finished_utc": "2025-01-01T00:10:00Z", "git_commit": "abc1234"}]
HASHES = {"sky130.lib.spice": "sha256:1111", "sky130_fd_sc_hd.spice": "sha256:2222"}


def test_md_report_holds_every_part():
    text = build_md(group(), [sp(), sp(measured=None, error=None, message="no Q crossing")],
                    [{"item": "cell sky130_fd_sc_hd__dfrtp_4", "reason": "not built", "kind": "cell"}],
                    RUNS, HASHES, "0.1.0")
    for part in ("tau_rise 5 ps", "tau_fall 50 ps", "nominal (model section tt, 1.8 V, 25 C",
                 "default (reltol 0.001", "View: extracted, plain", "sha256:1111", "sha256:2222",
                 "| a | master | 1 | opaque | 7 fC |", "| d | master | 1 | opaque | no upset up to 200 fC |",
                 "error: no convergence", "| b | 0 | opaque | 3 fC | run-1 | 1 strike(s) in error",
                 "| +3.30 % |", "failed: no Q crossing",
                 "- [cell] cell sky130_fd_sc_hd__dfrtp_4: not built",
                 "| run-1 | measure | omen-strike measure --corner nominal | 2025-01-01T00:00:00Z | "
                 "2025-01-01T00:10:00Z | abc1234 |"):
        assert part in text, part


def test_md_report_refuses_missing_run_or_hashes():
    with pytest.raises(OmenError, match="node a was made by run 'run-9'"):
        build_md([mk(7.0, node="a", run="run-9")], [], [], RUNS, HASHES, "0.1.0")
    with pytest.raises(OmenError, match="CLK->Q rise delay was made by run 'run-9'"):
        build_md([], [sp(run="run-9")], [], RUNS, HASHES, "0.1.0")
    with pytest.raises(OmenError, match="no kit file hashes"):
        build_md([mk()], [], [], RUNS, {}, "0.1.0")


def test_write_md_with_plot(tmp_path):
    path = write_md(tmp_path / "out", group(), [sp()], [], RUNS, HASHES, "0.1.0")
    assert path == tmp_path / "out" / "report.md"
    assert "![Qcrit per node, state and phase](qcrit.png)" in path.read_text()
    png = (tmp_path / "out" / "qcrit.png").read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n" and len(png) > 5000


def test_plot_of_nothing_is_an_error(tmp_path):
    with pytest.raises(OmenError, match="no strikes"):
        plot_qcrit([], tmp_path / "q.png")
    assert not (tmp_path / "q.png").exists()


LATCH = "sky130_fd_sc_hd__dlxtp_1"
GATE = "sky130_fd_sc_hd__dlclkp_1"
# The three rules of bench specification, section 5.4, by the words each one turns on.
RULE_WORDS = {CELL: ("next active clock edge", "50 % crossing"),
              LATCH: ("end of the opaque phase in which the strike lands",
                      "the end of the opaque phase that follows it"),
              GATE: ("GCLK at the instant CLK starts to fall",
                     "GCLK in the middle of the next CLK-high phase")}


def test_reports_name_the_observation_rule_per_cell():
    strikes = [mk(7.0, node="a"), mk(3.0, node="b", cell=LATCH, latch="latch"),
               mk(5.0, node="c", cell=GATE, latch="latch")]
    out = build_json(strikes, [], [], "0.1.0")
    rows = {r["cell"]: r for r in out["observation"]}
    assert sorted(rows) == sorted(RULE_WORDS)
    assert (rows[LATCH]["family"], rows[GATE]["family"]) == ("latch", "clock gate")
    assert (rows[LATCH]["sampled_output"], rows[GATE]["sampled_output"]) == ("Q", "GCLK")
    text = build_md(strikes, [], [], RUNS, HASHES, "0.1.0")
    for cell, words in RULE_WORDS.items():
        for w in words:
            assert w in rows[cell]["rule"], (cell, w)
        # each cell's section names its own rule, not another cell's
        sec = text.split(f"### {cell},")[1].split("###")[0]
        assert all(w in " ".join(sec.split()) for w in words), (cell, sec[:400])
        others = [w for c, ws in RULE_WORDS.items() if c != cell for w in ws]
        assert not any(w in sec for w in others), cell


def test_reports_refuse_a_cell_without_an_observation_rule():
    bad = [mk(7.0, node="a", cell="nokit_dff")]
    with pytest.raises(OmenError, match="nokit_dff is not a cell of the bench's configuration"):
        build_json(bad, [], [], "0.1.0")
    with pytest.raises(OmenError, match="nokit_dff is not a cell of the bench's configuration"):
        build_md(bad, [], [], RUNS, HASHES, "0.1.0")
