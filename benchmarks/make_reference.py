"""Write tests/cases/old_code_reference.json: the fixed list of strikes and timing points
that tests/test_speed_agreement.py compares the session fixture's store with, taken from a
store made by the code of commit OLD (the code before the predicted search and the cheaper
decks of 2026-12-18).

    python benchmarks/make_reference.py STORE RUN_ID COMMIT > tests/cases/old_code_reference.json

The fixed list: every strike named in STRIKES below, and per cell and arc the extracted-view
deck-sanity timing points at the two far corners of the 3 x 3 sanity grid (least input
transition and load; greatest of both), with every value and pin charge measured there.
"""
import json
import sqlite3
import sys

STRIKES = [   # (cell, node, state, phase): one of each cell kind, a falling clock, no upset
    ("sky130_fd_sc_hd__dfxtp_1", "a_891_413#", 1, "opaque"),
    ("sky130_fd_sc_hd__dfxtp_1", "a_634_159#", 1, "transparent"),
    ("sky130_fd_sc_hd__dfxtp_1", "a_466_413#", 0, "transparent"),
    ("sky130_fd_sc_hd__dfbbn_1", "a_473_413#", 0, "opaque"),
    ("sky130_fd_sc_hd__dlxtp_1", "a_560_47#", 1, "opaque"),
    ("sky130_fd_sc_hd__dlclkp_1", "a_476_413#", 0, "opaque"),
]


def main(store, run_id, commit):
    con = sqlite3.connect(f"file:{store}?mode=ro", uri=True)
    strikes = []
    for cell, node, state, phase in STRIKES:
        row = con.execute("SELECT status, qcrit_fc, bracket_lo, bracket_hi, transients FROM strikes "
                          "WHERE cell=? AND node=? AND state=? AND phase=? AND corner='nominal' AND "
                          "view='extracted' AND option_set='default' AND sample IS NULL",
                          (cell, node, state, phase)).fetchall()
        assert len(row) == 1, (cell, node, state, phase, row)
        st, q, lo, hi, n = row[0]
        strikes.append({"cell": cell, "node": node, "state": state, "phase": phase, "status": st,
                        "qcrit_fc": q, "bracket_fc": [lo, hi] if lo is not None else None,
                        "transients": n})
    recs = [json.loads(r) for (r,) in con.execute("SELECT record FROM timing")]
    recs = [r for r in recs if r["request"]["purpose"] == "sanity" and r["request"]["view"] == "extracted"
            and r["request"]["corner"] == "nominal" and not r.get("error")]
    points = []
    for key in sorted({(r["request"]["cell"], r["request"]["arc"]) for r in recs}):
        fam = [r for r in recs if (r["request"]["cell"], r["request"]["arc"]) == key]
        trs = sorted({r["request"]["input_transition_ns"] for r in fam})
        loads = sorted({r["request"]["load_pf"] for r in fam})
        for tr, load in ((trs[0], loads[0]), (trs[-1], loads[-1])):
            (r,) = [r for r in fam if r["request"]["input_transition_ns"] == tr
                    and r["request"]["load_pf"] == load]
            points.append({"cell": key[0], "arc": key[1], "view": "extracted", "purpose": "sanity",
                           "input_transition_ns": tr, "load_pf": load, "values": r["values"],
                           "pin_charge_fc": r["pin_charge_fc"]})
    json.dump({"made_by": f"the code of commit {commit}, run {run_id}: omen-strike measure --cells "
                          "<the eight cells> --corner nominal (extracted view, option set default), "
                          "2026-12-18; written by benchmarks/make_reference.py",
               "commit": commit, "run": run_id, "strikes": strikes, "timing_points": points},
              sys.stdout, indent=1, sort_keys=True)
    sys.stdout.write("\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
