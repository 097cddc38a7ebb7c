# Independent cross-checks

The package `tests/independent/` checks the figures the bench reports with runs that share
nothing with the bench's code path. None of its modules imports anything from
`omen_strike`, directly or through tests/conftest.py (whose `jobs()` counts the usable cores
with the standard library); `test_no_product_import.py` reads every Python file of the
package and tests/conftest.py with `ast` and fails on any such import. The checks read the
product's outputs only as a user would, through `report --format json` and `report --format
lib` of the `measured` workspace (tests/conftest.py) for sky130_fd_sc_hd__dfxtp_1, through
`report --format json` of the five-cell workspace (`flops` of tests/conftest.py, `measured`
where conftest has no `flops`) for dfrtp_4, dfbbn_1, sdfxtp_1 and edfxtp_1 (the tests named
`test_more_*`; section "Four more flip-flops" below; the sections before it are about
dfxtp_1), and through `report --format json` and `report --format lib --run R` of the
`latches` workspace of tests/conftest.py for the two latches and the clock gate (dlxtp_1,
dlrtp_2, dlclkp_1; the tests named `test_latch_*`; section "Two latches and the clock gate"
at the end). Those workspaces are made by `python -m omen_strike` subprocesses
(tests/conftest.py, `run_cli`), which import nothing into the tests' process.

The tests are split by what they check; the own runs are made once per session by the
session fixtures of `tests/independent/conftest.py` (`product`, `indep`, `five`, `more`,
`lat_product`, `lat`, `lat_lib`, `lat_written`):

| module | what it checks | tests |
|---|---|---|
| `test_strikes.py` | the strikes: own extraction and node lists, Qcrit per cell and stored state, the rows of no upset up to 200 fC, the worst entries | 36 |
| `test_deck_sanity.py` | the deck-sanity points and summary rows (the undecided edfxtp_1 CLK->Q rise summary row on unmet.toml included) | 20 |
| `test_written_liberty.py` | the written Liberty: tables, pin capacitances, ff, latch and clock-gate groups, timing types and senses, Qcrit attributes, header and other entries | 28 |
| `test_machinery.py` | the checks' own machinery at its limits and on missing or garbled input: extraction, node lists, decks, ngspice runs and their output, Liberty reading, the cell cases against the kit; the own section file of the model library against the kit's whole library | 30 |
| `test_no_product_import.py` | no import of `omen_strike` in the package or tests/conftest.py (and a planted one is caught) | 1 |

The shared modules hold the machinery: `common.py` (conditions, tolerances, the kit's
files), `cells.py` (the checked cells' conditions), `nodes.py` (own node lists),
`extraction.py` (own Magic extraction, netlists), `ngspice_batch.py` (the ngspice batch
runner), `decks.py` and `latch_decks.py` (own decks), `liberty_read.py` (Liberty reading
with liberty-parser), `selection.py` (which report rows and written grid points are
checked), `own_runs.py` (the product's outputs and every own run), `planted.py` (planted
entries and one-wrong-row helpers).

Until 2026-12-18 these checks were two modules, `tests/test_independent.py` (dfxtp_1 and
the four more flip-flops) and `tests/test_independent_latches.py` (the latches and the clock
gate); their 113 tests moved into the package with the same names, assertions, bounds,
planted cases and listed misses. The runs recorded below name the module they were run
from at the time; the run of the package itself is in "Run of the package (2026-12-18)" at
the end.

| input | what the checks use | what they do not use |
|---|---|---|
| extracted netlist | its own Magic run per cell: `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/independent/extract_cell.tcl`, all paths absolute, `PDK_ROOT` and `OMEN_INDEPENDENT_CELL` (the cell's name) in Magic's environment, working folder = the test's run folder, into which the kit's `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag` is copied first | the bench's `omen_strike/kit/extract.tcl` and the netlist in `<workspace>/extract/` |
| plain netlist | `.subckt sky130_fd_sc_hd__dfxtp_1` of the kit's `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, as shipped | - |
| storage nodes | `tests/cases/independent/dfxtp_1_storage_nodes.toml`: the four nodes, their latch, the clock level at which the latch is opaque, their partner and their level (Q or not Q), labelled by reading the kit netlist (the file gives the devices read) | the bench's node finder and the node list of the report |
| Liberty | the PyPI package liberty-parser 0.0.29 (`import liberty.parser`) for the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (its header first, the five cells' groups in a background thread, read once per session: about 15 s) and for the written Liberty | `omen_strike/liberty/parse.py` |
| simulator | the ngspice executable in batch mode, `ngspice -b deck.sp` | the libngspice binding of the bench |
| decks | `tests/cases/independent/`: `strike_head.sp` + `strike_copy.sp` (strikes), `timing.sp` + `timing_copy.sp` (CLK->Q), `pincap.sp` (pin capacitance); for the four more cells `control_head.sp` with `strike_run.sp`, `clock_arc_run.sp`, `async_arc_run.sp`; for the latches and the clock gate `control_head.sp` with `latch_strike_run.sp`, `clock_arc_run.sp`, `comb_arc_run.sp`, `async_arc_run.sp`; every quantity taken with `.meas` or `meas` | the bench's deck template and its measurement code |

The Magic script extracts with the parasitics of bench specification, section 8.1
(`ext2spice cthresh 0`, `rthresh infinite`; devices keep ad, as, pd, ps). A test checks
that the netlist it wrote has the kit's ports and 24 devices, each with w, l, ad, as, pd,
ps, has wiring capacitors and has no resistor.

The node names were checked against the kit netlist by reading its 24 devices (which
inverter and which clocked pass gate drives which node); the test further checks that
they exist in the kit netlist and in the own extraction, that the report strikes exactly
these four nodes in both states and both phases with the same latch, and that in every
own strike the node sits at the level the list gives it when the pulse starts.

## How the runs are made

- One run folder per ngspice process (`runs/<deck>/` under the test's temporary folder),
  holding a `.spiceinit` with `set num_threads=1` and an `echo` line whose output the
  test requires (so a `.spiceinit` that was not read fails the run); ngspice runs with
  that folder as its working folder. At most 4 ngspice processes at a time:
  `OMEN_STRIKE_TEST_JOBS`, else the core count, capped at 4.
- The own decks read a section file that `common.py` (`own_section_lib`) writes from the
  kit's library: the section `tt`, every line in order and every include made absolute, but
  of the corner file `corners/tt.spice` only its four includes of the special FETs (its other
  includes are the kit's legacy discrete models, RF, vpp caps, SONOS and SRAM, which no cell
  uses). Parsing those took about 8 s of each ngspice process (2026-12-18). It is the checks'
  own code, written apart from the bench's `omen_strike/decks/models.py`;
  `test_own_section_gives_the_kits_whole_library_results` runs a deck of the cells' three
  device kinds with it and with the kit's whole library and requires the same
  measurements. Until 2026-12-18 the own decks read the kit's whole library.
- Loading the model library is paid once per ngspice process, so several
  copies of the cell share one deck: strike decks of at most 9 copies, timing decks of
  at most 4 copies of one model set and view (each copy has its own clock, data source
  and load; the supplies are shared ideal sources). Decks are started longest first.
- Conditions: corner nominal, model section `tt` of the model library of the row's model
  set (bench specification, section 3.1a: `continuous` = `libs.tech/combined/sky130.lib.spice`,
  `discrete` = `libs.tech/ngspice/sky130.lib.spice`), 1.8 V, 25 C, `reltol=1e-3
  abstol=1e-12 vntol=1e-6 chgtol=1e-14`, `minbreak=1e-15` (with ngspice's default a run
  of 2026-12-17 stopped at a PWL corner of D with "Timestep too small", timestep
  2.5e-24 s). ngspice's default compatibility mode (the bench sets `ngbehavior=hsa`; one
  batch run of the bench's own pin-capacitance deck with and without `hsa` gave the same
  charges to the six digits printed).
- Timing copy (`timing_copy.sp`): the clock is a linear 0-100 % ramp whose length is the
  table's input transition x `slew_derate_from_library` / ((slew_upper - slew_lower)/100)
  from the header of the Liberty being checked (the kit's for deck sanity, the written
  one for the written tables); clock 50 % crossings rising at H, 3H, 5H with
  H = 3 ns + the ramp + 20 ns/pF x load; D rises at 1.5H and falls at 3.5H, 1.5H before
  the edges at 3H (Q rises) and 5H (Q falls); Q loaded by the table's load. Delay = the
  clock's input-threshold crossing to Q's output-threshold crossing; transition = time
  between Q's slew thresholds / `slew_derate_from_library`. Largest step 0.5 ps below
  5 fF of load, 2 ps above: at 0.0005 pF a 2 ps step put the fastest transitions (plain
  view, 11 ps) up to 1.1 % high; 0.5 ps and 0.25 ps agree within 0.063 % on every delay
  and transition of six points at 0.0005 and 0.002 pF (runs of 2026-12-17).
- Pin capacitance copy (`pincap.sp`), made the way the written entry says it was measured
  (`omen_strike/report/lib.py` `pin_caps_pf`, `omen_strike/timing.py` `measure_point`):
  at the written table's least input transition and least load; C = charge the source
  gives over an edge / 1.8 V. CLK: its rising edge at which Q rises, from the start of
  the ramp to 100 ps after its end. D: the mean of its rising and falling edge, 300 ps
  from the start of each 50 ps edge, which starts at CLK's falling 50 % crossing. Q is
  checked to rise at that clock edge. The own windows start at the start of the ramp or
  edge; the bench's start 5 ps before it (since commit f4e011c). The CLK charge moved by
  less than 0.05 % between largest steps of 1 ps and 0.25 ps. The copy asks for a 1 ps
  largest step, but it shares a deck with the copies of the least loads and so runs at
  their 0.5 ps (in the run below, one deck with the deck-sanity and the written copies at
  (0.01 ns, 0.0005 pF)).
- Strike copy (`strike_copy.sp`, bench specification, sections 5.1 to 5.4): EXP source
  with TD1 = TD2 = t0, tau 5 ps and 50 ps, amplitude Q / 45 ps; 4 ns clock with 50 ps
  ramps, 2 fF on Q, D held at the stored value; t0 = 7 ns (CLK high) for a strike in the
  phase where CLK is high, 9 ns otherwise; the node list's opaque level decides which
  phase that is; direction from the node list's level (push into a node at 0, pull out
  of a node at 1); Q read at the 50 % crossing of the clock edge at 10 ns; a 0 V source
  in series measures the charge that went in. Largest step 1 ps (a 2 ps step put the
  injected charge up to 0.32 % off, close to the 0.5 % limit).

## Checks and tolerances

Each comparison is a function returning a list of problems, at most one per item. A
missing file, tool, report key or measurement, a garbled line, a failed run or a Liberty
liberty-parser cannot read raises an error: the test fails, it is never skipped.

### Figures of `report --format json`

