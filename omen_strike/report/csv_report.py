"""The csv report (spreadsheets): one row per strike, one per deck-sanity point, then one
per deck-sanity summary row (the gated median of absolute errors, the signed median beside).

Columns follow the keys of the json report (bench specification, section 12a);
a row's first column says which table it belongs to. Pulse constants stand in
the first rows, as every report prints them (section 12).
"""
from __future__ import annotations

import csv
import io
from typing import Iterable

from .. import config
from ..gate import sanity_gate
from ..results import SanityPoint, StrikeResult
from . import check_result

STRIKE_COLUMNS = ["kit", "cell", "corner", "option_set", "model_set", "view", "sample", "node", "latch",
                  "state", "phase", "qcrit_fc", "bracket_lo_fc", "bracket_hi_fc", "status",
                  "transients", "run"]
SANITY_COLUMNS = ["cell", "corner", "model_set", "view", "arc", "edge", "quantity",
                  "input_transition_ns", "load_pf", "table_ns", "measured_ns", "error", "run"]
SUMMARY_COLUMNS = ["cell", "corner", "model_set", "view", "arc", "edge", "points",
                   "median_abs_error", "signed_median_error", "limit", "gated", "met"]


def _cell(x) -> str:
    return "" if x is None else (repr(x) if isinstance(x, float) else str(x))


def build_csv(strikes: Iterable[StrikeResult], sanity: Iterable[SanityPoint],
              runs: Iterable[dict] = ()) -> str:
    p = config.pulse()
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["table", "quantity", "value"])
    w.writerow(["pulse", "tau_rise_ps", _cell(float(p.tau_rise_ps))])
    w.writerow(["pulse", "tau_fall_ps", _cell(float(p.tau_fall_ps))])
    for run in runs:
        for f, h in sorted((run.get("kit_hashes") or {}).items()):
            w.writerow([f"kit_file_hash run {run['run_id']}", f, h])
    w.writerow([])
    w.writerow(["table"] + STRIKE_COLUMNS)
    for r in strikes:
        check_result(r)
        d = r.to_json()
        b = d.pop("bracket_fc")
        d["bracket_lo_fc"], d["bracket_hi_fc"] = (b if b else (None, None))
        w.writerow(["strike"] + [_cell(d[c]) for c in STRIKE_COLUMNS])
    w.writerow([])
    w.writerow(["table"] + SANITY_COLUMNS)
    sanity = list(sanity)
    for s in sanity:
        d = s.to_json()
        w.writerow(["deck_sanity"] + [_cell(d[c]) for c in SANITY_COLUMNS])
    w.writerow([])
    w.writerow(["table"] + SUMMARY_COLUMNS)
    for g in sanity_gate(sanity):
        d = g.to_json()
        w.writerow(["deck_sanity_summary"] + [_cell(d[c]) for c in SUMMARY_COLUMNS])
    return buf.getvalue()
