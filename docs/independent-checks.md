# Independent cross-checks

`tests/test_independent.py` compares the figures the bench reports with runs made
without the bench's decks or measurement code:

- the ngspice executable in batch mode (`ngspice -b deck.sp`), not the libngspice
  the bench drives; two ngspice processes at a time, one thread each;
- decks written for these tests (not filled from the product's template) in `tests/cases/independent/` (`strike_head.sp`,
  `strike_copy.sp`, `timing.sp`, `pincap.sp`), every quantity taken with `.meas`;
  the model path is written in at test time from `$PDK_ROOT`
  (`.lib ".../sky130A/libs.tech/combined/sky130.lib.spice" tt`), `.temp 25`, 1.8 V;
- the cell: the extracted netlist the bench wrote into the `measured` workspace
  (`<workspace>/extract/sky130_fd_sc_hd__dfxtp_1/`, ports CLK D VGND VNB VPB VPWR Q),
  copied by the test into a subckt of its own with the struck node as an extra port;
- what is checked: `report --format json` and `report --format lib` of the
  `measured` workspace (tests/conftest.py); the Liberty is read with
  `omen_strike/liberty/parse.py`; slew thresholds and derating come from the kit's
  tt Liberty header, read by a regular expression in the test.

Each comparison is a function that returns a list of problems. Each is fed planted
figures (the figure times 2; rise and fall, or the two stored states, swapped; the max
taken for the min) and must reject them. Each limit has a case just inside and just
outside it on both sides, and missing or garbled inputs (measurement, deck, netlist,
Liberty header, Qcrit attribute, table) must raise an error naming what is wrong.

## Checks and tolerances

| check | compared with | tolerance |
|---|---|---|
| Qcrit of the worst strike, and per latch (master, slave) and stored state the least and the greatest upset row, and the least upset row struck in a transparent phase (9 rows) | own strike at 0.97 x and 1.03 x the reported Qcrit: no upset, then upset | 3 % each side |
| charge put into the node by each own strike | `.meas INTEG` of the sense source against the set charge | 0.5 % (bench specification, section 9) |
| rows reported "no upset up to 200 fC" (first row per latch) | own strike at 200 fC: no upset | - |
| the report's `worst` | least Qcrit of the upset strikes per cell, corner, view, and not the greatest | exact |
| deck sanity, point A: least input transition, largest load (rise) | own deck: CLK->Q delay and Q 20-80 % transition, all four quantities | 3 % |
| deck sanity, point B: largest input transition, largest load (fall) | the same | 3 % |
| written Liberty cell_rise, cell_fall, rise_transition, fall_transition at the grid point (middle input transition, next-to-largest load) | own deck at that point | 3 % |
| written Liberty `capacitance` of CLK and D | own deck: charge the source gives over a 50 ps edge / 1.8 V, mean of the rising and falling edge | 25 % |
| written Liberty ff `clocked_on`, `next_state`, pin Q `function`, arc `timing_type` and `timing_sense` | Q levels at five instants of an own run in which D changes while CLK is high, and Q both rising and falling after rising CLK edges | exact |
| written Liberty `omen_qcrit_node`, `omen_qcrit_min_fc` | the JSON report's strikes and worst | exact |

Strike conditions (bench specification, sections 5.1 to 5.4): EXP source with
TD1 = TD2 = t0, tau 5 ps and 50 ps, amplitude Q / 45 ps; clock period 4 ns, 50 ps
ramps, 2 fF on Q, D held at the stored value; t0 is the middle of CLK high (7 ns) for a
master strike in its opaque phase and a slave strike in its transparent phase, else the
middle of CLK low (9 ns); the direction (push into a node holding 0, pull out of a node
holding 1) is read from a 0 fC run of the same copy; Q is read at the 50 % crossing of
the rising clock edge at 10 ns. Largest time step 1 ps (no time-point comb).

## Measured (2026-12-17)