| reported figure | independent run | tolerance |
|---|---|---|
| `strikes` Qcrit (`qcrit_fc`) of 9 upset rows: the worst; per latch and stored state the least and the greatest; the least in a transparent phase | own strikes at 0.97 x and 1.03 x the figure, own extraction and node list: no upset, then upset | 3 % each side |
| charge of every own strike | `.meas INTEG` of the series source against the set charge | 0.5 % (bench specification, section 9) |
| `strikes` rows "no upset up to 200 fC" (the first per latch: 2 rows) | own strike at 200 fC: no upset | - |
| `strikes` node and latch | own node list: each node x state x phase once, same latch | exact |
| `worst` | the upset strike of least Qcrit per cell, corner, view; not the greatest | exact |
| `deck_sanity` coverage | per model set and view: 9 points, 3 transitions x 3 loads, the kit table's four corners among them, 4 rows per point; both views | exact |
| `deck_sanity` `table_ns` (all 72 rows) | the kit's tt Liberty at that grid point, read here, in the header's units | 1e-9 relative |
| `deck_sanity` `measured_ns` (all 72 rows: 9 points x 2 views x delay/transition x rise/fall) | own timing copy at that point, in that view (extracted: own extraction; plain: the kit's subckt) | 1 % |
| `deck_sanity` `error` | equal to (measured - table) / table of its own row (1e-9), and within 1 % x measured/table of the own (measured - table) / table | as stated |
| `deck_sanity_summary` `points`, `median_abs_error`, `signed_median_error` | the medians of the row's 9 delay rows' errors (1e-9); the medians of the own errors, within 1 % x the greatest own measured/table of the 9 points | as stated |
| `deck_sanity_summary` `limit`, `met` | 0.10 extracted, 0.25 plain (bench specification, section 9); met against the own median; an own median within the tolerance of the limit is undecided, a failure | exact |

### Entries of the written Liberty (`report --format lib`)

| entry | independent run | tolerance |
|---|---|---|
| `cell_rise`, `cell_fall` at 5 of the 25 grid points (least transition and least load; greatest transition and greatest load; (0.04 ns, 0.03 pF), (0.15 ns, 0.008 pF), (0.5 ns, 0.002 pF)) | own timing copies at those points, own extraction, the written header's thresholds | 1 % |
| `rise_transition`, `fall_transition` at the same 5 points | the same runs | 1 % |
| pin `capacitance` of CLK and D | own pin capacitance copy | 2 % (CLK and D differ by 12.7 % in the own run, so a swap is caught) |
| `omen_qcrit_min_fc`, `omen_qcrit_node`, `omen_qcrit_corner` | the JSON report's strikes and worst (whose Qcrit the own strikes check) | 1e-9 relative |
| ff `clocked_on`, `next_state`; pin Q `function`; arc `timing_type`, `timing_sense` | Q levels at 1.9H, 2.9H, 3.9H, 4.9H, 5.9H of the own timing copy at the least point (below 20 % or above 80 % of 1.8 V, at least 4 compared with what the ff group predicts), Q rising and falling within half a period after rising CLK edges; pin Q `function` equal to the ff group's state name | exact |
| header thresholds and `slew_derate_from_library` | the kit's header (the own decks for the written tables use the written header) | 1e-9 relative |
| `time_unit`, `capacitive_load_unit` | parsed and applied to every index, value and capacitance compared above | via those checks |
| `nom_voltage`, `nom_temperature`, `voltage_unit`, the default operating conditions (voltage, temperature) | the own runs' 1.8 V, 25 C, volts | 1e-9 relative; `voltage_unit` exact ("1V") |
| `omen_pulse_tau_rise_ps`, `omen_pulse_tau_fall_ps` | 5 and 50 ps (bench specification, section 5.1), those of the own strikes | 1e-9 relative |
| cell `area` | the kit's tt Liberty | 1e-9 relative |
| pin `direction` of CLK, D and Q; CLK `clock` | the kit's tt Liberty | exact |

### Planted figures

Tests plant wrong figures in a copy of the report or of the written Liberty and see each
rejected: the figure times 2, rise and fall swapped (or the two stored states), and the
least taken for the greatest (or the greatest for the least), where the kind has them;
and, for most kinds, one wrong item among several, which must give exactly one problem
more, naming it. What is planted:

- Qcrit: the worst row's Qcrit times 2, the other stored state's Qcrit, the run's
  greatest Qcrit (all upset at 0.97 x in own runs made for these plants: rejected); the
  worst row doubled among the other checked rows (one problem); a "no upset up to
  200 fC" claim on the worst row (it upsets at 200 fC), alone and among the real ones.
- `worst`: the greatest Qcrit, twice the figure, the other stored state.
- strikes' latches: all swapped; one swapped, one row gone, one row twice (one problem
  each).
- `deck_sanity`: every row's `measured_ns`, `table_ns` or `error` doubled; rise and fall
  swapped; the greatest input transition's rows given for the least and the other way;
  one row's `measured_ns`, `table_ns` or `error` wrong among all (one problem, naming the
  row); a row dropped or a view removed (coverage).
- `deck_sanity_summary`: `median_abs_error` doubled, rise and fall swapped, a median
  replaced by the least absolute error, `met` flipped, a row missing, one row's signed
  median wrong (one problem).
- written tables: `time_unit` "2ns", every table value doubled, the load index reversed,
  `cell_rise`/`cell_fall` and `rise_transition`/`fall_transition` swapped; one
  `cell_fall` value doubled (one problem, naming it).
- pin capacitance: the capacitance unit doubled, CLK and D swapped, the lesser
  capacitance given to the greater pin; D alone doubled (one problem).
- header: `slew_derate_from_library` doubled, the rise slew thresholds lower and upper
  swapped, the fall's upper threshold given the lower's value, `time_unit` garbled.
- ff and arc: `falling_edge`, `clocked_on` "!CLK", `next_state` "!D", `positive_unate`,
  Q `function` "IQ_N"; one Q level of the run changed (one problem).
- Qcrit attributes: `omen_qcrit_min_fc` doubled or given the greatest Qcrit, the stored
  states swapped in `omen_qcrit_node`, one of its items doubled (one problem), the
  attribute removed.
- other entries: `nom_voltage` doubled, the pulse time constants swapped, the operating
  temperature -40 C, `area` doubled, D given as an output.

Synthetic cases run each gate on both sides of its limit: just inside and just outside
(0.999 x and 1.001 x the limit) for the 1 % and 2 % relative gates, a deck-sanity row's
measured figure and the summary medians (synthetic reports of 9 points per view);
0.499 % and 0.501 % off, and a charge of the wrong sign, for the charge limit; for the
Qcrit margins, an upset at 0.97 x (too high), no upset at 1.03 x (too low) and strikes
not at 0.97 x or 1.03 x; an own median within the bound of the limit (undecided, a
failure). Missing or garbled inputs (deck template, a deck ngspice rejects, measurement,
netlist, node list, Liberty text, Liberty header, unit, table, template variables, Magic
layout and script, `OMEN_STRIKE_TEST_JOBS`) raise an error naming what is wrong.

## One run (2026-12-17)

Command, from the repository root, with `OMEN_STRIKE_TEST_CACHE` set to a copy of a
results store, so that the measure of the `measured` fixture takes every strike and
timing point from it (the run added no strike, deck-sanity or timing record to the
store), and with `-p no:cacheprovider --basetemp=<a scratch folder>` added to keep the
run folders. In that store the deck-sanity and timing records come from a measure of
2026-12-17 whose deck files carry the time-point comb of commit f4e011c, and the strike
records from an earlier measure whose strike decks have the same cache keys (deck
text, files read, options). A rerun of the written grid's least point (0.01 ns,
0.0005 pF, extracted view) with the code of this run and no cache gave the stored
record's pin charges and timing values to every digit.

    OMEN_STRIKE_TEST_CACHE=<that results.sqlite> OMEN_STRIKE_TEST_JOBS=2 python -m pytest -q tests/test_independent.py

Code: HEAD 19dc8e9, which differs from f4e011c in README.md and unmet.toml only (the
product code and this module are those of f4e011c; the working tree differed from HEAD
in README.md only). ngspice-45, Magic 8.3.629, liberty-parser 0.0.29.

Result: 47 passed in 279 s (4 min 39 s wall). The `measured` fixture (measure from the
store and baseline save, 2 jobs) took about 16 s and the `product` fixture (the two
reports) about 10 s, both from the times of their folders. This module's own runs took
249 s: Magic 0.8 s, 11 ngspice processes (3 strike decks of 9 copies, 8 timing decks of
3 copies) 247 s wall at 2 at a time, 477 s summed over the processes (longest deck
78 s); the machine's other cores ran another long job. The same command with
`OMEN_STRIKE_TEST_JOBS=8` (4 ngspice processes at a time, the module's cap; the measure
at 8 jobs) gave 47 passed in 155 s on 2026-12-17; its split into fixtures and own runs
was not recorded.

The own figures below equal those of the run before the fix to the digits shown (same
decks, same tools); the reported figures are those of the fixed product.

### Qcrit (extracted view, nominal, continuous)

Q at the sampling edge, upset or not, and the injected charge (fC; negative = pulled
out) of each own strike, with the charge it was set to in brackets.

| latch | node | state | phase | reported fC | 0.97 x: Q (V), upset, injected (set) | 1.03 x: Q (V), upset, injected (set) |
|---|---|---|---|---|---|---|
| slave (worst) | a_891_413# | 1 | opaque | 8.734375 | 1.800, no, -8.4765 (8.4723) | 0.000, yes, -9.0009 (8.9964) |
| master | a_466_413# | 0 | opaque | 9.125 | 0.000, no, -8.8556 (8.8513) | 1.800, yes, -9.4034 (9.3987) |
| master | a_634_159# | 0 | opaque | 34.625 | 0.000, no, 33.6029 (33.5862) | 1.800, yes, 35.6814 (35.6638) |
| master | a_466_413# | 1 | opaque | 14.40625 | 1.800, no, 13.9810 (13.9741) | 0.000, yes, 14.8458 (14.8384) |
| master | a_634_159# | 1 | transparent | 102.75 | 1.800, no, -99.7169 (99.6675) | 0.000, yes, -105.8850 (105.8325) |
| slave | a_891_413# | 0 | opaque | 14.8125 | 0.000, no, 14.3752 (14.3681) | 1.800, yes, 15.2644 (15.2569) |
| slave | a_1059_315# | 0 | opaque | 29.4375 | 0.000, no, -28.5685 (28.5544) | 1.800, yes, -30.3356 (30.3206) |
| slave | a_1059_315# | 1 | opaque | 34.25 | 1.800, no, 33.2390 (33.2225) | 0.000, yes, 35.2950 (35.2775) |
| slave | a_891_413# | 1 | transparent | 26.1875 | 1.800, no, -25.4145 (25.4019) | 0.000, yes, -26.9865 (26.9731) |

The injected charge was within 0.05 % of the set charge in every strike above. Signs
follow the node list: a_466_413# and a_1059_315# hold not Q, so they are pulled out in
state 0 and pushed into in state 1 (the version of this table written before the fix
had these four rows' signs the other way round; the runs' figures were the same). At
200 fC, master a_466_413# state 0 transparent and slave a_1059_315# state 0 transparent
did not upset (Q 0.000 V). Planted on the worst row: 2 x Qcrit (17.47 fC), the other
stored state's Qcrit (14.81 fC) and the run's greatest Qcrit (102.75 fC) all upset at
0.97 x; a "no upset up to 200 fC" claim on it upsets at 200 fC: all rejected.

