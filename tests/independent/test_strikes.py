"""Independent checks of the strikes: the own extraction and node lists the own strikes use,
and per cell and stored state the reported Qcrit (own strikes at 0.97 x and 1.03 x of it),
the rows reported as no upset up to 200 fC (an own strike at 200 fC), and the worst
entries; for sky130_fd_sc_hd__dfxtp_1 (fixtures product, indep), the four more flip-flops
(five, more; test_more_*) and the two latches and the clock gate (lat_product, lat;
test_latch_*). Planted figures are rejected, one wrong row among several gives exactly one
problem more."""
from __future__ import annotations

import math

import pytest

from conftest import CELL, LATCHES

from .cells import GATE_BY_CELL, GATES, MORE, MORE_BY_CELL
from .common import (
    agree, CHARGE_REL, CORNER, _finite, IndependentError, kit_netlist, QCRIT_MARGIN,
    SEARCH_LIMIT_FC, VDD,
)
from .decks import Strike
from .extraction import element_nets, extraction_problems, subckt_of
from .own_runs import Indep, Lat, More, own_strike, OwnRuns, PLANTS
from .selection import (
    case_rows, extracted_rows, greatest, least, least_per_state, strike_key, worst_row,
)


# ---------------------------------------------------------------------------------------
# Comparisons (each returns a list of problems, at most one per item; empty = agrees)

def charge_problems(what: str, s: Strike, rel: float = CHARGE_REL) -> list[str]:
    want = s.q_fc if s.push else -s.q_fc
    if s.q_fc == 0:
        return [] if abs(s.injected_fc) < 1e-3 else [f"{what}: {s.injected_fc:.4g} fC injected "
                                                      "with no charge set"]
    err = (s.injected_fc - want) / abs(want)
    if not math.isfinite(err) or abs(err) > rel:
        return [f"{what}: injected {s.injected_fc:.5g} fC against {want:.5g} fC set "
                f"({err:+.3%}, limit {rel:.1%})"]
    return []


def qcrit_problems(what: str, reported_fc, below: Strike, above: Strike,
                   margin: float = QCRIT_MARGIN) -> list[str]:
    """A reported Qcrit agrees when a strike of (1 - margin) x it does not upset and a
    strike of (1 + margin) x it does, each with the charge it was set to. One problem
    (naming every reason) per row."""
    if not _finite(reported_fc) or reported_fc <= 0:
        return [f"{what}: reported Qcrit {reported_fc!r} is not a positive number"]
    out = []
    for s, f in ((below, 1 - margin), (above, 1 + margin)):
        if not math.isclose(s.q_fc, f * reported_fc, rel_tol=1e-6):
            out.append(f"strike of {s.q_fc:.5g} fC is not {f:g} x {reported_fc:.5g} fC")
        out += charge_problems(f"at {s.q_fc:.5g} fC", s)
    if below.upset:
        out.append(f"upset at {below.q_fc:.5g} fC = {1 - margin:g} x the reported "
                   f"{reported_fc:.5g} fC (Q {below.vq:.3f} V): reported Qcrit too high")
    if not above.upset:
        out.append(f"no upset at {above.q_fc:.5g} fC = {1 + margin:g} x the reported "
                   f"{reported_fc:.5g} fC (Q {above.vq:.3f} V): reported Qcrit too low")
    return [f"{what}: " + "; ".join(out)] if out else []


def no_upset_problems(what: str, status: str, at_limit: Strike) -> list[str]:
    """A row reported "no upset up to 200 fC" agrees when a 200 fC strike does not upset."""
    out = charge_problems(f"at {at_limit.q_fc:g} fC", at_limit)
    if status != "no_upset_to_limit":
        out.append(f"status {status!r}, not no_upset_to_limit")
    if not math.isclose(at_limit.q_fc, SEARCH_LIMIT_FC):
        out.append(f"strike of {at_limit.q_fc:g} fC, not the search limit")
    if at_limit.upset:
        out.append(f"upset at {at_limit.q_fc:g} fC (Q {at_limit.vq:.3f} V) although "
                   "reported as no upset up to the limit")
    return [f"{what}: " + "; ".join(out)] if out else []


