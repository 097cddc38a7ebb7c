"""Independent cross-checks of the reported figures and the written Liberty.

"Independent": nothing here goes through the product's code path. No module of this
package imports omen_strike, directly or through tests/conftest.py (test_no_product_import.py
checks it); the product's outputs are read only as a user would, through `report --format
json` and `report --format lib` of the workspaces the session fixtures of tests/conftest.py
make (`measured`, `flops`, `latches`: subprocesses of `python -m omen_strike`). The checks
make their own inputs and run their own tools:

- their own Magic extraction of the kit's layout of each checked cell, with their own Magic
  script (tests/cases/independent/extract_cell.tcl), the parasitics of bench
  specification, section 8.1 (ad/as/pd/ps, every wiring capacitance, no resistors):
  extraction.py;
- their own storage-node lists (tests/cases/independent/<cell>_storage_nodes.toml),
  labelled by reading the kit netlist: nodes.py;
- their own Liberty reading, through the PyPI package liberty-parser, for the kit's tt
  Liberty and for the written one: liberty_read.py;
- the ngspice executable in batch mode (`ngspice -b deck.sp`, not the libngspice the
  product drives), one run folder and one thread (`.spiceinit`: set num_threads=1) per
  ngspice process, at most 4 processes at a time (ngspice_batch.py); decks written for these
  checks (tests/cases/independent/*.sp; decks.py, latch_decks.py), every quantity taken
  with `.meas` or `meas`.

What is compared: for sky130_fd_sc_hd__dfxtp_1, `report --format json` and `report
--format lib` of the `measured` workspace; for dfrtp_4, dfbbn_1, sdfxtp_1 and edfxtp_1
(the tests named test_more_*), `report --format json` of the five-cell workspace (`flops`);
for dlxtp_1, dlrtp_2 and dlclkp_1 (the tests named test_latch_*), `report --format json` and
`report --format lib --run R` of the `latches` workspace, R the eight-cell run. The tests
are split by what they check:

- test_strikes.py: the strikes (own extraction and node lists, Qcrit per cell and stored
  state, the rows of no upset up to 200 fC, the worst entries);
- test_deck_sanity.py: the deck-sanity points and summary rows;
- test_written_liberty.py: the written Liberty (tables, pin capacitances, ff, latch and
  clock-gate groups, timing types and senses, Qcrit attributes, header and other entries);
- test_machinery.py: the checks' own machinery (extraction, node lists, decks, ngspice
  runs, Liberty reading) at its limits and on missing or garbled input;
- test_no_product_import.py: no module here imports omen_strike.

Each comparison is a function that returns a list of problems (empty = agrees), at most
one per compared item. Each is shown to reject planted figures (the figure times 2, rise
and fall or the two stored states swapped, the least taken for the greatest or the
greatest for the least), and to report exactly one problem when one item of several is
wrong. docs/independent-checks.md lists each check, its tolerance and what one run gave.
"""
import pytest

# the shared modules' asserts (planted.py, own_runs.py) report their operands as the tests' do
pytest.register_assert_rewrite(*(f"{__name__}.{m}" for m in (
    "cells", "common", "decks", "extraction", "latch_decks", "liberty_read", "ngspice_batch",
    "nodes", "own_runs", "planted", "selection")))