### Deck sanity (continuous model set; ns)

"own error" = (own measured - kit table) / kit table; the reported `measured_ns` with its
difference from the own figure in brackets. Every `table_ns` equalled the own reading of
the kit's table.

Delay:

| view | tr (ns) | load (pF) | rise: table | own | reported | own error | fall: table | own | reported | own error |
|---|---|---|---|---|---|---|---|---|---|---|
| extracted | 0.01 | 0.0005 | 0.2692 | 0.2720 | 0.2719 (-0.00%) | +1.0% | 0.2652 | 0.2870 | 0.2870 (-0.00%) | +8.2% |
| extracted | 0.01 | 0.00900162 | 0.3280 | 0.3387 | 0.3387 (+0.01%) | +3.2% | 0.3041 | 0.3259 | 0.3260 (+0.01%) | +7.2% |
| extracted | 0.01 | 0.162058 | 1.3109 | 1.4675 | 1.4676 (+0.00%) | +11.9% | 0.8185 | 0.8207 | 0.8208 (+0.00%) | +0.3% |
| extracted | 0.122474 | 0.0005 | 0.3109 | 0.3130 | 0.3129 (-0.00%) | +0.7% | 0.3067 | 0.3273 | 0.3273 (-0.00%) | +6.7% |
| extracted | 0.122474 | 0.00900162 | 0.3697 | 0.3797 | 0.3797 (-0.00%) | +2.7% | 0.3455 | 0.3663 | 0.3663 (-0.00%) | +6.0% |
| extracted | 0.122474 | 0.162058 | 1.3506 | 1.5085 | 1.5086 (+0.00%) | +11.7% | 0.8597 | 0.8611 | 0.8611 (-0.00%) | +0.2% |
| extracted | 1.5 | 0.0005 | 0.5228 | 0.4939 | 0.4939 (-0.00%) | -5.5% | 0.5034 | 0.4991 | 0.4991 (+0.00%) | -0.8% |
| extracted | 1.5 | 0.00900162 | 0.5816 | 0.5607 | 0.5607 (-0.00%) | -3.6% | 0.5422 | 0.5382 | 0.5381 (-0.01%) | -0.7% |
| extracted | 1.5 | 0.162058 | 1.5599 | 1.6896 | 1.6895 (-0.00%) | +8.3% | 1.0554 | 1.0330 | 1.0329 (-0.00%) | -2.1% |
| plain | 0.01 | 0.0005 | 0.2692 | 0.1680 | 0.1680 (-0.00%) | -37.6% | 0.2652 | 0.1501 | 0.1501 (-0.00%) | -43.4% |
| plain | 0.01 | 0.00900162 | 0.3280 | 0.2348 | 0.2348 (+0.00%) | -28.4% | 0.3041 | 0.1872 | 0.1872 (+0.00%) | -38.5% |
| plain | 0.01 | 0.162058 | 1.3109 | 1.3628 | 1.3628 (+0.00%) | +4.0% | 0.8185 | 0.6801 | 0.6802 (+0.00%) | -16.9% |
| plain | 0.122474 | 0.0005 | 0.3109 | 0.2039 | 0.2039 (-0.00%) | -34.4% | 0.3067 | 0.1852 | 0.1852 (-0.00%) | -39.6% |
| plain | 0.122474 | 0.00900162 | 0.3697 | 0.2707 | 0.2707 (-0.01%) | -26.8% | 0.3455 | 0.2223 | 0.2223 (-0.01%) | -35.7% |
| plain | 0.122474 | 0.162058 | 1.3506 | 1.3988 | 1.3988 (-0.00%) | +3.6% | 0.8597 | 0.7153 | 0.7153 (-0.00%) | -16.8% |
| plain | 1.5 | 0.0005 | 0.5228 | 0.2866 | 0.2866 (-0.01%) | -45.2% | 0.5034 | 0.2540 | 0.2540 (-0.01%) | -49.5% |
| plain | 1.5 | 0.00900162 | 0.5816 | 0.3534 | 0.3534 (-0.01%) | -39.2% | 0.5422 | 0.2911 | 0.2911 (-0.01%) | -46.3% |
| plain | 1.5 | 0.162058 | 1.5599 | 1.4816 | 1.4816 (-0.00%) | -5.0% | 1.0554 | 0.7841 | 0.7841 (-0.00%) | -25.7% |

Transition:

| view | tr (ns) | load (pF) | rise: table | own | reported | own error | fall: table | own | reported | own error |
|---|---|---|---|---|---|---|---|---|---|---|
| extracted | 0.01 | 0.0005 | 0.0234 | 0.0255 | 0.0255 (+0.00%) | +8.9% | 0.0170 | 0.0182 | 0.0182 (-0.00%) | +7.2% |
| extracted | 0.01 | 0.00900162 | 0.0964 | 0.1108 | 0.1108 (-0.00%) | +14.9% | 0.0533 | 0.0525 | 0.0524 (-0.05%) | -1.6% |
| extracted | 0.01 | 0.162058 | 1.4975 | 1.7152 | 1.7152 (+0.00%) | +14.5% | 0.7291 | 0.6921 | 0.6921 (+0.00%) | -5.1% |
| extracted | 0.122474 | 0.0005 | 0.0234 | 0.0255 | 0.0255 (+0.01%) | +9.3% | 0.0170 | 0.0182 | 0.0182 (-0.00%) | +7.1% |
| extracted | 0.122474 | 0.00900162 | 0.0964 | 0.1108 | 0.1108 (-0.01%) | +14.9% | 0.0533 | 0.0525 | 0.0524 (-0.06%) | -1.5% |
| extracted | 0.122474 | 0.162058 | 1.4969 | 1.7152 | 1.7152 (+0.00%) | +14.6% | 0.7331 | 0.6921 | 0.6921 (+0.00%) | -5.6% |
| extracted | 1.5 | 0.0005 | 0.0236 | 0.0257 | 0.0257 (-0.01%) | +8.8% | 0.0170 | 0.0183 | 0.0183 (-0.00%) | +7.5% |
| extracted | 1.5 | 0.00900162 | 0.0965 | 0.1109 | 0.1109 (-0.00%) | +14.9% | 0.0534 | 0.0525 | 0.0524 (-0.06%) | -1.7% |
| extracted | 1.5 | 0.162058 | 1.4920 | 1.7152 | 1.7152 (+0.00%) | +15.0% | 0.7218 | 0.6921 | 0.6921 (+0.00%) | -4.1% |
| plain | 0.01 | 0.0005 | 0.0234 | 0.0147 | 0.0147 (-0.02%) | -37.3% | 0.0170 | 0.0108 | 0.0108 (-0.04%) | -36.6% |
| plain | 0.01 | 0.00900162 | 0.0964 | 0.1014 | 0.1014 (-0.01%) | +5.2% | 0.0533 | 0.0452 | 0.0451 (-0.06%) | -15.2% |
| plain | 0.01 | 0.162058 | 1.4975 | 1.7063 | 1.7063 (+0.00%) | +13.9% | 0.7291 | 0.6882 | 0.6882 (-0.00%) | -5.6% |
| plain | 0.122474 | 0.0005 | 0.0234 | 0.0147 | 0.0147 (+0.01%) | -37.1% | 0.0170 | 0.0108 | 0.0108 (-0.00%) | -36.7% |
| plain | 0.122474 | 0.00900162 | 0.0964 | 0.1014 | 0.1014 (-0.01%) | +5.2% | 0.0533 | 0.0452 | 0.0451 (-0.05%) | -15.2% |
| plain | 0.122474 | 0.162058 | 1.4969 | 1.7063 | 1.7063 (+0.00%) | +14.0% | 0.7331 | 0.6882 | 0.6882 (+0.00%) | -6.1% |
| plain | 1.5 | 0.0005 | 0.0236 | 0.0148 | 0.0148 (+0.01%) | -37.5% | 0.0170 | 0.0108 | 0.0108 (-0.02%) | -36.5% |
| plain | 1.5 | 0.00900162 | 0.0965 | 0.1014 | 0.1014 (-0.01%) | +5.1% | 0.0534 | 0.0452 | 0.0451 (-0.03%) | -15.4% |
| plain | 1.5 | 0.162058 | 1.4920 | 1.7063 | 1.7063 (+0.00%) | +14.4% | 0.7218 | 0.6882 | 0.6882 (+0.00%) | -4.6% |

The reported delays are within 0.013 % of the own figures and the reported transitions
within 0.063 % (at 0.0005 pF within 0.04 %), all 72 rows inside the 1 % tolerance.

Summary (9 delay points each; limits of bench specification, section 9):

| view | edge | own median abs error | reported | own signed median | reported | limit | reported met |
|---|---|---|---|---|---|---|---|
| extracted | fall | 2.12% | 2.13% | +0.28% | +0.28% | 0.10 | true |
| extracted | rise | 3.60% | 3.61% | +2.70% | +2.69% | 0.10 | true |
| plain | fall | 38.45% | 38.45% | -38.45% | -38.45% | 0.25 | false |
| plain | rise | 28.43% | 28.43% | -28.43% | -28.43% | 0.25 | false |

All four summary rows agree with the own figures, verdicts included (the plain view's
miss of its 25 % limit is the bench's figure, on its list of unmet figures; the own runs
give the same miss). All four carry `gated: true` (see "Found", item 3).

### Written Liberty

Tables (ns; difference = (written - own) / own):

| point | tr (ns) | load (pF) | cell_rise own / written | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| least | 0.01 | 0.0005 | 0.27195 / 0.27195 (-0.00%) | 0.28698 / 0.28698 (-0.00%) | 0.02553 / 0.02553 (+0.00%) | 0.01824 / 0.01824 (-0.00%) |
| inner | 0.04 | 0.03 | 0.50579 / 0.50579 (+0.00%) | 0.40723 / 0.40722 (-0.00%) | 0.33044 / 0.33044 (-0.00%) | 0.13641 / 0.13640 (-0.00%) |
| inner | 0.15 | 0.008 | 0.38150 / 0.38148 (-0.00%) | 0.37164 / 0.37162 (-0.01%) | 0.10045 / 0.10045 (-0.00%) | 0.04859 / 0.04856 (-0.05%) |
| inner | 0.5 | 0.002 | 0.41275 / 0.41273 (-0.01%) | 0.42034 / 0.42032 (-0.01%) | 0.03974 / 0.03974 (-0.00%) | 0.02487 / 0.02487 (-0.01%) |
| greatest | 1.5 | 0.12 | 1.37998 / 1.37997 (-0.00%) | 0.89790 / 0.89787 (-0.00%) | 1.27409 / 1.27409 (+0.00%) | 0.51446 / 0.51446 (+0.00%) |

Pin capacitance (pF): CLK own 0.0020186, written 0.0020198 (+0.06 %); D own 0.0017912,
written 0.0017921 (+0.05 %). CLK and D differ by 12.70 % in the own run.

Header thresholds and derating equal the kit's; the ff group, pin Q function,
timing_type, timing_sense, the Qcrit attributes and the other entries listed above
agreed.

## Found

