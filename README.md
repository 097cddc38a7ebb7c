# omen-strike

omen-strike measures the soft-error critical charge (Qcrit) of the storage nodes of
sky130_fd_sc_hd sequential cells with ngspice. It finds the latch loops of a cell in the kit's
transistor netlist, strikes each storage node with a double-exponential current pulse
(tau_rise 5 ps, tau_fall 50 ps) in both stored states and both clock phases, and searches the
least charge that flips the output. It checks its own decks against the kit's Liberty timing
tables, writes the cells it measured as a Liberty library (Qcrit as user-defined attributes),
and re-measures a saved baseline under a changed option set, corner, view or netlist to flag
any Qcrit that moves. What it must do is written in the bench specification
(`shared/spec/bench-specification.md` of the project); what it does not do yet is on the list
of unmet figures (below).

This release measures the eight sky130A cells of the bench specification, section 2, at corner
`nominal`: the flip-flops `sky130_fd_sc_hd__dfxtp_1`, `sky130_fd_sc_hd__dfrtp_4` (asynchronous
reset), `sky130_fd_sc_hd__dfbbn_1` (falling clock edge, asynchronous set and reset, outputs Q and
Q_N), `sky130_fd_sc_hd__sdfxtp_1` (scan) and `sky130_fd_sc_hd__edfxtp_1` (data enable); the
latches `sky130_fd_sc_hd__dlxtp_1` and `sky130_fd_sc_hd__dlrtp_2` (asynchronous reset),
transparent while GATE is high; and the integrated clock gate `sky130_fd_sc_hd__dlclkp_1`, whose
latch is transparent while CLK is low and whose output GCLK is CLK and the latched enable. Each
cell's upset is judged by the observation rule of section 5.4 for its kind (below, under
`measure`).

## Set-up on a fresh Debian machine

The main job (the embedded default: the eight cells at corner nominal, extracted view, option
set default), from the repository root:

```
python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/omen-strike measure --cells sky130_fd_sc_hd__dfxtp_1,sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dfbbn_1,sky130_fd_sc_hd__sdfxtp_1,sky130_fd_sc_hd__edfxtp_1,sky130_fd_sc_hd__dlxtp_1,sky130_fd_sc_hd__dlrtp_2,sky130_fd_sc_hd__dlclkp_1 --corner nominal
```

Results go to `./omen-strike-work/results.sqlite`. Then `.venv/bin/omen-strike report --format md`
prints the report. In this release the command ends with exit status 1 after measuring
everything: the deck sanity of sky130_fd_sc_hd__dfbbn_1 (CLK_N->Q rise, extracted view) misses
its limit, so that cell is left out of the written Liberty, and `measure` says so on a
`NOT MET:` line and exits 1 (see "Figures" and the list of unmet figures).

The tests:

```
bash .ci/run
```

`.ci/run` makes a venv of its own in a temporary folder, runs `pip install -e '.[test]'`,
installs Debian's `patch` with apt-get when it is missing, prints the list of unmet figures and
runs the test command, `python -m pytest -q`, from the repository root, under a watchdog that
stops it at the CI run-time limit (see "CI run time" below). To run only the test
command in an existing venv: `.venv/bin/pip install -e '.[test]' && .venv/bin/python -m pytest -q`.
`OMEN_STRIKE_TEST_JOBS=N` sets the number of ngspice worker processes the tests use (default:
the core count). For development only, `OMEN_STRIKE_TEST_CACHE=<a results.sqlite>` seeds the
tests' main measure with that store, so that it takes from the bench's cache every strike and
timing point whose key matches; CI does not set it.

## What the machine needs

- Python 3.11 or later (`python3`), with `venv` and `pip`; PyPI for numpy, matplotlib, and for
  the tests pytest and liberty-parser.
- ngspice with its shared library libngspice (the bench loads it with ctypes; set
  `OMEN_STRIKE_LIBNGSPICE` to its path when the linker does not find it). Seen working:
  ngspice-45.