def worst_problems(strikes: list[dict], worst: list[dict]) -> list[str]:
    """Per (cell, corner, view), the reported worst must be the upset strike of least
    Qcrit, and (when the Qcrit values differ) not the greatest."""
    groups: dict[tuple, list[dict]] = {}
    for r in strikes:
        if r.get("status") == "upset":
            if not _finite(r.get("qcrit_fc")):
                return [f"strike {strike_key(r)}: status upset without a Qcrit"]
            groups.setdefault((r["cell"], r["corner"], r["view"]), []).append(r)
    out = []
    by_group: dict[tuple, list[dict]] = {}
    for w in worst:
        by_group.setdefault((w.get("cell"), w.get("corner"), w.get("view")), []).append(w)
    for g, rows in sorted(groups.items()):
        ws = by_group.pop(g, [])
        if len(ws) != 1:
            out.append(f"{g}: {len(ws)} worst entries, expected 1")
            continue
        w = ws[0]
        lo, hi = least(rows), greatest(rows)
        why = []
        same = [r for r in rows if strike_key(r) == strike_key(w)]
        if not same:
            why.append(f"worst {strike_key(w)} is not one of the upset strikes")
        elif not math.isclose(same[0]["qcrit_fc"], w.get("qcrit_fc") or float("nan"), rel_tol=1e-12):
            why.append(f"worst {strike_key(w)} carries {w.get('qcrit_fc')!r} fC, "
                       f"its strike {same[0]['qcrit_fc']!r} fC")
        if not (_finite(w.get("qcrit_fc")) and w["qcrit_fc"] == lo["qcrit_fc"]):
            why.append(f"worst {strike_key(w)} {w.get('qcrit_fc')!r} fC is not the least "
                       f"Qcrit {lo['qcrit_fc']!r} fC of {strike_key(lo)}")
        if hi["qcrit_fc"] > lo["qcrit_fc"] and w.get("qcrit_fc") == hi["qcrit_fc"]:
            why.append(f"worst {strike_key(w)} is the greatest Qcrit, not the least")
        if why:
            out.append(f"{g}: " + "; ".join(why))
    for g in by_group:
        out.append(f"{g}: worst entry for a group with no upset strike")
    return out


def node_list_problems(rows: list[dict], nodes: dict) -> list[str]:
    """The report's strikes of one view hold every node of the own list in both stored
    states and both phases, each once, with the latch the list gives it."""
    out = []
    seen: dict[tuple, int] = {}
    for r in rows:
        n = nodes.get(r["node"])
        if n is None:
            out.append(f"strike {strike_key(r)}: node not in the own node list")
            continue
        if r["latch"] != n.latch:
            out.append(f"strike {strike_key(r)}: latch {r['latch']!r}, the own list says {n.latch!r}")
        seen[strike_key(r)] = seen.get(strike_key(r), 0) + 1
    for n in nodes:
        for s in (0, 1):
            for ph in ("opaque", "transparent"):
                k = seen.get((n, s, ph), 0)
                if k != 1:
                    out.append(f"strike {(n, s, ph)}: {k} rows in the report, expected 1")
    return out


def _strike(s: Indep, r: dict, label: str) -> Strike:
    return s.strikes[(strike_key(r), label)]


# ---------------------------------------------------------------------------------------
# sky130_fd_sc_hd__dfxtp_1: own extraction and node list

def test_own_extraction_has_the_parasitics(indep):
    """The own Magic run (own script, kit layout copied into the run folder) wrote a
    netlist with the kit's ports and devices, ad/as/pd/ps on each device, wiring
    capacitors and no resistors (bench specification, section 8.1)."""
    agree(extraction_problems(indep.extracted, CELL, kit_netlist()))
    log = (indep.run_dir / "magic" / "magic.log").read_text()
    assert "-dnull -noconsole -rcfile" in log and "extract_cell.tcl" in log


def test_node_list_in_kit_netlist_and_extraction(indep):
    """The own node list names nodes of the kit netlist and of the own extraction."""
    for path in (kit_netlist(), indep.extracted):
        _, body = subckt_of(path, CELL)
        nets = {n for line in body for n in element_nets(line)}
        assert set(indep.nodes) <= nets, path


def test_report_strikes_use_the_node_list(product, indep):
    """The report strikes each node of the own list in both states and phases, once, with
    the latch the list gives it (bench specification, section 5.3)."""
    agree(node_list_problems(extracted_rows(product.report), indep.nodes))


def test_node_list_problems_planted(product, indep):
    rows = extracted_rows(product.report)
    swapped = [dict(r, latch={"master": "slave", "slave": "master"}[r["latch"]]) for r in rows]
    assert len(node_list_problems(swapped, indep.nodes)) == len(rows)
    k = next(i for i, r in enumerate(rows) if r["latch"] == "master")
    one_wrong = [dict(r, latch="slave") if i == k else r for i, r in enumerate(rows)]
    assert len(node_list_problems(one_wrong, indep.nodes)) == 1
    assert len(node_list_problems(rows[1:], indep.nodes)) == 1        # one row gone
    assert len(node_list_problems(rows + rows[:1], indep.nodes)) == 1  # one row twice