1. Output transitions at the least loads: found by this module and fixed in the product
   (commit f4e011c).
   Before (the run of 2026-12-17 before the fix, a fresh measure at 2 jobs, 44 passed and
   3 failed): the reported transitions at 0.0005 pF were 3.8 % to 28 % above the own
   figures (extracted view up to +11.6 %, plain view up to +28 %), and 0.85 % to 1.34 %
   above at 0.009 pF (fall); the written `rise_transition`/`fall_transition` were
   +6.75 %/+10.47 % at (0.01 ns, 0.0005 pF), +2.31 %/+3.41 % at (0.5 ns, 0.002 pF) and
   fall +1.61 % at (0.15 ns, 0.008 pF). Delays agreed within 0.31 % everywhere. The own
   figures change by less than 0.07 % between largest steps of 0.5 and 0.25 ps. A batch
   run of the own deck with a largest step of 10 ps (the bench's default option set) gave
   27.26 ps and 20.15 ps at (0.01 ns, 0.0005 pF), the bench's figures to four digits, so
   the bench's 10 ps step on Q edges of 11 to 25 ps was the likely cause.
   The fix (omen_strike/decks/deck.py): every timing deck of the bench (deck-sanity,
   written-grid and off-grid points, all made by `sanity_deck`) carries a time-point
   comb, every 1 ps from just before each measured clock edge to 1 ns after its 50 %
   point and every 2 ps to 3 ns, and every 1 ps through each data edge; the option set's
   10 ps largest step is kept elsewhere.
   After (the run above): the reported transitions are within 0.063 % of the own figures
   at every deck-sanity point (within 0.04 % at 0.0005 pF) and the written transitions
   within 0.05 % at the five points; the reported delays are within 0.013 %, the written
   ones within 0.01 %.
2. CLK pin capacitance: found by this module and fixed in the product (commit f4e011c).
   Before (the same run before the fix): written 1.9643 fF, own 2.0186 fF (-2.69 %,
   beyond 2 %); D agreed (+0.03 %). The own value hardly depends on the step (1 ps and
   0.25 ps within 0.05 %). In batch runs of the bench's own deck for that point (the
   deck file in its workspace) at a 10 ps largest step, `.meas INTEG` over the bench's
   window gave 3.47 fC when started at the ramp start and 3.63 fC when started 0.07 ps
   earlier, with no current flowing before the ramp: a 10 ps step did not resolve the
   16.7 ps ramp at the window's start.
   The fix: the comb of item 1 puts time points through the clock's ramp, and the charge
   windows start 5 ps before the ramp or data edge (omen_strike/timing.py).
   After (the run above): CLK written 2.0198 fF, own 2.0186 fF (+0.06 %); D written
   1.7921 fF, own 1.7912 fF (+0.05 %).