- Magic (`magic`), which extracts the cell's layout (the default "extracted" view). Seen working: 8.3.629.
- OpenSTA (`sta`) and Yosys (`yosys`), which read the written Liberty in the tests. Seen working:
  sta 3.1.0, Yosys 0.69.
- The sky130A kit under `$PDK_ROOT` (`$PDK_ROOT/sky130A`: the cell netlists, Liberty files and
  layouts of sky130_fd_sc_hd, the combined models `libs.tech/combined/sky130.lib.spice` and the
  Magic set-up `libs.tech/magic/sky130A.magicrc`).
- `patch`, for the planted-fault tests (`.ci/run` installs it from Debian when missing).

`.ci/run` does not install ngspice, Magic, sta, Yosys or the kit: it stops with a message
naming the one that is missing.

## Subcommands

```
omen-strike [--workspace W] [--jobs N] measure --cells C1[,C2...] [--corner nominal] [--view extracted|plain]
            [--options default|tight_reltol] [--netlist FILE] [--no-timing]
omen-strike baseline save NAME [--run RUN_ID] [--replace]
omen-strike compare NAME [--options O] [--corner C] [--view V] [--netlist FILE]
omen-strike report --format md|json|csv|lib [--out PATH] [--run RUN_ID]
omen-strike fit ...        (not built in this release: exits 2 saying so)
```