def test_node_levels_follow_the_node_list(indep):
    """At the strike instant (the pulse starts there, so nothing is injected yet) every
    struck node sits at the level the node list gives it for the stored state: the
    direction of each strike (push into 0, pull out of 1) is the right one."""
    assert len(indep.strikes) >= 20
    for ((node, state, phase), label), st in sorted(indep.strikes.items()):
        want = indep.nodes[node].holds(state)
        ok = st.vn > 0.8 * VDD if want else st.vn < 0.2 * VDD
        assert ok, f"{node} state {state} {phase} ({label}): {st.vn:.3f} V at t0, expected {want}"
        assert st.push == (want == 0)


# ---------------------------------------------------------------------------------------
# sky130_fd_sc_hd__dfxtp_1: Qcrit, no upset up to 200 fC, the worst entry

def test_qcrit_rows_agree(indep):
    """Every checked Qcrit: no upset at 0.97 x, upset at 1.03 x (worst, and per latch and
    stored state the least and greatest upset rows, and the least transparent one)."""
    covered = {(r["latch"], r["state"]) for r in indep.checked}
    assert covered == {("master", 0), ("master", 1), ("slave", 0), ("slave", 1)}
    assert {r["phase"] for r in indep.checked} == {"opaque", "transparent"}
    problems = []
    for i, r in enumerate(indep.checked):
        problems += qcrit_problems(f"{r['latch']} {r['node']} state {r['state']} {r['phase']}",
                                   r["qcrit_fc"], _strike(indep, r, f"b{i}"), _strike(indep, r, f"a{i}"))
    assert problems == []


def test_qcrit_one_row_wrong_of_several(indep):
    """The worst row's figure replaced by twice it (with the strikes made for that plant):
    exactly one problem over all the checked rows."""
    w = indep.worst_row
    problems = []
    for i, r in enumerate(indep.checked):
        if strike_key(r) == strike_key(w):
            problems += qcrit_problems("planted", indep.planted["times2"],
                                       _strike(indep, w, "pb_times2"), _strike(indep, w, "pa_times2"))
        else:
            problems += qcrit_problems("row", r["qcrit_fc"], _strike(indep, r, f"b{i}"),
                                       _strike(indep, r, f"a{i}"))
    assert len(problems) == 1, problems


def test_no_upset_rows_agree(indep):
    """Rows reported as no upset up to 200 fC do not upset at 200 fC (one per latch)."""
    assert {r["latch"] for r in indep.quiet} == {"master", "slave"}
    problems = []
    for i, r in enumerate(indep.quiet):
        problems += no_upset_problems(f"{r['latch']} {r['node']} state {r['state']} {r['phase']}",
                                      r["status"], _strike(indep, r, f"n{i}"))
    assert problems == []


def test_planted_qcrit_figures_rejected(indep):
    """The worst strike's Qcrit times 2, the other stored state's Qcrit, and the greatest
    Qcrit of the run in its place: each is rejected by the runs at 0.97 x and 1.03 x."""
    w = indep.worst_row
    for name, q in indep.planted.items():
        assert not math.isclose(q, w["qcrit_fc"], rel_tol=4 * QCRIT_MARGIN), name
        p = qcrit_problems(f"planted {name}", q, _strike(indep, w, f"pb_{name}"),
                           _strike(indep, w, f"pa_{name}"))
        assert len(p) == 1 and "too high" in p[0], (name, p)


def test_planted_no_upset_claim_rejected(indep):
    w = indep.worst_row
    p = no_upset_problems("planted no-upset claim on the worst row", "no_upset_to_limit",
                          _strike(indep, w, "pn_upset_row"))
    assert len(p) == 1 and "upset at" in p[0], p
    # the claim planted among the rows reported as no upset: exactly one problem
    problems = list(p)
    for i, r in enumerate(indep.quiet):
        problems += no_upset_problems("row", r["status"], _strike(indep, r, f"n{i}"))
    assert len(problems) == 1 and len(indep.quiet) >= 2


def test_worst_is_least_not_greatest(product):
    """The report's worst is the least Qcrit of the upset strikes, per cell, corner and
    view, and not the greatest; planted worst entries (the greatest, times 2, the other
    stored state) are rejected."""
    strikes, worst = product.report["strikes"], product.report["worst"]
    ups = [r for r in extracted_rows(product.report) if r["status"] == "upset"]
    assert least(ups)["qcrit_fc"] < greatest(ups)["qcrit_fc"]
    agree(worst_problems(strikes, worst))
    agree(worst_problems(list(reversed(strikes)), worst))
    w = worst_row(product.report)
    i = next(k for k, x in enumerate(worst) if x["view"] == "extracted" and x["cell"] == CELL
             and x["corner"] == CORNER)
    hi = greatest(ups)

    def planted(**kw):
        return [dict(x, **kw) if k == i else x for k, x in enumerate(worst)]
    p = worst_problems(strikes, planted(node=hi["node"], state=hi["state"], phase=hi["phase"],
                                        qcrit_fc=hi["qcrit_fc"]))
    assert len(p) == 1 and "greatest" in p[0], p
    assert len(worst_problems(strikes, planted(qcrit_fc=2 * w["qcrit_fc"]))) == 1
    assert len(worst_problems(strikes, planted(state=1 - w["state"]))) == 1


