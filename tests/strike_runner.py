"""Run the Qcrit searches of a list of strikes with the omen_strike that PYTHONPATH names.

    python tests/strike_runner.py WORKSPACE HOW STRIKES.json OUT.json

HOW: "doubling" (the doubling search of bench specification, section 5.5) or "predicted"
(the search's own prediction, or, for a strike that gives "predict_bracket": [lo, hi] or
"predict_no_upset": true, that prediction, as compare makes it from a baseline). STRIKES.json: [{"cell", "node", "state", "phase"}, ...] at
nominal, extracted view, option set default; the cells' extractions are taken from
WORKSPACE/extract when they are there. Each cell's strikes run in a process of their own (one ngspice each, one after the other: a
process loads one deck, as the bench's workers do);
writes [{"cell", "node", "state", "phase", "status", "qcrit_fc", "bracket_fc", "transients",
"message"}, ...] to OUT.json. Used by tests/test_speed_agreement.py with the project and with a
patched copy of it.
"""
import json
import sys
from pathlib import Path


def run_cell(ws: str, how: str, cell: str, strikes: list) -> list:
    """The searches of one cell's strikes, in this process's ngspice."""
    from omen_strike.engine.ngspice import NgSpice
    from omen_strike.engine.session import DeckSession
    from omen_strike.measure import Setting, prepare, strikes_of
    from omen_strike.qcrit import Prediction
    from omen_strike.strike import qcrit_strike
    ws_p = Path(ws).resolve()
    ng = NgSpice.get(ws_p / f"runner-{cell}")
    setting = Setting(cell=cell, corner="nominal")
    *_rest, nodes, _netlist, deck = prepare(setting, ws_p, log=lambda *a: None)
    session = DeckSession(ng, deck)
    specs = {(sp.node, sp.state, sp.phase): sp for sp in strikes_of(setting, nodes)}
    out = []
    for s in strikes:
        pred = None
        if s.get("predict_bracket"):
            pred = Prediction.bracket(*s["predict_bracket"], "strike_runner")
        elif s.get("predict_no_upset"):
            pred = Prediction.no_upset("strike_runner")
        r = qcrit_strike(session, specs[(s["node"], s["state"], s["phase"])], "runner", "",
                         pred, how=how)
        out.append({**s, "status": r.status, "qcrit_fc": r.qcrit_fc,
                    "bracket_fc": list(r.bracket_fc) if r.bracket_fc else None,
                    "transients": r.transients, "message": r.message})
    return out


def main(ws: str, how: str, strikes_json: str, out_json: str) -> int:
    import multiprocessing as mp
    strikes = json.loads(Path(strikes_json).read_text())
    out = []
    ctx = mp.get_context("spawn")
    for cell in dict.fromkeys(s["cell"] for s in strikes):
        with ctx.Pool(1, maxtasksperchild=1) as pool:
            out += pool.apply(run_cell, (ws, how, cell, [s for s in strikes if s["cell"] == cell]))
    Path(out_json).resolve().write_text(json.dumps(out, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:5]))