- `measure`: Qcrit of every storage node, stored state and clock phase of each cell (16
  searches per flip-flop: two loops of two nodes; 8 per latch and for the clock gate: one loop;
  the loops are found in the kit's netlist), then, unless `--no-timing` or `--netlist`, for each
  arc of each cell the deck-sanity points against the kit's Liberty of the corner in both views,
  the 5 x 5 timing grid of the written Liberty and the off-grid points that check it. The
  stored state is Q (for the clock gate, the latched enable: GATE held at 1, GCLK pulses; GATE
  held at 0, GCLK stays low). The output is sampled as bench specification, section 5.4 says:
  a flip-flop at the 50 % crossing of the next active clock edge after the strike; a latch at
  the end of the opaque phase in which the strike lands, or, for a strike in a transparent
  phase, at the end of the opaque phase that follows it (the instant GATE's ramp starts to
  open it again); the clock gate, for a strike while CLK is high, GCLK at the instant CLK starts
  to fall at the end of that phase, and for a strike while CLK is low, GCLK in the middle of the
  next CLK-high phase. `measure` and the md and json reports print the rule used per cell.
  Each search (bench specification, section 5.5) runs the transient with no charge, then a
  pilot strike at first_bracket_fc (1 fC); the struck node's peak excursion e1 in it gives
  q_lin = 1 fC x vdd / e1, and the search runs both ends of the predicted bracket
  0.6 q_lin x (1 -/+ 0.3), moves an end that is on the wrong side outward (doubling its
  distance from the other end, never below 0 or past 200 fC), then bisects to the
  resolution. Every bracket end is a transient seen to upset or not. `compare` starts each
  search from the baseline's bracket of the same strike (a strike that gave no upset up to
  200 fC runs 200 fC first). The
  arcs: the clock arc (CLK->Q; CLK_N->Q on the falling edge for dfbbn_1; GATE->Q of the latches,
  timed from the edge that opens them; CLK->GCLK of the clock gate, both edges, with GATE at 1),
  the data arc D->Q of the latches (through the open latch, GATE held high), and the
  asynchronous arcs RESET_B->Q (clear: Q falls; dfrtp_4, dfbbn_1, dlrtp_2) and SET_B->Q
  (preset: Q rises; dfbbn_1). The test conditions of bench specification, section 5.2: DE = 1,
  SCE = 0, SCD at the complement of the stored value, RESET_B = SET_B = 1, 2 fF on every
  output. The timing points of one cell, view and arc run in
  one ngspice session (the models load once; each point's own deck is checked against the
  loaded one and set by `alter`). Every result is stored as it arrives; a result
  whose cache key (deck text, contents of the files it reads, option values, and the source of
  the bench's code that measures it) is stored already is
  taken from the store, so a rerun, or the rerun of an interrupted measure, runs only what is
  missing. The deck-sanity figure per view and edge is the median of the absolute delay errors
  of 9 points (bench specification, section 8.2), printed with the signed median beside it.
  Exit 1 when a strike ended in an error, or when a cell or arc cannot go into the written
  Liberty: its extracted-view deck sanity misses its limit, or its written tables miss the
  direct runs off their grid (worst error past max(5 %, 2 ps)); the cell or arc is then named
  with its error, and the reports put it on the list of unmet figures. A cell whose clock arc
  misses is left out; a data or asynchronous arc that misses is left out of its cell.
- The model library: each deck reads `<workspace>/models/sky130.lib-<section>-<hash>.spice`,
  which the bench writes from the kit's `libs.tech/combined/sky130.lib.spice` (omen_strike/decks/models.py):
  every line of the section in order, with the include of `corners/<section>.spice` replaced by
  that file's four includes of the special FETs, so that the legacy discrete models (the kit's
  "RF, vpp caps, SONOS, and SRAM": `corners/all.spice`, `legacy.spice`, `nonfet.spice`,
  `rf.spice`), which no cell of the bench uses, are not parsed. A deck then loads in 0.21 s
  instead of 8.3 s (dfxtp_1, tt, one idle core, 2026-12-18), and its transients are the same
  bit for bit (tests/test_models.py; the independent checks run the kit's own library). A cell
  whose netlist instantiates a device that the written library does not define is refused,
  naming the device.
- `baseline save NAME`: copies the strikes and deck-sanity points of the latest finished measure
  run under NAME, with its worst-node report (per cell, corner and view, the strike of least
  Qcrit, bench specification, section 12a) as the code that saves it computes it.
- `compare NAME`: re-measures what baseline NAME holds (never from the cache) with the change
  given, and exits 1 when a Qcrit moves beyond the compare tolerance (2 %, floor 0.1 fC), or
  when the worst-node report of the re-measurement (computed by the code that runs the compare)
  differs from the baseline's beyond the same tolerance, saying what moved and by how much
  (`FLAG` lines for strikes, `WORST` lines for the worst-node report). A baseline saved before
  the worst-node report was kept (a store of schema version 2, upgraded when opened) is refused
  with exit 2.
- `report`: `md` (people; `--out FOLDER` also writes a Qcrit plot), `json` (the keys of bench
  specification, section 12a, among them `deck_sanity_summary`; beside them `runs`, the runs
  that made the figures with the kit files' hashes, and `written_liberty`, per cell the written
  tables against the direct runs off their grid; and `observation`, the rule of section 5.4 per
  cell), `lib` (the written Liberty, one library of every cell and arc that meets its limits,
  with each flip-flop's ff group (clocked_on, next_state, clear, preset, clear_preset_var1/2),
  each latch's latch group (enable, data_in, clear), the clock gate as an integrated
  clock-gating cell (clock_gating_integrated_cell "latch_posedge", its clock_gate_clock_pin,
  clock_gate_enable_pin and clock_gate_out_pin, and the kit's gating function: a statetable on an
  internal pin and GCLK's state_function), each arc's timing_type and timing_sense, and Qcrit
  per node, stored state and phase as user-defined attributes; default `<workspace>/liberty/`;
  exit 1 when a cell or arc is left out), `csv` (spreadsheets: the pulse
  constants, one row per strike, one per deck-sanity point, one per deck-sanity summary row;
  `--out FILE` writes it to a file).
- `--workspace` defaults to `./omen-strike-work` (or `$OMEN_STRIKE_WORKSPACE`); a relative
  workspace is taken from the folder the command is typed in, and the bench hands Magic, ngspice,
  OpenSTA and Yosys absolute paths only. `--jobs` defaults to the core count. Bad input (unset `PDK_ROOT`, a kit folder not found, an unknown cell, corner or
  option set, a garbled results store) exits 2 with a message naming it.

## Workspace layout

```
omen-strike-work/
  results.sqlite        runs, strikes, deck-sanity points, timing points, baselines (the cache)
  extract/<cell>/       the Magic extraction of the cell (extract.json, <cell>.spice, run/)
  models/               the model library the decks read: the kit's section (tt, ss, ff) with
                        its includes made absolute and its legacy discrete models left out
  decks/<...>/          each deck (deck.sp) and the probed copy of the cell netlist it reads
  runs/<run id>/worker-<pid>/   one folder per ngspice worker process
  liberty/              the written Liberty (report --format lib, default place)
```

Nothing in the workspace is committed. Deleting `results.sqlite` empties the cache.

## The list of unmet figures

`unmet.toml` at the repository root holds every figure not met and every row of the bench
specification that is not built in this release, each with its reason or measured error.
`python -m omen_strike.unmet` prints it (`.ci/run` does); `report --format md|json` carries it
too. With `--release` it exits 1 while the list holds a row.

## Figures

From the README's first command, typed as written in a fresh clone of commit fbebe88 with an
empty HOME (run under `taskset -c 2-7`, so the default `--jobs` was 6, while `.ci/run` ran on
cores 0 and 1; 4 min 14 s including the venv and pip install, exit 1 as documented above):
`omen-strike measure --cells <the eight cells> --corner nominal` (view extracted, option set
default, model set continuous), run `20261218T100346Z-87f8a5`, 2026-12-18, then `omen-strike
report --format json` of that run. It ran 104 strikes with 1059 transients, then 616 timing
points (the measure started 10:03:46 and finished 10:07:24 UTC). The same command with the
code of commit 03ddb71 (run `20261217T234427Z-231b17`, 2026-12-17, the same cores beside the
same kind of CI run) ran 1356 transients and took 12 min 0 s. Every Qcrit of the two runs
agrees within the search's resolution and every timing value within 0.5 % or 0.5 ps
(benchmarks/speed-report.md shows this for the same code on all of them), so the figures below
differ from the earlier ones in the last digit printed at most.

- Storage nodes found in the kit's netlist (two per latch loop: master and slave of a
  flip-flop, the single loop of a latch and of the clock gate), and Qcrit, least per cell (all
  in the opaque phase of the struck node's latch) and greatest, with the strikes of no upset up
  to 200 fC and the transients of the cell's searches (16 per flip-flop, 8 per latch and for the
  clock gate):

  | cell | storage nodes (latch) | least Qcrit (fC) | node, state, phase | greatest (fC) | no upset | transients |
  |---|---|---|---|---|---|---|
  | sky130_fd_sc_hd__dfxtp_1 | a_466_413#, a_634_159# (master); a_891_413#, a_1059_315# (slave) | 8.70 | a_891_413#, 1, opaque | 101.8 | 6 | 167 |
  | sky130_fd_sc_hd__dfrtp_4 | a_543_47#, a_761_289# (master); a_1108_47#, a_1283_21# (slave) | 9.44 | a_543_47#, 0, opaque | 187.0 | 6 | 171 |
  | sky130_fd_sc_hd__dfbbn_1 | a_473_413#, a_647_21# (master); a_1256_413#, a_1415_315# (slave) | 9.64 | a_473_413#, 0, opaque | 24.6 | 8 | 162 |
  | sky130_fd_sc_hd__sdfxtp_1 | a_933_413#, a_1092_183# (master); a_1349_413#, a_1520_315# (slave) | 8.58 | a_1349_413#, 1, opaque | 98.9 | 6 | 168 |
  | sky130_fd_sc_hd__edfxtp_1 | a_986_413#, a_1150_159# (master); a_791_264#, a_1591_413# (slave) | 8.59 | a_986_413#, 0, opaque | 31.7 | 8 | 156 |
  | sky130_fd_sc_hd__dlxtp_1 | a_560_47#, a_713_21# (latch) | 8.51 | a_560_47#, 1, opaque | 33.2 | 4 | 78 |
  | sky130_fd_sc_hd__dlrtp_2 | a_560_47#, a_711_307# (latch) | 9.13 | a_560_47#, 1, opaque | 32.1 | 4 | 79 |
  | sky130_fd_sc_hd__dlclkp_1 | a_476_413#, a_642_307# (latch) | 8.78 | a_476_413#, 0, opaque | 32.8 | 4 | 78 |

  A search that finds a Qcrit takes 12 transients (median over the 58 upsets; 12 to 16; 15
  with the doubling search of before); one with no upset up to 200 fC takes 6 to 9 (median 7;
  10 before). Every opaque-phase strike of the latches and the clock
  gate upsets; none of their transparent-phase strikes does up to 200 fC (the open latch is
  driven from D, or from GATE in the clock gate, and recovers long before the latch closes).
- Deck sanity against `sky130_fd_sc_hd__tt_025C_1v80.lib` (9 points of each arc's table),
  median of the absolute delay errors (signed median in brackets), extracted view (limit 10 %,
  gated) and plain view (limit 25 %):

  | cell | arc | extracted | plain |
  |---|---|---|---|
  | dfxtp_1 | CLK->Q | rise 3.6 % (+2.7), fall 2.1 % (+0.3) | rise 28.4 %, fall 38.4 %: not met |
  | dfrtp_4 | CLK->Q | rise 2.5 % (-0.6), fall 1.7 % (+1.7) | rise 33.3 %, fall 29.5 %: not met |
  | dfrtp_4 | RESET_B->Q | fall 1.1 % (+0.1) | fall 15.2 % |
  | dfbbn_1 | CLK_N->Q | rise 12.3 % (+12.3): not met; fall 5.4 % (+5.4) | rise 21.7 %; fall 27.7 %: not met |
  | dfbbn_1 | RESET_B->Q | fall 2.5 % (+2.5) | fall 15.5 % |
  | dfbbn_1 | SET_B->Q | rise 6.7 % (-4.7) | rise 22.0 % |
  | sdfxtp_1 | CLK->Q | rise 3.8 % (+2.2), fall 2.3 % (+0.2) | rise 28.7 %, fall 38.4 %: not met |
  | edfxtp_1 | CLK->Q | rise 9.0 % (+9.0), fall 2.8 % (+2.8) | rise 37.9 %: not met; fall 24.9 % |
  | dlxtp_1 | GATE->Q | rise 4.7 % (+4.7), fall 2.6 % (+0.2) | rise 23.6 %; fall 34.3 %: not met |
  | dlxtp_1 | D->Q | rise 7.1 % (+7.1), fall 6.4 % (+6.4) | rise 21.4 %, fall 14.3 % |
  | dlrtp_2 | GATE->Q | rise 5.7 % (+5.7), fall 2.9 % (+0.6) | rise 21.1 %; fall 34.8 %: not met |
  | dlrtp_2 | D->Q | rise 4.9 % (+4.9), fall 2.8 % (+2.8) | rise 22.7 %, fall 15.3 % |
  | dlrtp_2 | RESET_B->Q | fall 0.8 % (+0.7) | fall 11.5 % |
  | dlclkp_1 | CLK->GCLK | rise 3.6 % (+3.6), fall 1.1 % (+0.3) | rise 15.6 %, fall 15.4 % |

  Every miss stands on the list of unmet figures with its error; every plain-view signed median
  is negative (the plain netlist carries no wiring or junction capacitance). dfbbn_1's CLK_N->Q
  rise misses at every point (+8 % to +16 %, most at the largest load; its rise transition reads
  13 to 20 % above the table): dfbbn_1 is left out of the written Liberty and of the reports'
  coverage until it passes. Bench specification, section 3.1a gates deck sanity under the
  discrete model set, which this release does not load.
- Written Liberty (`report --format lib`, exit 1 because dfbbn_1 is left out): one library of the
  other seven cells, with each flip-flop's ff group, each latch's latch group and the clock gate
  as an integrated clock-gating cell. Against direct runs at the 3 off-grid points of each arc,
  the worst value against its own limit max(5 %, 2 ps): dfxtp_1 CLK->Q cell_fall at 0.3 ns,
  0.015 pF, 8.24 ps (limit 21.78 ps); dfrtp_4 CLK->Q cell_fall at 1.0 ns, 0.08 pF, 18.50 ps
  (39.76 ps) and RESET_B->Q cell_fall there, 25.84 ps (44.46 ps); sdfxtp_1 cell_fall at 0.3 ns,
  0.015 pF, 8.34 ps (21.74 ps); edfxtp_1 fall_transition at 0.3 ns, 0.015 pF, 4.87 ps (7.03 ps);
  dlxtp_1 GATE->Q 7.28 ps (19.81 ps) and D->Q 8.19 ps (19.43 ps), dlrtp_2 GATE->Q 8.06 ps
  (19.98 ps) and D->Q 8.95 ps (19.55 ps), each cell_fall at 0.3 ns, 0.015 pF; dlrtp_2
  RESET_B->Q fall_transition at 1.0 ns, 0.08 pF, 6.50 ps (9.16 ps); dlclkp_1 CLK->GCLK
  cell_fall at 0.3 ns, 0.015 pF, 8.55 ps (14.28 ps).
- OpenSTA reads the written library with no warning; the bench also checks each written arc's
  timing_type and timing_sense against the cell's own logic (OpenSTA 3.1 says nothing about a
  wrong sense or a latch written as an ff group). Yosys 0.69 with it
  (tests/test_latches_e2e.py, tests/test_flops_e2e.py, tests/test_yosys_map.py):
  `dfflibmap -liberty` maps tests/cases/four_regs.v (the plain and the scan register to dfxtp_1,
  the register with an asynchronous reset to dfrtp_4, the one with a data enable to edfxtp_1)
  and tests/cases/two_latches.v (a latch to dlxtp_1, a latch with reset to dlrtp_2);
  `clockgate -liberty` then `dfflibmap` put the four enabled registers of
  tests/cases/gated_regs.v behind one dlclkp_1, on dfxtp_1. What Yosys does not do: its
  dfflibmap has no match for a scan flip-flop (the scan register maps to dfxtp_1 behind a
  `$_MUX_`) and never uses the clock gate (without clockgate, enabled registers go to
  edfxtp_1); clockgate reads the clock_gating_integrated_cell and clock_gate_* pin attributes,
  not the statetable; a latch written as an always block makes Yosys print "Latch inferred", so
  the test designs instantiate Yosys's latch cells. With dfbbn_1 left out, the falling-edge
  register with set and reset of tests/cases/five_regs.v has no cell in the written library.
- Independent runs (ngspice batch decks, the tests' own Magic extraction, node lists and
  Liberty reading; tests/independent/, which imports nothing from omen_strike;
  docs/independent-checks.md): for each of the eight cells and each stored
  state the least Qcrit agrees within 0.97x to 1.03x; each "no upset up to 200 fC" strike of the
  latches and the clock gate gives no upset at 200 fC in the independent decks; every
  extracted-view deck-sanity delay and transition of each gated arc agrees within the check's
  1 % (the flip-flops within 0.12 %; the latches and the clock gate within 0.80 %, D->Q rise,
  in the run docs/independent-checks.md names, made with the code of that evening before
  commit 0ab64dd). The written Liberty of the latches and the clock gate (tables at five grid
  points of each arc, pin capacitances, latch groups, the clock gate's statetable and
  state_function, each arc's timing type and sense, Qcrit attributes) agrees with the tests'
  own runs (tables within 0.70 %, pin capacitances within 1 %; run of 2026-12-18 named there). One summary check is undecided (edfxtp_1 CLK->Q rise: the
  independent median, 8.97 %, is within the check's band of the 10 % limit) and stands on the
  list of unmet figures.
- Planted fault F4 (min taken for max in the worst-node report; tests/faults/F4.patch): a
  baseline of dlxtp_1 and dlclkp_1 saved by the unchanged code, then `compare` run by the patched
  copy (2026-12-17, on a store of the code of commit 03ddb71): all 16 strikes within the
  tolerance, and both worst-node rows flagged, dlxtp_1 from 8.52 fC (a_560_47#, state 1) to
  33.25 fC (a_713_21#, state 1), dlclkp_1 from 8.78 fC (a_476_413#, state 0) to 32.81 fC
  (a_642_307#, state 0); the unchanged compare flags none (tests/test_fault_f4.py).
- Planted fault F3 (stored-state polarity swapped; tests/faults/F3.patch): `compare` of
  dfbbn_1 and sdfxtp_1 flags 20 of 32 strikes, every one whose two stored states differ beyond
  the tolerance, each now at the other state's Qcrit (-41 % to +71 %); the unchanged compare of
  the same baseline flags none (tests/test_fault_f3.py; run of 2026-12-17 before commit
  c2c9f2a, strikes one period later than now).
- `compare nightly --options tight_reltol`, F1 and F2 (tests/test_compare_e2e.py,
  tests/test_faults.py; measured on dfxtp_1 at commit 269a57a, with strikes one period later):
  tight_reltol moved no Qcrit at the search's resolution; F1 moved 6 of 16 strikes, by -6.7 %
  to +26.9 %; F2 moved all 10 upset strikes by -99.9 %.
- The other three sky130A corners run, but their deck sanity misses in the extracted view. The
  user's first command at signoff_slow, `omen-strike measure --cells
  sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dlclkp_1 --corner signoff_slow` (run
  `20261217T233007Z-3e4910`, `--jobs 3`), runs and reports, exit 1: extracted-view median
  absolute delay errors dfrtp_4 CLK->Q rise 13.8 %, fall 18.6 %, RESET_B->Q fall 20.2 %,
  dlclkp_1 CLK->GCLK fall 18.0 % (rise 8.6 %), all signed medians negative; least Qcrit 7.47 fC
  (dfrtp_4) and 7.03 fC (dlclkp_1). The corners stand on the list of unmet figures with the runs
  that measured them.

## Speed

`python benchmarks/speed.py [--jobs N]` (not a test) runs, one after the other on one machine,
the code of commit 8863b44 (the old way: the doubling search, a comb through every strike
instant, the timing decks of 2026-12-17, the kit's whole model library) and this checkout's
code on the eight cells at nominal, each into a workspace of its own, then `compare` of an
unchanged rerun with this checkout's code, and the agreement of every Qcrit and every timing
value of the two workspaces (`benchmarks/agreement.py`). Its report of the run of 2026-12-18
09:23 UTC (commit fede2a1, `--jobs 6` under `taskset -c 2-7`, while a CI run used cores 0
and 1) is `benchmarks/speed-report.md`:

| figure | old | new |
|---|---|---|
| transients per upset Qcrit, median (mean; largest) over the 58 upsets | 15 (15.45; 18) | 12 (12.45; 16) |
| transients per strike with no upset up to 200 fC, median (46 strikes) | 10 | 7 |
| CPU seconds per strike transient (model loads included) | 0.481 | 0.263 |
| CPU seconds per timing point (616 points, model loads included) | 3.543 | 1.293 |
| compare of an unchanged rerun: transients per strike, largest (104 strikes) | | 3 (no-upset strikes: 2) |

Every one of the 104 Qcrit agrees with the old code's within the search's resolution (the
larger of the two brackets' widths; the largest move is 0.87 of it), and every delay,
transition and pin charge of the 616 timing points within 0.5 % or 0.5 ps (pin charges
0.5 %; the largest move is 0.85 of its bound). The median transients per upset misses the
budget of 10 and stands on the list of unmet figures with the reason. Where the time went:

- the search (bench specification, section 5.5): `measure` predicts each search from its own
  pilot strike at 1 fC, `compare` from the baseline's bracket (see `measure` above);
- the strike deck's comb moves to the struck instant (two PULSE segments, 749 instead of 961
  time points for a strike of dfxtp_1 at 3 ns);
- the model library that the decks read leaves out the kit's legacy discrete models: a
  deck loads in 0.21 s instead of 8.3 s (see "The model library" above);
- the timing decks put their breakpoints where the measurement needs them (a fine comb
  through each input edge, an output comb spaced by the load, the end of each charge window),
  run a point once more when an output edge was sampled too coarsely, and read the output's
  threshold crossings on a cubic through the time points around each: 3820 time points per
  point instead of 8919 (docs/timing-comb.md, which gives the measurements).

The fixed list of tests/cases/old_code_reference.json (six strikes of every cell kind, one
with no upset; 28 deck-sanity points, two of each arc) is checked against the session
fixture's store by tests/test_speed_agreement.py, which also runs the doubling search anew on
the six strikes and the predicted search with every prediction a factor of 2 off
(tests/faults/predict_x2.patch): the same Qcrit within the resolution, with more transients.

## CI run time

`bash .ci/run` on fresh clones, with CI=true, an empty HOME, no standard input and `shared/`
beside the clone (as CI lays it out), under `taskset -c 0,1` (2 cores, 2 test jobs), while
other runs used cores 2-7:

| commit | pytest | wall time (venv and pip install included) | tests |
|---|---|---|---|
| 9868954 (2026-12-17, before the speed work) | 55 min 34 s | 56 min 33 s | 1749 passed |
| fede2a1 (2026-12-18) | 30 min 53 s | 31 min 55 s | 1890 passed, 2 errors (tests/strike_runner.py loaded two decks in one ngspice; fixed in fbebe88) |
| fbebe88 (2026-12-18) | 28 min 13 s | 29 min 10 s | 1892 passed, 1 failed (the factor-2 test compared own predictions, which are as rough doubled as not; fixed in bd68b5b) |
| 31a9c54 (2026-12-18; the code of bd68b5b, README changes after it) | 28 min 7 s | 29 min 6 s | 1893 passed |

pytest prints its 30 slowest setups and calls (`addopts` in pyproject.toml). Where the 28 min
13 s of fbebe88 went: the three setups that build the session fixtures (tests/conftest.py) and
the independent checks' own runs (tests/independent/) took 16 min 37 s (`measured` and the
independent dfxtp_1 runs 3 min 36 s; `flops` and the four flip-flops' 8 min 26 s; `latches`
and the latches' and the clock gate's 4 min 35 s); then compare and cache tests that run
ngspice themselves: F3 (54 s and 24 s), one byte changed in the netlist (44 s), an
interrupted measure (32 s), tight_reltol (25 s), F1 (22 s, 22 s and 19 s), the fresh searches
of tests/test_speed_agreement.py (30 s); everything else under 17 s each. The README's first
command on all 8 cores, typed in a fresh clone of bd68b5b with an empty HOME: 3 min 0 s
including the venv and pip install (run 20261218T103653Z-957641, exit 1 as documented).

The CI run-time limit of bench specification, section 9, is `ci_run_time_minutes` under
`[limits]` in `omen_strike/config/bench.toml` (60 minutes; the configuration test compares it
with the specification), counted from the start of `.ci/run`, venv and pip install included.
`.ci/run` runs the pip installs and the test command under `.ci/watchdog.py` (standard library
only, run with the system `python3`). The command starts in a session of its own, so pytest,
its ngspice worker processes and whatever they start form one process group. When the run
reaches the limit, the watchdog sends SIGTERM to that group, then SIGKILL 10 s later, and
`.ci/run` fails with a message naming the limit. Ctrl-C (SIGINT), SIGTERM or SIGHUP sent to
`.ci/run` stop the group the same way. A limit that cannot be read (file or key missing, not a
number, not greater than 0) stops `.ci/run` before the venv is made. The steps outside the
watchdog (apt-get, making the venv, the libngspice check, printing the list) count towards the
limit through the elapsed-time check at the end. `.ci/run` prints its elapsed time at the end.
The tests that compare the configuration with the bench specification read it from
`shared/spec/` beside the clone, or from `$OMEN_STRIKE_SPEC`.