# ---------------------------------------------------------------------------------------
# The comparison functions at their limits, and on missing or garbled input

def _s(q, upset, state=1, push=False, injected=None):
    vq = (0.1 if state == 1 else 1.7) if upset else (1.7 if state == 1 else 0.1)
    inj = (q if push else -q) if injected is None else injected
    return Strike(q_fc=q, push=push, state=state, vq=vq, vn=1.7, injected_fc=inj)


def test_qcrit_gate_edges():
    q = 10.0
    assert qcrit_problems("x", q, _s(9.7, False), _s(10.3, True)) == []
    assert len(qcrit_problems("x", q, _s(9.7, True), _s(10.3, True))) == 1       # too high
    assert len(qcrit_problems("x", q, _s(9.7, False), _s(10.3, False))) == 1     # too low
    assert len(qcrit_problems("x", q, _s(9.6, False), _s(10.3, True))) == 1      # not 0.97 x
    assert len(qcrit_problems("x", q, _s(9.7, False), _s(10.4, True))) == 1      # not 1.03 x
    assert qcrit_problems("x", None, _s(9.7, False), _s(10.3, True)) != []
    assert qcrit_problems("x", q, _s(9.7, False, state=0, push=True), _s(10.3, True, state=0, push=True)) == []


def test_charge_gate_edges():
    assert charge_problems("x", _s(10.0, False, injected=-10.0499)) == []
    assert charge_problems("x", _s(10.0, False, injected=-9.9501)) == []
    assert charge_problems("x", _s(10.0, False, injected=-10.0501)) != []
    assert charge_problems("x", _s(10.0, False, injected=-9.9499)) != []
    assert charge_problems("x", _s(10.0, False, injected=10.0)) != []       # wrong direction
    assert charge_problems("x", _s(10.0, False, injected=float("nan"))) != []


def test_no_upset_gate():
    assert no_upset_problems("x", "no_upset_to_limit", _s(200.0, False)) == []
    assert no_upset_problems("x", "no_upset_to_limit", _s(200.0, True)) != []
    assert no_upset_problems("x", "upset", _s(200.0, False)) != []
    assert no_upset_problems("x", "no_upset_to_limit", _s(100.0, False)) != []


def _row(q, node, state=1, phase="opaque", status="upset", latch="slave"):
    return {"cell": CELL, "corner": CORNER, "view": "extracted", "option_set": "default",
            "sample": None, "node": node, "latch": latch, "state": state, "phase": phase,
            "qcrit_fc": q if status == "upset" else None, "status": status}


def test_least_greatest_worst_both_orders():
    rows = [_row(12.0, "n1"), _row(7.5, "n2"), _row(30.0, "n3"), _row(None, "n4", status="no_upset_to_limit")]
    up = [r for r in rows if r["status"] == "upset"]
    for order in (up, list(reversed(up))):
        assert least(order)["node"] == "n2"
        assert greatest(order)["node"] == "n3"
    good = [{"cell": CELL, "corner": CORNER, "view": "extracted", "node": "n2", "state": 1,
             "phase": "opaque", "qcrit_fc": 7.5}]
    for order in (rows, list(reversed(rows))):
        assert worst_problems(order, good) == []
        assert worst_problems(order, [dict(good[0], node="n3", qcrit_fc=30.0)]) != []
        assert worst_problems(order, [dict(good[0], qcrit_fc=15.0)]) != []
        assert worst_problems(order, []) != []
        assert worst_problems(order, good + good) != []
    with pytest.raises(IndependentError, match="least Qcrit"):
        least([])
    two = [_row(7.5, "n2"), _row(30.0, "n3"), dict(_row(5.0, "n5"), view="plain"),
           dict(_row(9.0, "n6"), view="plain"), dict(_row(12.0, "n7"), view="plain")]
    worst = [dict(good[0]), {"cell": CELL, "corner": CORNER, "view": "plain", "node": "n6",
                             "state": 1, "phase": "opaque", "qcrit_fc": 9.0}]
    assert len(worst_problems(two, worst)) == 1


# =======================================================================================
# The own runs of a set of cells: the four more flip-flops and the two latches and the
# clock gate (own_runs.run_own_cells)

