# Independent cross-checks

`tests/test_independent.py` checks the figures the bench reports with runs that share
nothing with the bench's code path. The module imports nothing from `omen_strike`; it
reads the product's outputs only as a user would, through `report --format json` and
`report --format lib` of the `measured` workspace (tests/conftest.py).

| input | what the module uses | what it does not use |
|---|---|---|
| extracted netlist | its own Magic run: `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/independent/extract_dfxtp_1.tcl`, all paths absolute, `PDK_ROOT` in Magic's environment, working folder = the test's run folder, into which the kit's `libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__dfxtp_1.mag` is copied first | the bench's `omen_strike/kit/extract.tcl` and the netlist in `<workspace>/extract/` |
| plain netlist | `.subckt sky130_fd_sc_hd__dfxtp_1` of the kit's `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, as shipped | - |
| storage nodes | `tests/cases/independent/dfxtp_1_storage_nodes.toml`: the four nodes, their latch, the clock level at which the latch is opaque, their partner and their level (Q or not Q), labelled by reading the kit netlist (the file gives the devices read) | the bench's node finder and the node list of the report |
| Liberty | the PyPI package liberty-parser 0.0.29 (`import liberty.parser`) for the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (its header first, the cell's groups in a background thread) and for the written Liberty | `omen_strike/liberty/parse.py` |
| simulator | the ngspice executable in batch mode, `ngspice -b deck.sp` | the libngspice binding of the bench |
| decks | `tests/cases/independent/`: `strike_head.sp` + `strike_copy.sp` (strikes), `timing.sp` + `timing_copy.sp` (CLK->Q), `pincap.sp` (pin capacitance); every quantity taken with `.meas` | the bench's deck template and its measurement code |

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
- Loading the kit's model library takes about 10 s of each ngspice process, so several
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

- The model set `discrete`: the report held no such row; the module maps it to
  `libs.tech/ngspice/sky130.lib.spice`, but no deck of that set was run.
- Other cells and corners: only sky130_fd_sc_hd__dfxtp_1 at nominal, as the `measured`
  fixture holds.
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