Command: `OMEN_STRIKE_TEST_JOBS=2 python -m pytest -q tests/test_independent.py`
(ngspice-45): 34 passed in 223 s, of which the `measured` fixture (one full measure at 2
jobs, shared with the other test modules) took most; the independent runs of this
module take about 45-55 s (2 processes). The figures below were printed by a throw-away
test outside the repository that ran this module's fixtures against a workspace made by
`python -m omen_strike --workspace W --jobs 2 measure --cells sky130_fd_sc_hd__dfxtp_1 --corner nominal`.

Qcrit (extracted view, nominal); "inj" is the charge the sense source saw:

| latch | node | state | phase | reported fC | 0.97 x: Q, upset | 1.03 x: Q, upset |
|---|---|---|---|---|---|---|
| slave (worst) | a_891_413# | 1 | opaque | 8.734 | 1.800 V, no (inj -8.477) | 0.000 V, yes (inj -9.001) |
| master | a_466_413# | 0 | opaque | 9.125 | 0.000 V, no | 1.800 V, yes |
| master | a_634_159# | 0 | opaque | 34.625 | 0.000 V, no | 1.800 V, yes |
| master | a_466_413# | 1 | opaque | 14.406 | 1.800 V, no | 0.000 V, yes |
| master | a_634_159# | 1 | transparent | 102.75 | 1.800 V, no | 0.000 V, yes |
| slave | a_891_413# | 0 | opaque | 14.8125 | 0.000 V, no | 1.800 V, yes |
| slave | a_1059_315# | 0 | opaque | 29.4375 | 0.000 V, no | 1.800 V, yes |
| slave | a_1059_315# | 1 | opaque | 34.25 | 1.800 V, no | 0.000 V, yes |
| slave | a_891_413# | 1 | transparent | 26.1875 | 1.800 V, no | 0.000 V, yes |

Injected charge within 0.06 % of the set charge in every strike above. At 200 fC,
master a_466_413# state 0 transparent and slave a_1059_315# state 0 transparent do not
upset. Planted on the worst row: 2 x Qcrit (17.47 fC), the other stored state's Qcrit
(14.81 fC) and the run's greatest Qcrit (102.75 fC) all upset at 0.97 x, and a "no upset
up to 200 fC" claim upsets at 200 fC: all rejected.

Timing (ns; error = (reported - own) / own):

| point | quantity | own deck | reported | error |
|---|---|---|---|---|
| deck sanity 0.01 ns, 0.162058 pF | cell_rise | 1.46743 | 1.46725 | -0.012 % |
| | rise_transition | 1.71520 | 1.71520 | +0.000 % |
| | cell_fall | 0.81980 | 0.81970 | -0.012 % |
| | fall_transition | 0.69210 | 0.69214 | +0.005 % |
| deck sanity 1.5 ns, 0.162058 pF | cell_rise | 1.68951 | 1.68965 | +0.009 % |
| | rise_transition | 1.71520 | 1.71520 | +0.000 % |
| | cell_fall | 1.03296 | 1.03321 | +0.025 % |
| | fall_transition | 0.69210 | 0.69213 | +0.004 % |
| Liberty 0.15 ns, 0.03 pF | cell_rise | 0.54517 | 0.54532 | +0.027 % |
| | cell_fall | 0.44582 | 0.44608 | +0.059 % |
| | rise_transition | 0.33045 | 0.33049 | +0.012 % |
| | fall_transition | 0.13641 | 0.13655 | +0.108 % |

Pin capacitance (pF): CLK own 0.002037, Liberty 0.001964 (-3.6 %); D own 0.001830,
Liberty 0.001792 (-2.1 %).

## Not covered

- CLK and D swapped in the pin capacitances: the two differ by about 11 %, inside the
  25 % tolerance, so a swap is not caught; only times 2 and times 0.5 are planted there.
- One cell (sky130_fd_sc_hd__dfxtp_1), one corner (nominal), the extracted view: what
  the `measured` fixture holds. The plain view's deck-sanity figures are not re-run.