def own_qcrit_problems(m: OwnRuns, cells, replace: dict | None = None, name_latch: bool = True) -> list[str]:
    """Every checked row of `cells` (per cell, the least Qcrit of each stored state) against
    its own strikes at 0.97 x and 1.03 x; `replace` {(cell, state): (figure, below label,
    above label)} puts a planted figure, with the strikes made for it, in a row's place.
    A problem names the cell, the row's latch (with `name_latch`), node, state and phase."""
    out = []
    for c in cells:
        for s, r in sorted(m.checked[c].items()):
            q, b, a = (replace or {}).get((c, s), (r["qcrit_fc"], f"b{s}", f"a{s}"))
            latch = f"{r['latch']} " if name_latch else ""
            out += qcrit_problems(f"{c} {latch}{r['node']} state {s} {r['phase']}", q,
                                  own_strike(m, c, b), own_strike(m, c, a))
    return out


def more_qcrit_problems(m: More, cells=None, replace: dict | None = None) -> list[str]:
    return own_qcrit_problems(m, cells or MORE_BY_CELL, replace)


# -- checks of the own runs of a set of cells (the test_more_* and test_latch_* tests) -----

def check_own_extractions(extracted: dict) -> None:
    """Each own Magic run ({cell: netlist}) ran the checks' own script in batch mode and wrote
    a netlist with the kit's ports and number of devices, ad/as/pd/ps on every device,
    wiring capacitors and no resistors (extraction_problems)."""
    problems = []
    for c, path in extracted.items():
        problems += extraction_problems(path, c, kit_netlist())
        log = (path.parent / "magic.log").read_text()
        assert "-dnull -noconsole -rcfile" in log and "extract_cell.tcl" in log, c
    agree(problems)


def check_nodes_in_netlists(m: OwnRuns) -> None:
    """Every node of each cell's own list is a net of the kit netlist and of the own
    extraction."""
    for c, nodes in m.nodes.items():
        for path in (kit_netlist(), m.extracted[c]):
            _, body = subckt_of(path, c)
            nets = {n for line in body for n in element_nets(line)}
            assert set(nodes) <= nets, (c, path, sorted(set(nodes) - nets))


def report_node_list_problems(report: dict, nodes: dict) -> list[str]:
    """node_list_problems of each cell's report strikes against its own list ({cell: {name:
    Node}}), each problem named by its cell."""
    out = []
    for c, cell_nodes in nodes.items():
        out += [f"{c}: {p}" for p in node_list_problems(case_rows(report, c), cell_nodes)]
    return out


def check_node_list_planted(report: dict, nodes: dict, relabel, a: str, b: str) -> None:
    """Per cell: every report row relabelled by `relabel` (a problem per row), one row gone,
    one row twice (one problem each); a row of cell `a` given to cell `b` (one problem:
    its node is not in b's list)."""
    for c, cell_nodes in nodes.items():
        rows = case_rows(report, c)
        assert len(node_list_problems([relabel(r) for r in rows], cell_nodes)) == len(rows), c
        assert len(node_list_problems(rows[1:], cell_nodes)) == 1, c
        assert len(node_list_problems(rows + rows[:1], cell_nodes)) == 1, c
    moved = case_rows(report, b) + case_rows(report, a)[:1]
    assert len(node_list_problems(moved, nodes[b])) == 1


def check_node_levels(m: OwnRuns) -> None:
    """At the strike instant every struck node sits at the level its node list gives it
    for the stored state, so each strike pushes into a 0 or pulls out of a 1."""
    for (c, label), st in sorted(m.strikes.items()):
        _, cp = m.struck[(c, label)]
        want = m.nodes[c][cp.node].holds(cp.state)
        ok = st.vn > 0.8 * VDD if want else st.vn < 0.2 * VDD
        assert ok, f"{c} {cp.node} state {cp.state} {cp.phase} ({label}): {st.vn:.3f} V at t0, expected {want}"
        assert st.push == (want == 0)


def check_least_qcrit(m: OwnRuns, problems) -> None:
    """Both stored states of each cell are checked, and `problems(m)` (own_qcrit_problems
    of the cells) is empty."""
    for c, rows in m.checked.items():
        assert set(rows) == {0, 1}, c
    agree(problems(m))


def check_worst_planted(report: dict, strikes: list[dict], worst: list[dict], cells, a: str,
                        b: str) -> None:
    """Per cell of `cells`: its extracted-view worst entry given the row of its greatest
    upset Qcrit (one problem, naming "greatest" and the cell); cell `a`'s worst entry
    given to cell `b` (one problem)."""
    for c in cells:
        i = next(k for k, w in enumerate(worst) if w["cell"] == c and w["view"] == "extracted")
        hi = greatest([r for r in case_rows(report, c) if r["status"] == "upset"])
        planted = [dict(w, node=hi["node"], state=hi["state"], phase=hi["phase"], qcrit_fc=hi["qcrit_fc"])
                   if k == i else w for k, w in enumerate(worst)]
        p = worst_problems(strikes, planted)
        assert len(p) == 1 and "greatest" in p[0] and c in p[0], p
    wa = next(w for w in worst if w["cell"] == a and w["view"] == "extracted")
    moved = [dict(w, **{k: wa[k] for k in ("node", "state", "phase", "qcrit_fc")})
             if w["cell"] == b and w["view"] == "extracted" else w for w in worst]
    assert len(worst_problems(strikes, moved)) == 1