3. The `deck_sanity_summary` rows of the continuous model set carry `gated: true`, while
   bench specification, section 3.1a gates deck sanity on the discrete set and reports
   the continuous set's errors beside it. The test does not compare `gated`. The bench's
   list of unmet figures (unmet.toml, also in the report's `unmet`) carries the row
   "model sets continuous and discrete (section 3.1a): deck sanity gated under the
   discrete set", which says that this release runs every measurement, deck sanity
   included, with the continuous set and gates deck sanity on the continuous set's
   figures.

## Not checked

- The model set `discrete`: the report held no such row; the checks map it to
  `libs.tech/ngspice/sky130.lib.spice`, but no deck of that set was run.
- Other cells and corners: dfxtp_1, the four cells of "Four more flip-flops" and the
  three of "Two latches and the clock gate", at nominal only.
- Strikes: 9 of the 10 upset rows of the extracted view are checked (not master
  a_634_159# state 1 opaque, 26.0 fC) and 2 of the 6 "no upset up to 200 fC" rows.
  `bracket_fc`, `transients` and `run` are not checked; the plain view has no strikes
  in the report.
- The written tables at 20 of their 25 grid points; the report's `written_liberty` rows
  (the bench's own comparison of its tables with its runs off the grid).
- The report keys `tool`, `version`, `pulse`, `unmet`, `runs` (kit hashes), the
  `deck_sanity` `run` field and the summary's `gated` and `reason`; the md and csv
  reports.
- The bench's extraction is not compared with the own one; only the own one is used.
- The bench's decks, its time-point comb and its charge windows are not read; only the
  figures they give are compared.
- Rise and fall thresholds of the kit's header are equal, so a rise/fall swap of the
  written header's thresholds cannot be seen.
- Runs at other step sizes: the own decks ran at the steps given above only; the step
  comparisons quoted in this document (0.5 and 0.25 ps, 1 and 0.25 ps, 2 ps, 10 ps) are
  from runs of 2026-12-17 outside this module.
- The whole test suite's run time: only this module was run. Its own runs add 249 s at
  2 processes to the shared `measured` fixture.

## Four more flip-flops

sky130_fd_sc_hd__dfrtp_4, dfbbn_1, sdfxtp_1 and edfxtp_1 (bench specification, section
2), at corner nominal, extracted view, continuous model set, from `report --format json`
of the five-cell workspace. Their written Liberty entries are not checked here.

### Inputs and conditions

- Extraction: the same script as for dfxtp_1 (`extract_cell.tcl`), one Magic run per
  cell (about 1 s each). A test checks each netlist as for dfxtp_1: the kit's ports, the
  kit netlist's device count (34, 40, 32, 34), ad/as/pd/ps on every device, wiring
  capacitors, no resistor.
- Node lists: `tests/cases/independent/<cell>_storage_nodes.toml` (dfrtp_4, dfbbn_1,
  sdfxtp_1, edfxtp_1), labelled by reading the kit netlist; each file gives the devices
  read. `opaque_while_clk` is the level of the cell's clock pin (CLK_N for dfbbn_1) at
  which the latch holds:

  | cell | master (opaque while) | slave (opaque while) | Q |
  |---|---|---|---|
  | dfrtp_4 | a_543_47# (not Q), a_761_289# (Q); CLK = 1; feedback a clocked NAND of a_761_289# and RESET_B | a_1108_47# (Q), a_1283_21# (not Q; NAND of a_1108_47# and RESET_B); CLK = 0 | not a_1283_21# |
  | dfbbn_1 | a_473_413# (not Q), a_647_21# (Q; OAI of a_473_413#, a_941_21# = not RESET_B, SET_B); CLK_N = 0 | a_1256_413# (not Q), a_1415_315# (Q; the same OAI); CLK_N = 1 | a_1415_315# through two inverters; Q_N its inverse |
  | sdfxtp_1 | a_933_413# (not Q), a_1092_183# (Q); CLK = 1 | a_1349_413# (Q), a_1520_315# (not Q); CLK = 0 | not a_1520_315# |
  | edfxtp_1 | a_986_413# (not Q), a_1150_159# (Q); CLK = 1 | a_1591_413# (not Q), a_791_264# (Q); CLK = 0 | not a_1591_413# |

- Test conditions (`CellCase` of tests/independent/cells.py, the checks' own reading of
  bench specification, section 5.2, not the product's configuration): D at the stored
  value; DE = 1 (edfxtp_1), SCE = 0 (sdfxtp_1), RESET_B = 1 (dfrtp_4, dfbbn_1), SET_B = 1 (dfbbn_1);
  SCD (sdfxtp_1) at the complement of D; 2 fF on every output, Q_N of dfbbn_1 included
  (in the timing runs Q carries the table's load, Q_N 2 fF); dfbbn_1's active edge is the
  falling edge of CLK_N. A test checks these against the kit: every input pin of the kit
  netlist has a source, and the kit's Liberty clocks each ff group on that edge.
- Arcs and kit tables (read with liberty-parser): the clock arc (pin Q's timing group
  related to the clock pin of timing_type rising_edge, falling_edge for dfbbn_1; four
  tables), RESET_B->Q of dfrtp_4 and dfbbn_1 (timing_type clear; cell_fall,
  fall_transition) and SET_B->Q of dfbbn_1 (timing_type preset; cell_rise,
  rise_transition; the group's cell_fall, with RESET_B held active, is outside the
  conditions of section 5.2 and is not compared).

### How the runs are made

One deck per cell for its strikes and one per cell and arc for its deck-sanity points:
11 ngspice processes. Each deck holds one copy of the cell; its `.control` block runs one
transient per strike or point in turn, each after `alter` lines that set every source
the run uses (clock, D, the complement pin, the asynchronous pin, the strike sources) and
the load, so that the model library loads once per deck. Each run's `meas` lines print
its figures; the block ends with an `echo` line that the test requires, and any line
with "error" or "failed", a missing or repeated figure fails the deck. Run folders,
`.spiceinit` and the process count as for dfxtp_1; decks are started strikes first (they
need no kit table), then the timing decks longest first.

- Strikes (`strike_run.sp`): a 4 ns clock with 50 ps ramps whose active edges cross 50 %
  at 0.5 ns (the initialising edge) and 4.5 ns (the sampling edge: Q is read at its 50 %
  crossing); the clock is at its active level from 0.5 to 2.5 ns and idle from 2.5 to
  4.5 ns; t0 = 1.5 ns or 3.5 ns, the middle of the phase in which the node's latch is
  opaque or transparent; EXP source of bench specification, section 5.1 (positive
  amplitude pushes into the node, negative pulls out), a 0 V source in series for the
  charge; 1 ps largest step, transient to 4.7 ns. The deck of dfxtp_1 clocks at 2, 6,
  10 ns; both strike in the middle of a phase with the cell settled since its last edge.
- Clock arc (`clock_arc_run.sp`): an initialising active edge (50 ps ramps) at 0.2 ns
  with D = 0 (Q = 0); D rises; edge A with the table's ramp (the full ramp from the
  header's slew thresholds and derating, as for dfxtp_1) 1 ns or more after D (Q rises);
  the clock returns to its idle level once Q has settled, D falls, edge B 1 ns later
  (Q falls). Delay from the clock's input-threshold crossing (rise, fall for CLK_N) to
  Q's output-threshold crossing; transition between Q's slew thresholds / derating.
- Asynchronous arcs (`async_arc_run.sp`): D at the level Q moves from (1 for RESET_B, 0
  for SET_B), an initialising active edge, the clock back at its idle level (CLK low,
  CLK_N high) for the rest of the run; the pin falls with the table's ramp (fall
  thresholds); delay from its input-threshold crossing to Q's output-threshold crossing.
  The clock's level matters: in runs of 2026-12-17 that held the clock at its active
  level instead, the transitions at 1.5 ns input transition moved by up to -39 %
  (dfrtp_4 RESET_B->Q, 0.0166 pF) and -22 % (dfbbn_1 SET_B->Q, 0.0005 pF), the delays
  by up to 3.3 %; the idle-level figures are the ones close to the kit's tables
  (dfrtp_4 at (1.5 ns, 0.0166 pF): kit 0.1154 ns, idle 0.1158 ns, active 0.0701 ns).
- Waits: each wait for Q to settle is 0.5 ns + the kit's delay + 3 x its transition at
  the point (the larger of Q's edges); every run reads Q before each measured edge and
  1 ps before its end and requires it within 1 % of vdd of the expected rail, so a wait
  that was too short fails the run, it is never read as a figure.
- Largest step: 1 ps where the kit's least output transition of the arc at the point is
  below 40 ps (the least loads), else 2 ps. Runs of 2026-12-17 made with 0.5 ps and 2 ps:
  every step halved (sdfxtp_1 CLK->Q and dfrtp_4 RESET_B->Q, 9 points each) moved no
  delay or transition by more than 0.047 % (0.023 % at the 0.5 ps points); every step
  doubled (sdfxtp_1 CLK->Q and dfbbn_1 CLK_N->Q) moved the transitions at the least loads
  (1 ps instead of 0.5 ps) by at most 0.092 % and their delays by at most 0.003 %; the
  rule was then set to 1 ps and 2 ps.

### Checks and tolerances

Tolerances as for dfxtp_1.

| reported figure | independent run | tolerance |
|---|---|---|
| `strikes`, per cell and stored state: the upset row of least Qcrit (8 rows) | own strikes at 0.97 x and 1.03 x: no upset, then upset | 3 % each side |
| charge of every own strike | `INTEG` of the series source against the set charge | 0.5 % |
| `strikes` node and latch, per cell | own node list: each node x state x phase once, same latch | exact |
| node level at t0 of every own strike | the node list's level for the stored state (push into 0, pull out of 1) | below 20 % / above 80 % of vdd |
| `deck_sanity` coverage, per cell and arc | per model set and view 9 points, 3 x 3 with the kit table's corners, a row per table of the arc (4 clock arc, 2 asynchronous arc); both views; every arc of the cell | exact |
| `deck_sanity` rows of the extracted view: `table_ns`, `measured_ns`, `error` | the kit's table of the row's arc; own run at that point; as for dfxtp_1 | 1e-9; 1 %; as for dfxtp_1 |
| `deck_sanity_summary` rows of the extracted view (per cell, arc, edge: 11 rows) | medians of the own errors; limit, verdict; undecided when the own median is within the bound of the limit | as for dfxtp_1 |

Planted, each rejected: per cell the least Qcrit times 2 (own strikes at 0.97 x and
1.03 x of it: upset at 0.97 x, too high) and the other state's least Qcrit halved (no
upset at 1.03 x, too low), and each planted among all 8 checked rows (exactly one problem
more, naming the row); the strikes' latches swapped, one row gone or twice, a row of one
cell's list given to another; every `measured_ns`, `table_ns` or `error` doubled, rise
and fall swapped, the greatest input transition's rows given for the least, dfbbn_1's
RESET_B->Q and SET_B->Q rows exchanged, the RESET_B->Q rows given to a CLK->Q arc (one
problem per moved row), a row dropped and an arc's rows removed (coverage), one row's
`measured_ns`, `table_ns` or `error` wrong among all (one problem more, naming cell,
arc and point); summary medians doubled, verdicts flipped, edges swapped, a row missing,
one signed median wrong (one problem more). Synthetic cases: an asynchronous arc's row
just inside and just outside 1 %, a rise row for a clear arc, a row of an arc the cell
has not, coverage with a row too many or too few; Q just inside and just outside 1 % of
vdd of its rail at each read; the step rule on both sides of 40 ps; a node list with
the wrong edge, clock pin, clock levels or partner; a `.control` output without its end
line, with an error or failed line, a repeated, missing or not finite figure.

### One run (2026-12-17)

The figures below are of that run, whose product placed its strikes one clock period
later than the product does now (in the phases after the second active edge; the
product's strikes now come after the first); `.ci/run` of the later code passed the same
checks (README.md, "CI run time").

The five-cell workspace: run 20261217T175411Z-290350 of the product's `measure --cells
<the five flip-flops> --corner nominal --jobs 2`, made by the `flops` fixture of
tests/conftest.py in a pytest session of this module with `OMEN_STRIKE_TEST_JOBS=2`
(working tree on commit 269a57a with the uncommitted changes of that afternoon). The
measure exited with status 1 (dfbbn_1 left out of the written Liberty: its extracted
CLK_N->Q rise median 12.3 % beyond 10 %), so that fixture failed and the tests of the four
cells errored in that session. The tests were then run by pytest on that workspace from
a copy of this module whose conftest hands `flops` (and `measured`) existing workspaces:

    OMEN_STRIKE_TEST_JOBS=2 python -m pytest -q test_independent.py -k "test_more_ or least_per_state"

19 tests: 18 passed, 1 failed (`test_more_deck_sanity_summary_agrees`, see "Found"
below), 175 s wall. The fixture took 167 s: 5.3 s for the four Magic runs and the decks,
162 s of ngspice wall at 2 processes (11 processes, 307 s summed, longest 41 s: dfbbn_1
CLK_N->Q; the four strike decks 21 to 29 s each); the kit's Liberty was read in the
background (no dfxtp_1 fixture in that session). In a session that runs the whole
module, the dfxtp_1 fixture reads the kit's Liberty first.

Qcrit (extracted view, nominal, continuous): per cell and stored state the reported
least Qcrit, and Q at the sampling edge, upset or not, and the injected charge (fC;
negative = pulled out) with the set charge in brackets:

| cell | latch | node | state | phase | reported fC | 0.97 x: Q (V), upset, injected (set) | 1.03 x: Q (V), upset, injected (set) |
|---|---|---|---|---|---|---|---|
| dfbbn_1 | master | a_473_413# | 0 | opaque | 9.671875 | -0.000, no, -9.3864 (9.3817) | 1.800, yes, -9.9670 (9.9620) |
| dfbbn_1 | master | a_473_413# | 1 | opaque | 16.09375 | 1.800, no, 15.6187 (15.6109) | -0.000, yes, 16.5848 (16.5766) |
| dfrtp_4 | master | a_543_47# | 0 | opaque | 9.5 | -0.000, no, -9.2196 (9.2150) | 1.800, yes, -9.7898 (9.7850) |
| dfrtp_4 | slave | a_1108_47# | 1 | opaque | 10.40625 | 1.800, no, -10.0991 (10.0941) | 0.000, yes, -10.7237 (10.7184) |
| edfxtp_1 | master | a_986_413# | 0 | opaque | 8.640625 | 0.000, no, -8.3856 (8.3814) | 1.800, yes, -8.9043 (8.8998) |
| edfxtp_1 | master | a_986_413# | 1 | opaque | 14.28125 | 1.800, no, 13.8597 (13.8528) | 0.000, yes, 14.7170 (14.7097) |
| sdfxtp_1 | master | a_933_413# | 0 | opaque | 9.078125 | -0.000, no, -8.8101 (8.8058) | 1.800, yes, -9.3551 (9.3505) |
| sdfxtp_1 | slave | a_1349_413# | 1 | opaque | 8.625 | 1.800, no, -8.3704 (8.3662) | -0.000, yes, -8.8882 (8.8838) |

Every injected charge was within 0.05 % of the set charge. Planted, all rejected: the
least Qcrit times 2 (dfbbn_1 19.34 fC, dfrtp_4 19.00 fC, edfxtp_1 17.28 fC, sdfxtp_1
17.25 fC: upset at 0.97 x) and the other state's least Qcrit halved (8.05, 5.20, 7.14,
4.54 fC: no upset at 1.03 x). The report's strikes named exactly the own node lists'
nodes, each in both states and phases with the same latch, and every own strike found
its node at the level the list gives it.

Deck sanity (extracted view, continuous; all 198 rows of the four cells): every
`table_ns` equalled the own reading of the kit's table of the row's arc; every
`measured_ns` was within 0.12 % of the own figure (delays: at most +0.119 %, edfxtp_1
CLK->Q fall at (0.01 ns, 0.0005 pF); transitions: at most +0.110 %, dfbbn_1 CLK_N->Q
fall at (1.5 ns, 0.0005 pF)). Loads of the 3 x 3 points: 0.0005 pF and, dfrtp_4 0.0166
and 0.551 pF, dfbbn_1 0.00918 and 0.168 pF, sdfxtp_1 0.00903 and 0.163 pF, edfxtp_1
0.00925 and 0.171 pF; input transitions 0.01, 0.122474 and 1.5 ns. Own error = (own -
kit table) / kit table:

| cell | arc | edge | own delay error, tr 0.01 ns (3 loads); 0.122 ns; 1.5 ns | own median abs / signed | reported median abs / signed, met | own transition error, least to greatest |
|---|---|---|---|---|---|---|
| dfbbn_1 | CLK_N->Q | fall | +5.9%, +5.5%, +0.6%; +5.5%, +5.1%, +0.6%; +9.5%, +9.1%, +4.4% | 5.46% / +5.46% | 5.45% / +5.45%, true | -6.4% to +9.5% |
| dfbbn_1 | CLK_N->Q | rise | +9.1%, +10.1%, +16.5%; +8.3%, +9.4%, +16.0%; +12.3%, +12.6%, +16.0% | 12.26% / +12.26% | 12.27% / +12.27%, false | +13.2% to +19.5% |
| dfbbn_1 | RESET_B->Q | fall | +2.7%, +2.4%, -1.9%; +2.5%, +2.2%, -1.6%; +7.8%, +7.3%, +2.6% | 2.50% / +2.50% | 2.50% / +2.50%, true | -5.6% to +7.7% |
| dfbbn_1 | SET_B->Q | rise | -8.3%, -4.7%, +12.7%; -7.3%, -4.2%, +12.2%; -6.4%, -5.2%, +6.7% | 6.74% / -4.74% | 6.74% / -4.71%, true | +3.0% to +18.9% |
| dfrtp_4 | CLK->Q | fall | +8.7%, +7.7%, +0.5%; +7.7%, +6.9%, +0.4%; +1.7%, +1.6%, -1.6% | 1.72% / +1.72% | 1.72% / +1.72%, true | -9.9% to +12.8% |
| dfrtp_4 | CLK->Q | rise | +3.7%, +2.5%, -0.6%; +3.2%, +2.2%, -0.7%; -2.8%, -3.0%, -2.4% | 2.48% / -0.62% | 2.54% / -0.61%, true | -2.5% to +4.5% |
| dfrtp_4 | RESET_B->Q | fall | +1.3%, +0.6%, -4.3%; +1.1%, +0.5%, -4.0%; +0.1%, -0.1%, -2.5% | 1.07% / +0.10% | 1.07% / +0.09%, true | -11.0% to +7.0% |
| edfxtp_1 | CLK->Q | fall | +4.7%, +4.9%, +2.7%; +3.9%, +4.2%, +2.5%; -2.6%, -1.5%, -0.2% | 2.66% / +2.66% | 2.74% / +2.74%, true | -1.5% to +10.5% |
| edfxtp_1 | CLK->Q | rise | +9.0%, +9.0%, +17.7%; +7.6%, +7.8%, +17.1%; -0.1%, +1.0%, +13.2% | 8.97% / +8.97% | 8.98% / +8.98%, true | +5.7% to +21.0% |
| sdfxtp_1 | CLK->Q | fall | +7.6%, +6.7%, +0.2%; +6.2%, +5.5%, -0.0%; -1.1%, -1.0%, -2.3% | 2.31% / +0.15% | 2.31% / +0.17%, true | -5.3% to +3.7% |
| sdfxtp_1 | CLK->Q | rise | +0.3%, +2.7%, +11.6%; +0.0%, +2.2%, +11.5%; -5.8%, -3.8%, +8.1% | 3.78% / +2.24% | 3.79% / +2.24%, true | +5.3% to +14.9% |

### Found

1. edfxtp_1, extracted CLK->Q rise: the own median absolute delay error is 8.97 %, within
   1.18 % (the timing tolerance times the greatest own measured/table ratio, 1.177) of
   the 10 % limit, so the summary check cannot decide the verdict and fails, as it does
   for dfxtp_1 in that case (an undecided result is never a pass). The reported median
   (8.98 %, met) agrees with the own one within 0.01 %; the rows agree within 0.12 %.
   Not changed: the check's bound comes from the 1 % row tolerance, not from the
   agreement the rows show. The row stands on the list of unmet figures (unmet.toml) as a
   miss of this check; `test_more_deck_sanity_summary_agrees` passes while the only
   problems are undecided rows that stand there, and fails on any other problem and on a
   listed row that is decided.
2. dfbbn_1, extracted CLK_N->Q rise: own median 12.26 %, reported 12.27 %, met false
   (beyond the 10 % limit of bench specification, section 9); the check agrees with the
   reported verdict. The own errors are +8.3 % to +16.5 % at all 9 points.
3. The clock's level during an asynchronous arc changes its figures (see "How the runs
   are made"); the reported RESET_B->Q and SET_B->Q rows agree with the own runs made
   with the clock idle.
4. The `flops` fixture of tests/conftest.py required the measure to exit 0; with dfbbn_1
   missing its extracted-view limit the five-cell measure exits 1, so every test that
   used that fixture errored. The fixture now takes exit 1 without a strike error, and
   tests/test_flops_e2e.py checks that every miss stands on the list of unmet figures.

### Not checked (four more cells)

- The plain view: its deck-sanity rows are checked for coverage only (3 x 3 points per
  arc, a row per table), not re-measured; its summary rows are not checked.
- The "no upset up to 200 fC" rows, the transparent-phase rows and every upset row but
  the least of each stored state; `bracket_fc`, `transients`, `run`.
- The written Liberty of the four cells (tables, pin capacitances, ff groups, Q_N) and
  the report's `written_liberty` rows.
- Q_N of dfbbn_1: loaded with 2 fF in every own run, never read.
- The preset group's cell_fall of dfbbn_1 (SET_B->Q with RESET_B active).
- Other model sets and corners.

## Two latches and the clock gate

sky130_fd_sc_hd__dlxtp_1 (latch, transparent while GATE is high), dlrtp_2 (the same with
the asynchronous reset RESET_B) and dlclkp_1 (integrated clock gate: its latch is
transparent while CLK is low, GCLK = CLK and the latched enable), bench specification,
section 2, at corner nominal, extracted view, continuous model set, from `report --format
json` of the `latches` workspace of tests/conftest.py. The tests named `test_latch_*` of
`tests/independent/` (until 2026-12-18 the module `tests/test_independent_latches.py`);
their own runs are in `latch_decks.py` and `own_runs.py` (`run_latches`, `run_written`), and
nothing is imported from `omen_strike`. Their written Liberty is read from `report
--format lib --run R` of the same workspace, R the eight-cell run (the first line of
`eight.out` names it); see "Written Liberty of the three cells" below.

### Inputs and conditions

- Extraction: the same script as for dfxtp_1 (`extract_cell.tcl`), one Magic run per
  cell; each netlist is checked as for the other cells (the kit's ports, the kit
  netlist's device count: 18, 22, 20; ad/as/pd/ps on every device, wiring capacitors, no
  resistor).
- Node lists: `tests/cases/independent/<cell>_storage_nodes.toml` (dlxtp_1, dlrtp_2,
  dlclkp_1), labelled by reading the kit netlist; each file gives the devices read. A
  latch's list names its enable pin, the level at which the cell is transparent
  (`transparent_while`) and the two nodes of its one loop (latch `latch`), each opaque at
  the other level:

  | cell | loop nodes (level) | transparent while | the loop written by | output |
  |---|---|---|---|---|
  | dlxtp_1 | a_560_47# (Q), a_713_21# (not Q) | GATE = 1 | a clocked inverter of a_299_47# = not D | Q = not a_713_21# |
  | dlrtp_2 | a_560_47# (Q), a_711_307# (not Q; NAND of a_560_47# and RESET_B) | GATE = 1 | a clocked inverter of a_299_47# = not D | Q = not a_711_307# |
  | dlclkp_1 | a_476_413# (not Q), a_642_307# (Q: the latched enable) | CLK = 0 | a clocked inverter of GATE | GCLK = CLK and a_642_307# (NAND a_957_369#, inverter) |

  The stored state of the clock gate is the latched enable, set by holding GATE at it
  (GATE at 1: GCLK pulses with CLK; at 0 it stays low).
- Test conditions (`GateCase` of tests/independent/cells.py, the checks' own reading of
  bench specification, section 5.2, not the product's configuration): the stored value on
  D (latches) or GATE (the clock gate); RESET_B = 1 (dlrtp_2); 2 fF on the output. A test checks these
  against the kit: every input pin of the kit netlist has a source in the strike and the
  combinational circuits; the kit's Liberty has a latch group with enable GATE, data_in D
  (and clear !RESET_B for dlrtp_2), and dlclkp_1 is a `latch_posedge` clock-gating cell
  with GATE its enable pin and GCLK's state function CLK * M0.
- Arcs and kit tables (read with liberty-parser): GATE->Q (pin Q's group related to GATE
  of timing_type rising_edge) and D->Q (related to D, combinational), four tables each;
  RESET_B->Q of dlrtp_2 (timing_type clear; cell_fall, fall_transition); CLK->GCLK of
  dlclkp_1 (pin GCLK, related to CLK, combinational; four tables).

### How the runs are made

One deck per cell for its strikes (21 transients) and one per cell and arc for its
deck-sanity points (9 transients): 9 ngspice processes, each deck a `.control` block of
`alter` lines and transients as for the four flip-flops (run folders, `.spiceinit`, the
process count, the end line and the error checks the same). Strike decks are started
first, then the timing decks longest first.

- Strikes (`latch_strike_run.sp`; the instants in `gate_strike_times`, the checks' own
  reading of bench specification, section 5.4): the enable pin (GATE, or CLK of the
  clock gate) is a 4 ns clock with 50 ps ramps, low at 0 s, whose 50 % crossings rise at
  2, 6, 10 ns and fall at 4, 8 ns; phases run between these crossings.
  - Latch: initialised by the transparent phase 2..4 ns; opaque strike at 5 ns, Q read
    at 5.975 ns, where GATE starts to rise at the end of that opaque phase; transparent
    strike at 7 ns, Q read at 9.975 ns, the end of the opaque phase that follows it.
  - Clock gate: initialised by the transparent phase 0..2 ns (CLK low); opaque strike at
    3 ns (CLK high), GCLK read at 3.975 ns, where CLK starts to fall at the end of that
    phase; transparent strike at 5 ns (CLK low), GCLK read at 7 ns, the middle of the
    next CLK-high phase.
  - EXP source of bench specification, section 5.1, a 0 V source in series for the
    charge, 1 ps largest step, each transient to 50 ps after its reading. Per cell: the
    least Qcrit of each stored state at 0.97 x and 1.03 x (4 transients); four planted
    figures at 0.97 x and 1.03 x (8); every "no upset up to 200 fC" row at 200 fC, and
    the claim planted on the least-Qcrit row (5 in this run); one transient with no
    charge per stored state and phase (4).
- GATE->Q (`clock_arc_run.sp`, as for a flip-flop's clock arc, GATE's rising edge the
  active one): a first GATE pulse (50 ps ramps) at 0.2 ns with D = 0 (Q = 0); D rises
  once GATE is low; edge A (GATE rises with the table's ramp) 1 ns or more after D (Q
  rises); GATE low again once Q has settled; D falls while GATE is low; edge B 1 ns later
  (Q falls). Delay from GATE's input-threshold crossing to Q's output-threshold crossing.
- D->Q and CLK->GCLK (`comb_arc_run.sp`): the other pin held at vdd (GATE of a latch:
  the latch open; GATE of the clock gate: the enable at 1), RESET_B at 1; the driven pin
  (D or CLK) makes an initialising pulse (50 ps ramps, 0.2 to 0.7 ns), stays low for at
  least half a clock period (2 ns) and until the output has settled, rises with the
  table's ramp (rise thresholds; the output rises), and once the output has settled
  falls with the table's ramp (fall thresholds; the output falls). Delay from the
  pin's input-threshold crossing of that edge to the output's output-threshold crossing;
  transition between the output's slew thresholds / derating.
- RESET_B->Q (`async_arc_run.sp`, as for dfrtp_4): D = 1, a first GATE pulse sets Q = 1,
  GATE low (the latch opaque) for the rest of the run; RESET_B falls with the table's
  ramp.
- Waits, the settled-output checks (within 1 % of vdd of the expected rail before each
  measured edge and at the end) and the largest step rule (1 ps below 40 ps of the kit's
  output transition at the point, else 2 ps) as for the four flip-flops.

### Checks and tolerances

Tolerances as for dfxtp_1 and the four flip-flops.

| reported figure | independent run | tolerance |
|---|---|---|
| `strikes`, per cell and stored state: the upset row of least Qcrit (6 rows) | own strikes at 0.97 x and 1.03 x: no upset, then upset | 3 % each side |
| `strikes` rows "no upset up to 200 fC" (every one: 12 rows in this run) | own strike at 200 fC: no upset | - |
| charge of every own strike | `INTEG` of the series source against the set charge (a run with no charge: below 0.001 fC) | 0.5 % |
| `strikes` node and latch, per cell | own node list: each of the two nodes x state x phase once, latch `latch` | exact |
| node level at t0 of every own strike | the node list's level for the stored state (push into 0, pull out of 1) | below 20 % / above 80 % of vdd |
| the output with no charge at each sampling instant (per cell, state, phase) | the stored value, the value an upset is judged against (bench specification, section 5.4) | within 5 % of vdd of its rail |
| `worst` of the three cells | the upset strike of least Qcrit per cell; not the greatest | exact |
| `deck_sanity` coverage, per cell and arc | per model set and view 9 points, 3 x 3 with the kit table's corners, a row per table of the arc (4; 2 for RESET_B->Q); both views; every arc of the cell | exact |
| `deck_sanity` rows of the extracted view (198): `table_ns`, `measured_ns`, `error` | the kit's table of the row's arc; own run at that point; as for dfxtp_1 | 1e-9; 1 %; as for dfxtp_1 |
| `deck_sanity_summary` rows of the extracted view (per cell, arc, edge: 11 rows) | medians of the own errors; limit, verdict; undecided when the own median is within the bound of the limit (a listed miss, as for the four flip-flops) | as for dfxtp_1 |

Planted, each rejected: per cell the least Qcrit times 2, the two stored states' least
Qcrit swapped (the greater one on the least row: upset at 0.97 x, too high; the lesser
one on the other state's row: no upset at 1.03 x, too low) and the greatest upset Qcrit
of the cell given for the least; each planted among the 6 checked rows (exactly one
problem more, naming the row; the swap two); the claim "no upset up to 200 fC" on the
least-Qcrit row (its own strike at 200 fC upsets), alone and in place of a real row among
all 12 (one problem more), and a real row given status upset; the strikes' latch
relabelled master, one row gone or twice, a row of another cell's list; each cell's worst
replaced by its greatest Qcrit, one cell's worst given to another; every `measured_ns`,
`table_ns` or `error` doubled, rise and fall swapped, the greatest input transition's
rows given for the least, the D->Q and GATE->Q rows exchanged, the RESET_B->Q rows given
to D->Q (one problem per moved row), a row dropped and an arc's rows removed (coverage),
one row's `measured_ns`, `table_ns` or `error` wrong among all (one problem more, naming
cell, arc and point); summary medians doubled, verdicts flipped, edges swapped, a row
missing, one signed median wrong (one problem more). Synthetic cases: rows of
RESET_B->Q and CLK->GCLK just inside and just outside 1 %, a row of an arc the cell has
not, a rise row for the clear arc, the D->Q rows given to GATE->Q, a row too few
(coverage), the summary; a combinational run's output just outside 1 % of vdd of its
rail at each reading; node lists with the wrong transparent level, enable pin, opaque
level, latch label, partner or level, a third node, a missing key, text that is not
TOML; strike instants checked against the clock waveform (mid-phase at the loop's
level; the sampling instant at the start of the enable's opening ramp, of CLK's falling
ramp, or mid-way through the next CLK-high phase); a strike deck's output without its end
line, with a failed or a missing reading; an arc the kit's cell has not, of the wrong
timing type, an input pin with no source.

Which report: `report --format json` of the workspace (its latest measure run). A cell
with no deck_sanity rows there (the `latches` fixture ends with a run of strikes only,
all taken from the cache) takes its deck_sanity and deck_sanity_summary rows from
`report --format json --run R`, R the run that made its strikes (the strike rows name
it): the run that measured the cell, its timing points included.

### Written Liberty of the three cells

Checks of `tests/independent/test_written_liberty.py` named `test_latch_written_*` (fixture
`lat_written`: one ngspice deck per cell and arc, 6 decks of 5 transients, after the
latches' other own runs, with the own extraction and the decks of the deck-sanity runs):

| written entry | independent figure | tolerance |
|---|---|---|
| the three cell groups present; header units, thresholds and derating | the kit's header | 1e-9 relative |
| GATE->Q, D->Q, RESET_B->Q (cell_fall, fall_transition) and CLK->GCLK tables at five grid points of the written table (least and greatest corner; index (1, n-2), (n/2, n/2), (n-2, 1)) | own run at that point, at the written header's thresholds (clock_arc_run.sp, comb_arc_run.sp, async_arc_run.sp; their waits and largest step from the kit's tables interpolated to the point) | 1 % |
| capacitance of GATE and D (latches), RESET_B (dlrtp_2), CLK and GATE (dlclkp_1) | own charge of the pin's source over its edges at the least point / vdd: GATE's and CLK's rising edge (from 5 ps before the ramp to 0.1 ns after it), D's rise and fall (to 0.3 ns after), RESET_B's and the clock gate's GATE's fall and rise (the mean; to 0.1 ns after) | 2 % |
| latch group enable, data_in, clear; pin Q function | own runs at the least point: Q still low with D high while GATE is low and rising after GATE rises (enable GATE); Q rising and falling with D while GATE is high (data_in D); Q falling with RESET_B (clear !RESET_B) | exact |
| clock gate: clock_gating_integrated_cell, statetable, GCLK state_function | the written statetable and state_function stepped through the own CLK->GCLK run (GATE at 1: GCLK low, high, low) and through the four no-charge strike runs (GATE held at the stored value: GCLK equal to it while CLK is high) | exact |
| each arc's timing_type and timing_sense | the own run's edge directions: rising_edge non_unate (GATE->Q), combinational positive_unate (D->Q, CLK->GCLK), clear positive_unate (RESET_B->Q) | exact |
| omen_qcrit_min_fc, omen_qcrit_node, omen_qcrit_corner | `report --format json --run R` | 1e-9 relative |
| nom_voltage, nom_temperature, operating conditions, voltage_unit, pulse time constants, area, pin directions, the clock pin's clock flag | the runs' conditions, bench specification, section 5.1, the kit's Liberty | 1e-9 relative / exact |

Planted and rejected: every table value times 2, rise and fall tables swapped, the load
index reversed, one value doubled (exactly one problem more); the capacitance unit times
2, one D capacitance doubled (exactly one more); enable and data_in swapped, enable
!GATE, the clear removed, a statetable row and the hold row changed, state_function CLK +
M0, falling_edge, negative_unate, non_unate (each exactly one problem more); Qcrit
minimum times 2 and the greatest for the least, one node value doubled (exactly one);
area times 2, D as an output.

The pin charge of RESET_B and of the clock gate's GATE comes from a run of its own
(`pin_charge_run.sp`), the last of its arc's deck, which keeps the sources of the run
before it: RESET_B falls with the least point's ramp where that run's fell (Q falls) and
rises 1 ns later (Q stays low); the clock gate's GATE, with CLK low after its pulses,
falls and rises 1 ns apart with 50 ps ramps (GCLK stays low, checked at the end). The
waits and the largest step of a run at a point off the kit's grid are taken from the
kit's tables interpolated to the point (no figure is taken from them); Q's levels are
checked as in the deck-sanity runs.

One run (2026-12-18): `pytest tests/test_independent_latches.py` with the `latches`
workspace made from a results store of the current code (every strike and timing point
taken from it); the eight-cell run 20261218T005607Z-52b36a. The fixture `lat_written`
took 42 s at 2 ngspice processes (6 decks, 32 transients, 85 s of ngspice summed);
writing the Liberty (`lat_lib`) 6 s. All 44 tests of the module passed (277 s). Every
compared figure agreed:

| cell | arc | figures compared (5 points) | largest error |
|---|---|---|---|
| dlxtp_1 | GATE->Q | 20 | 0.67 % (cell_rise, 0.01 ns, 0.0005 pF) |
| dlxtp_1 | D->Q | 20 | 0.70 % (cell_rise, 0.01 ns, 0.0005 pF) |
| dlrtp_2 | GATE->Q | 20 | 0.61 % (cell_rise, 0.01 ns, 0.0005 pF) |
| dlrtp_2 | D->Q | 20 | 0.62 % (cell_rise, 0.5 ns, 0.002 pF) |
| dlrtp_2 | RESET_B->Q | 10 | 0.04 % |
| dlclkp_1 | CLK->GCLK | 20 | 0.05 % |

The latches' cell_rise at the least input transition is the closest to the 1 % limit
(0.6 % to 0.7 %, the written figure the lower).

| cell | pin | written (fF) | own (fF) | error |
|---|---|---|---|---|
| dlxtp_1 | GATE | 1.970 | 1.970 | -0.01 % |
| dlxtp_1 | D | 2.025 | 2.044 | -0.94 % |
| dlrtp_2 | GATE | 1.981 | 1.981 | -0.01 % |
| dlrtp_2 | D | 2.034 | 2.054 | -0.98 % |
| dlrtp_2 | RESET_B | 2.378 | 2.379 | -0.04 % |
| dlclkp_1 | CLK | 4.626 | 4.626 | +0.01 % |
| dlclkp_1 | GATE | 1.834 | 1.841 | -0.35 % |

The latch groups, Q's function, the clock gate's statetable and state_function (stepped
through the CLK->GCLK run and the four no-charge strike runs) and every arc's timing_type
and timing_sense agreed with the own runs; the Qcrit attributes, the header and the other
entries agreed with `report --format json --run 20261218T005607Z-52b36a` and the kit's
Liberty. The same figures came from a run on the written Liberty of
20261217T233106Z-1fe9da. RESET_B's capacitance is the mean of its two edges: its falling
edge alone gave 2.440 fF (2.5 % above the written figure; an earlier version of this
check measured the fall only and failed on it).

### One run (2026-12-17)

The workspace: made by the fixtures of tests/conftest.py (`measured`, `flops`,
`latches`) in a pytest session of this module with `OMEN_STRIKE_TEST_JOBS=2` and
`OMEN_STRIKE_TEST_CACHE` set to a copy of a results store (working tree on HEAD 6776924
with the uncommitted changes of that evening, the latch and clock-gate timing decks
among them). In that workspace dlclkp_1 was measured by the user's first command (run
20261217T225807Z-4a2f85) and dlxtp_1 and dlrtp_2 by the eight-cell run
(20261217T230004Z-a87a47); the fixture's last run (strikes only) took all 24 strikes
from the cache. That session gave 18 passed and 5 failed: the module then read the
deck-sanity rows from the latest run only, which had none ("report: no extracted
deck_sanity rows of ..."); that is why the checks now read them as described above.
The tests were then run by pytest on that workspace from a copy of the tests folder whose
conftest hands `latches` that workspace:

    OMEN_STRIKE_TEST_JOBS=2 python -m pytest -q tests/test_independent_latches.py

26 passed in 161 s wall. The fixture took 140 s: 5.6 s for the three Magic runs and the
decks, 135 s of ngspice wall at 2 processes (9 processes, 253 s summed: the three strike
decks 30 to 48 s, the six timing decks 17 to 24 s); the reports about 15 s. The
machine's other cores ran other jobs. In a session that builds the fixtures (the three
product measures of tests/conftest.py, shared with other modules), this module's own
part is that fixture. ngspice-45, Magic 8.3.629, liberty-parser 0.0.29.

Qcrit (extracted view, nominal, continuous): per cell and stored state the reported
least Qcrit, and Q (GCLK) at the sampling instant, upset or not, and the injected charge
(fC; negative = pulled out) with the set charge in brackets:

| cell | node | state | phase | reported fC | 0.97 x: output (V), upset, injected (set) | 1.03 x: output (V), upset, injected (set) |
|---|---|---|---|---|---|---|
| dlclkp_1 | a_476_413# | 0 | opaque | 8.78125 | 0.000, no, -8.5220 (8.5178) | 1.800, yes, -9.0492 (9.0447) |
| dlclkp_1 | a_476_413# | 1 | opaque | 15.40625 | 1.800, no, 14.9515 (14.9441) | 0.000, yes, 15.8763 (15.8684) |
| dlrtp_2 | a_560_47# | 0 | opaque | 15.96875 | 0.000, no, 15.4974 (15.4897) | 1.800, yes, 16.4560 (16.4478) |
| dlrtp_2 | a_560_47# | 1 | opaque | 9.125 | 1.800, no, -8.8556 (8.8513) | 0.000, yes, -9.4034 (9.3987) |
| dlxtp_1 | a_560_47# | 0 | opaque | 15.09375 | 0.000, no, 14.6482 (14.6409) | 1.800, yes, 15.5543 (15.5466) |
| dlxtp_1 | a_560_47# | 1 | opaque | 8.515625 | 1.800, no, -8.2642 (8.2602) | 0.000, yes, -8.7754 (8.7711) |

Every injected charge was within 0.05 % of the set charge. All 12 transparent-phase rows
(both nodes, both states, each cell) were reported as no upset up to 200 fC; the own
200 fC strikes did not upset either (the output at its stored value at the reading). In
the transients with no charge the output sat at the stored value at each reading (within
0.01 mV of its rail) and no charge went in. Planted, all rejected: the least Qcrit times
2 (dlclkp_1 17.56 fC, dlrtp_2 18.25 fC, dlxtp_1 17.03 fC), the other state's least Qcrit
on the least row (15.41, 15.97, 15.09 fC) and the greatest upset Qcrit (32.81, 32.06,
33.25 fC) all upset at 0.97 x; the least Qcrit on the other state's row (8.78, 9.13,
8.52 fC) did not upset at 1.03 x; the claim "no upset up to 200 fC" on the least row
upset at 200 fC. The report's strikes named exactly the own node lists' nodes, and every
own strike found its node at the level the list gives it.

Deck sanity (extracted view, continuous; all 198 rows of the three cells): every
`table_ns` equalled the own reading of the kit's table of the row's arc; every
`measured_ns` agreed with the own figure within 1 %: the GATE->Q rise delays within
0.67 % (reported shorter) and the D->Q rise delays within 0.80 % (reported longer; see
"Found"), every other row within 0.33 % (delays within 0.14 %). Loads of the 3 x 3
points: 0.0005 pF and dlxtp_1 0.00895 and 0.160 pF, dlrtp_2 0.01195 and 0.286 pF,
dlclkp_1 0.00874 and 0.153 pF; input transitions 0.01, 0.122474 and 1.5 ns. Own error =
(own - kit table) / kit table:

| cell | arc | edge | own delay error, tr 0.01 ns (3 loads); 0.122 ns; 1.5 ns | own median abs / signed | reported median abs / signed, met | own transition error, least to greatest |
|---|---|---|---|---|---|---|
| dlclkp_1 | CLK->GCLK | fall | +2.1%, +1.1%, -3.1%; +0.9%, +0.3%, -3.0%; +0.5%, +0.3%, -1.8% | 1.07% / +0.35% | 1.07% / +0.34%, true | -5.6% to +3.8% |
| dlclkp_1 | CLK->GCLK | rise | +2.8%, +5.2%, +8.3%; +1.2%, +3.5%, +7.7%; -0.3%, -0.1%, +6.5% | 3.55% / +3.55% | 3.57% / +3.57%, true | +1.9% to +9.5% |
| dlrtp_2 | D->Q | fall | +3.3%, +2.6%, +0.0%; +2.7%, +2.2%, +0.1%; +9.5%, +8.8%, +4.5% | 2.73% / +2.73% | 2.80% / +2.80%, true | -4.3% to +3.0% |
| dlrtp_2 | D->Q | rise | +6.3%, +5.8%, +4.8%; +4.8%, +4.5%, +4.3%; -1.8%, -1.4%, +2.6% | 4.54% / +4.54% | 4.90% / +4.90%, true | +0.8% to +4.6% |
| dlrtp_2 | GATE->Q | fall | +3.9%, +3.2%, +0.6%; +2.9%, +2.4%, +0.3%; -3.6%, -3.4%, -2.4% | 2.92% / +0.55% | 2.90% / +0.56%, true | -4.5% to +2.6% |
| dlrtp_2 | GATE->Q | rise | +11.4%, +10.0%, +5.8%; +9.6%, +8.7%, +5.5%; +0.1%, +0.4%, +3.1% | 5.77% / +5.77% | 5.67% / +5.67%, true | +0.7% to +6.0% |
| dlrtp_2 | RESET_B->Q | fall | +1.2%, +0.8%, -0.9%; +0.7%, +0.4%, -0.9%; +0.9%, +0.8%, -0.3% | 0.78% / +0.66% | 0.79% / +0.66%, true | -3.9% to +3.3% |
| dlxtp_1 | D->Q | fall | +7.8%, +6.7%, -0.3%; +6.3%, +5.5%, -0.3%; +11.5%, +10.8%, +4.2% | 6.28% / +6.28% | 6.36% / +6.36%, true | -5.5% to +6.9% |
| dlxtp_1 | D->Q | rise | +6.4%, +7.4%, +12.2%; +4.7%, +6.0%, +11.7%; -2.5%, -0.6%, +9.4% | 6.39% / +6.39% | 7.14% / +7.14%, true | +7.7% to +13.9% |
| dlxtp_1 | GATE->Q | fall | +7.7%, +6.7%, +0.2%; +6.1%, +5.4%, -0.1%; -1.7%, -1.5%, -2.6% | 2.59% / +0.23% | 2.59% / +0.24%, true | -5.5% to +6.8% |
| dlxtp_1 | GATE->Q | rise | +4.8%, +6.2%, +11.9%; +3.8%, +5.2%, +11.3%; -4.0%, -2.2%, +8.3% | 5.18% / +5.18% | 4.66% / +4.66%, true | +9.4% to +13.9% |

Every own median is far enough from the 10 % limit for the verdict to be decided; all
11 summary rows agree with the own figures, verdicts included. A workspace made the same
day by the product's `measure --cells <the three cells> --corner nominal --jobs 2`
(timing run 20261217T220646Z-6e7f49, its strikes from the cache of a strikes-only run
20261217T215754Z-d2a183, where the latest run carries the deck-sanity rows) gave the
same reported figures, and the module passed on it (26 passed in 136 s).

### Found

1. GATE->Q rise delay: reported 0.33 % to 0.67 % shorter than the own figures at the six
   points of the two lesser loads (dlxtp_1 at (0.01 ns, 0.0005 pF): own 285.94 ps,
   reported 284.02 ps; dlrtp_2 there 323.31 / 321.34 ps), about 2 ps at every such
   point; the fall delays agree within 0.02 %. In own runs of 2026-12-17 (dlxtp_1 at that
   point) the figure depends on where D rises relative to the end of the preceding GATE
   pulse: 285.94 ps with D's ramp 0.1 ns after GATE is low (the own deck), 283.13 ps with
   D's ramp centred on GATE's falling 50 % crossing, 282.92 ps 25 ps before it; pushing
   edge A 1 to 6 ns later moved it by at most 0.21 %. The bench's deck moves D in the
   middle of the opaque phase, 1.5 ns or more from either GATE ramp (its docstring in
   omen_strike/decks/deck.py, `_latch_clock_deck`), the own deck 0.1 ns after GATE is
   low; the figure depends on that history of the latch's internal nodes. Within the 1 %
   tolerance; not changed.
2. D->Q rise delay: reported longer than the own figures by up to 0.80 % (dlxtp_1 at
   (1.5 ns, 0.0005 pF): own 397.67 ps, reported 400.84 ps; 0.51 % to 0.80 % at the six
   points of the two lesser loads of each latch, less than 0.2 % at the greatest load). The own run makes an
   initialising D pulse 2 ns before the measured rise; own runs of that point with D low
   for 2, 4, 8 and 16 ns after the pulse gave 397.67, 398.01, 398.38 and 398.75 ps, and a
   version of the own deck with D rising from the operating point (no pulse) gave figures
   within 0.007 % of the reported ones at every D->Q rise point (the bench's deck holds D
   at 0 from its operating point until the measured rise, its docstring in
   omen_strike/decks/deck.py). Within the 1 % tolerance, but close to it: a change of
   either deck's D history can move these rows past it.
3. CLK->GCLK rise delay: an own deck without the initialising CLK pulse gave figures up
   to 0.7 % longer than the reported ones (92.95 ps against 92.32 ps at (0.01 ns,
   0.0005 pF)); with the pulse (92.28 ps with CLK low for 2 ns after it) they agree within
   0.05 %. The pulse was kept for every combinational run.

### Not checked (latches and the clock gate)

- The plain view: its deck-sanity rows are checked for coverage only, not re-measured;
  its summary rows are not checked (in this run the bench reported both latches' plain
  GATE->Q fall beyond 25 %: 34.3 % and 34.8 %).
- Strikes: the least Qcrit of each stored state (6 of the 12 upset rows) and every "no
  upset up to 200 fC" row; not the other upset rows, `bracket_fc`, `transients`, `run`,
  `other_outputs_v`, nor the report's `observation` key.
- The kit's clear group's cell_rise and rise_transition of dlrtp_2, the setup, hold,
  recovery, removal and minimum pulse width groups, and GCLK with GATE at 0.
- Other model sets and corners.

## Run of the package (2026-12-18)

The package against the two modules it replaces, each run once on the same 2 cores
(`taskset -c 0,1`), from the repository root of its own clone and venv, with
`OMEN_STRIKE_TEST_CACHE` set to a copy of a results store of the eight cells at nominal
made by the code of commit 8863b44 (the session fixtures' measures took every strike and
timing point from it), `OMEN_STRIKE_SPEC` set to the bench specification and
`OMEN_STRIKE_TEST_JOBS=2`:

    taskset -c 0,1 python -m pytest -q -p no:cacheprovider tests/independent
    taskset -c 0,1 python -m pytest -q -p no:cacheprovider tests/test_independent.py tests/test_independent_latches.py

The first in the working tree of the commit that made the package (its Python files and
test data as committed; two docstrings of test_strikes.py were reworded while it ran), the
second in a clean clone of 8863b44. ngspice-45, Magic 8.3.629, liberty-parser 0.0.29,
Python 3.11.7, pytest 9.2.0.

| tests | collected | result | pytest's time |
|---|---|---|---|
| tests/independent/ | 114 | 114 passed | 665 s |
| tests/test_independent.py, tests/test_independent_latches.py (8863b44) | 113 | 113 passed | 703 s |

The 113 tests of the two modules are in the package under the same names and each passed
in both runs; the 114th is `test_no_module_imports_the_product`. `pytest --collect-only -q
tests/` collects 1749 tests at 8863b44 and 1750 with the package (the one added). In the
first five minutes of the second run, a 32 s run of the package's machinery tests
(`test_machinery.py`, `test_no_product_import.py`) and a few `pytest --collect-only` runs
shared the two cores with it.

The package's own runs in that session (summary.json of each fixture's run folder): dfxtp_1
(`indep`) 194 s, of which Magic 0.9 s and 191 s of ngspice at 2 processes; the four more
flip-flops (`more`) 167 s (163 s of ngspice wall, 321 s summed); the latches and the clock
gate (`lat`) 120 s (117 s wall, 216 s summed); their written tables (`lat_written`, written
Liberty of the eight-cell run 20261218T072455Z-2ca57b) 52 s (102 s summed). Every
`measured_ns` agreed with the own figure within 0.16 % (dfxtp_1, both views, 72 rows) and,
in the extracted view, within 0.12 % (the four flip-flops, 198 rows) and 0.80 % (the
latches and the clock gate, 198 rows; the largest dlxtp_1 D->Q rise at (1.5 ns,
0.0005 pF), as in "Found" above). The own medians: dfbbn_1 CLK_N->Q rise
12.26 % (reported 12.27 %, not met; on the list of unmet figures), edfxtp_1 CLK->Q rise
8.97 % (reported 8.98 %), within 1.18 % of the 10 % limit: undecided, the listed miss of
unmet.toml, so `test_more_deck_sanity_summary_agrees` passed with it standing there.