# ---------------------------------------------------------------------------------------
# The four more flip-flops: extraction, node lists, Qcrit

def test_more_extractions_have_the_parasitics(more):
    """Each own Magic run (the one script, the kit's layout copied into its folder) wrote
    a netlist with the kit's ports and number of devices, ad/as/pd/ps on every device,
    wiring capacitors and no resistors (bench specification, section 8.1)."""
    check_own_extractions(more.extracted)
    assert set(more.extracted) == set(MORE_BY_CELL)


def test_more_node_lists_in_kit_netlist_and_extraction(more):
    check_nodes_in_netlists(more)


def test_more_report_strikes_use_the_node_lists(five, more):
    """Per cell, the report strikes each node of the own list in both states and phases,
    once, with the latch the list gives it (bench specification, section 5.3)."""
    agree(report_node_list_problems(five.report, more.nodes))


def test_more_node_list_problems_planted(five, more):
    """Master and slave swapped in every row, one row gone, one row twice; a row of one
    cell's node list given to another cell (its node is not in that list)."""
    check_node_list_planted(five.report, more.nodes,
                            lambda r: dict(r, latch={"master": "slave", "slave": "master"}[r["latch"]]),
                            MORE[0].cell, MORE[1].cell)


def test_more_node_levels_follow_the_node_lists(more):
    """At the strike instant every struck node sits at the level its node list gives it
    for the stored state, so each strike pushes into a 0 or pulls out of a 1."""
    assert len(more.strikes) == 8 * len(MORE)
    check_node_levels(more)


def test_more_qcrit_least_per_state_agree(more):
    """Per cell and stored state, the report's least Qcrit: no upset at 0.97 x, upset at
    1.03 x (own extraction, node list and decks), the injected charge within 0.5 %."""
    check_least_qcrit(more, more_qcrit_problems)


def test_more_qcrit_planted_rejected(more):
    """Per cell: the least Qcrit times 2 (an upset at 0.97 x of it: too high) and the other
    state's least Qcrit halved (no upset at 1.03 x of it: too low) are rejected; each
    planted among all the checked rows of the four cells gives exactly one problem."""
    for c in MORE_BY_CELL:
        (w, q2), (o, qh) = more.planted[c]["times2"], more.planted[c]["half"]
        p = qcrit_problems("times 2", q2, own_strike(more, c, "pb_times2"), own_strike(more, c, "pa_times2"))
        assert len(p) == 1 and "too high" in p[0], (c, p)
        p = qcrit_problems("half", qh, own_strike(more, c, "pb_half"), own_strike(more, c, "pa_half"))
        assert len(p) == 1 and "too low" in p[0], (c, p)
        base = more_qcrit_problems(more)
        for name, (r, q) in more.planted[c].items():
            got = more_qcrit_problems(more, replace={(c, r["state"]): (q, f"pb_{name}", f"pa_{name}")})
            new = [x for x in got if x not in base]
            assert len(got) == len(base) + 1 and len(new) == 1, (c, name, got)
            assert new[0].startswith(f"{c} {r['latch']} {r['node']} state {r['state']}"), new


def test_more_worst_is_least(five):
    """In the five-cell report, each cell's worst (per corner and view) is its upset strike
    of least Qcrit; planted worst entries (a cell's greatest Qcrit, another cell's worst)
    are rejected."""
    strikes, worst = five.report["strikes"], five.report["worst"]
    agree(worst_problems(strikes, worst))
    check_worst_planted(five.report, strikes, worst, MORE_BY_CELL, MORE[0].cell, MORE[2].cell)


def test_least_per_state_needs_both_states():
    rows = [_row(9.0, "n1", state=0), _row(12.0, "n2", state=0), _row(30.0, "n3", state=1),
            _row(None, "n4", state=1, status="no_upset_to_limit")]
    got = least_per_state(rows, "c")
    assert got[0]["node"] == "n1" and got[1]["node"] == "n3"
    assert least_per_state(list(reversed(rows)), "c") == got
    with pytest.raises(IndependentError, match="no upset strike of c in stored state 1"):
        least_per_state(rows[:2] + rows[3:], "c")


# ---------------------------------------------------------------------------------------
# The two latches and the clock gate

REF_RAIL_FRACTION = 0.05            # the output with no charge: within 5 % of vdd of its rail
REF_CHARGE_FC = 1e-3                # and at most this much charge seen going in


def reference_problems(what: str, state: int, s: Strike) -> list[str]:
    """A transient with no charge: the output at the sampling instant is the stored value
    (within REF_RAIL_FRACTION of vdd of its rail) and no charge went in. One problem."""
    out = []
    ok = s.vq > (1 - REF_RAIL_FRACTION) * VDD if state == 1 else s.vq < REF_RAIL_FRACTION * VDD
    if not (math.isfinite(s.vq) and ok):
        out.append(f"output {s.vq:.4f} V with no charge, the stored value is {state}")
    if s.q_fc != 0 or not abs(s.injected_fc) <= REF_CHARGE_FC:
        out.append(f"{s.injected_fc:.4g} fC went in with {s.q_fc:g} fC set (none wanted)")
    return [f"{what}: " + "; ".join(out)] if out else []


def gate_qcrit_problems(m: Lat, replace: dict | None = None) -> list[str]:
    """own_qcrit_problems of the three cells (a cell has one loop: the problems name no
    latch)."""
    return own_qcrit_problems(m, GATE_BY_CELL, replace, name_latch=False)


def gate_no_upset_problems(m: Lat, replace: dict | None = None) -> list[str]:
    """Every row reported as no upset up to 200 fC against its own strike at 200 fC;
    `replace` {(cell, label): (status, strike label)} plants a row's status or strike."""
    out = []
    for c in GATE_BY_CELL:
        for i, r in enumerate(m.quiet[c]):
            status, label = (replace or {}).get((c, f"n{i}"), (r["status"], f"n{i}"))
            out += no_upset_problems(f"{c} {r['node']} state {r['state']} {r['phase']}", status,
                                     own_strike(m, c, label))
    return out


# -- extraction, node lists, the strikes' node levels and the observation instants

def test_latch_extractions_have_the_parasitics(lat):
    """Each own Magic run (the checks' own script, the kit's layout copied into its folder)
    wrote a netlist with the kit's ports and number of devices, ad/as/pd/ps on every
    device, wiring capacitors and no resistors (bench specification, section 8.1)."""
    check_own_extractions(lat.extracted)
    assert set(lat.extracted) == set(GATE_BY_CELL) == set(LATCHES)


def test_latch_node_lists_in_kit_netlist_and_extraction(lat):
    check_nodes_in_netlists(lat)


def test_latch_report_strikes_use_the_node_lists(lat_product, lat):
    """Per cell, the report strikes both nodes of the own list in both stored states and
    both phases, once each, with latch "latch" (bench specification, section 5.3)."""
    agree(report_node_list_problems(lat_product.report, lat.nodes))


def test_latch_node_list_problems_planted(lat_product, lat):
    """Rows labelled master, one row gone, one row twice, a row of another cell's list."""
    for c in lat.nodes:
        assert len(case_rows(lat_product.report, c)) == 8, c
    check_node_list_planted(lat_product.report, lat.nodes, lambda r: dict(r, latch="master"),
                            GATES[0].cell, GATES[2].cell)


def test_latch_node_levels_follow_the_node_lists(lat):
    """At the strike instant every struck node sits at the level its node list gives it
    for the stored state, so each strike pushes into a 0 or pulls out of a 1."""
    n_per_cell = {c: 4 + 2 * len(PLANTS) + len(lat.quiet[c]) + 1 + 4 for c in GATE_BY_CELL}
    assert len(lat.strikes) == sum(n_per_cell.values())
    check_node_levels(lat)


def test_latch_output_with_no_charge_is_the_stored_state(lat):
    """A run with no charge, per cell, stored state and phase: the output at the sampling
    instant is the stored value (within 5 % of vdd of its rail), the value an upset is
    judged against (bench specification, section 5.4), and no charge went in."""
    problems = []
    for c in GATE_BY_CELL:
        assert set(lat.refs[c]) == {(s, ph) for s in (0, 1) for ph in ("opaque", "transparent")}
        for (s, ph), label in sorted(lat.refs[c].items()):
            problems += reference_problems(f"{c} state {s} {ph}", s, own_strike(lat, c, label))
    agree(problems)


def test_reference_gate_edges():
    """The no-charge check just inside and just outside 5 % of vdd of each rail and of
    0.001 fC of charge, and with a charge set or a reading not a number."""
    lo_in, lo_out = 0.999 * REF_RAIL_FRACTION * VDD, 1.001 * REF_RAIL_FRACTION * VDD

    def s(vq, inj=0.0, q=0.0):
        return Strike(q_fc=q, push=False, state=0, vq=vq, vn=0.0, injected_fc=inj)
    assert reference_problems("x", 0, s(lo_in)) == [] and reference_problems("x", 1, s(VDD - lo_in)) == []
    assert len(reference_problems("x", 0, s(lo_out))) == 1
    assert len(reference_problems("x", 1, s(VDD - lo_out))) == 1
    assert len(reference_problems("x", 1, s(lo_in))) == 1            # the other state's value
    for inj, ok in ((0.999 * REF_CHARGE_FC, True), (-0.999 * REF_CHARGE_FC, True),
                    (1.001 * REF_CHARGE_FC, False), (-1.001 * REF_CHARGE_FC, False),
                    (float("nan"), False)):
        assert (reference_problems("x", 0, s(0.0, inj)) == []) is ok, inj
    assert len(reference_problems("x", 0, s(0.0, q=1.0))) == 1
    assert len(reference_problems("x", 0, s(float("nan")))) == 1


# -- Qcrit, the rows of no upset up to 200 fC, the worst entries

def test_latch_qcrit_least_per_state_agree(lat):
    """Per cell and stored state, the report's least Qcrit: no upset at 0.97 x, upset at
    1.03 x (own extraction, node list and decks), the injected charge within 0.5 %."""
    check_least_qcrit(lat, gate_qcrit_problems)


def test_latch_qcrit_planted_rejected(lat):
    """Per cell: the least Qcrit times 2, the two stored states' least Qcrit swapped, the
    greatest upset Qcrit given for the least: each rejected (own strikes at 0.97 x and
    1.03 x of the planted figure); each planted among the 6 checked rows of the three
    cells gives exactly one problem more (the swap: one per row), naming the row."""
    base = gate_qcrit_problems(lat)
    for c in GATE_BY_CELL:
        pl = lat.planted[c]
        for name, want in (("times2", "too high"), ("swap_worst", "too high"),
                           ("swap_other", "too low"), ("max_for_min", "too high")):
            r, q = pl[name]
            p = qcrit_problems(name, q, own_strike(lat, c, f"pb_{name}"), own_strike(lat, c, f"pa_{name}"))
            assert len(p) == 1 and want in p[0], (c, name, q, p)
            got = gate_qcrit_problems(lat, replace={(c, r["state"]): (q, f"pb_{name}", f"pa_{name}")})
            new = [x for x in got if x not in base]
            assert len(got) == len(base) + 1 and len(new) == 1, (c, name, got)
            assert new[0].startswith(f"{c} {r['node']} state {r['state']}"), new
        (w, qw), (o, qo) = pl["swap_worst"], pl["swap_other"]
        got = gate_qcrit_problems(lat, replace={(c, w["state"]): (qw, "pb_swap_worst", "pa_swap_worst"),
                                                (c, o["state"]): (qo, "pb_swap_other", "pa_swap_other")})
        assert len(got) == len(base) + 2, (c, got)


def test_latch_no_upset_rows_agree(lat):
    """Every strike reported as no upset up to 200 fC: an own strike at 200 fC does not
    upset (bench specification, section 5.5), with the charge within 0.5 %."""
    assert sum(len(v) for v in lat.quiet.values()) > 0, "the report has no such row to check"
    agree(gate_no_upset_problems(lat))


def test_latch_no_upset_planted_rejected(lat):
    """The claim "no upset up to 200 fC" planted on each cell's least-Qcrit row (its own
    strike at 200 fC upsets) is rejected, alone and in place of a real row among all
    (exactly one problem more, naming the row); a real row given status upset is
    rejected."""
    base = gate_no_upset_problems(lat)
    for c in GATE_BY_CELL:
        w = lat.worst[c]
        p = no_upset_problems("planted", "no_upset_to_limit", own_strike(lat, c, "pn_worst"))
        assert len(p) == 1 and "although reported as no upset" in p[0], (c, p)
        if not lat.quiet[c]:
            continue
        got = gate_no_upset_problems(lat, replace={(c, "n0"): ("no_upset_to_limit", "pn_worst")})
        new = [x for x in got if x not in base]
        assert len(got) == len(base) + 1 and len(new) == 1 and c in new[0], (c, got)
        got = gate_no_upset_problems(lat, replace={(c, "n0"): ("upset", "n0")})
        assert len(got) == len(base) + 1, (c, w, got)


def test_latch_worst_is_least(lat_product):
    """Each cell's worst entry is its upset strike of least Qcrit; planted worst entries
    (a cell's greatest Qcrit, another cell's worst) are rejected."""
    rep = lat_product.report
    strikes = [r for r in rep["strikes"] if r["cell"] in GATE_BY_CELL]
    worst = [w for w in rep["worst"] if w["cell"] in GATE_BY_CELL]
    assert {w["cell"] for w in worst if w["view"] == "extracted"} == set(GATE_BY_CELL)
    agree(worst_problems(strikes, worst))
    check_worst_planted(rep, strikes, worst, GATE_BY_CELL, GATES[0].cell, GATES[2].cell)
