# Cheaper timing transients (issue 15, item 2), 2026-12-18

Every timing point (deck sanity, the written Liberty's grid, the off-grid checks) is one
ngspice transient of a deck of `omen_strike/decks/deck.py`. The comb of 2026-12-17 (2 ps
breakpoints for 1 ns after each measured edge, 4 ps to 3 ns, 2 ps over each data edge's
0.3 ns window) made four fifths of a transient's time points. The comb of 2026-12-18 puts
the breakpoints where the measurement needs them; the option set (bench specification,
section 4: reltol, abstol, vntol, chgtol, 10 ps largest step), the stimulus (ramps, edge
times, loads, thresholds) and the charge windows are unchanged.

## What changed

- `decks/deck.py` (long comment above `FINE_COMB_STEP_S`): a fine comb through each measured
  input edge (2 ps apart; 4 ps for a ramp of more than 100 ps) to 50 ps past its ramp; an
  output comb spaced by the load (6 ps below 5 fF, 10 ps below 20 fF, 14 ps below 50 fF,
  none from 50 fF) from there to a quarter of the ramp plus 0.7, 0.85 or 1.15 ns past the
  edge's 50 % point, laid so that the input's charge window ends on one of its corners (four
  breakpoints up to that instant where there is no output comb); 4 ps apart over the data,
  static-pin and release edges and four breakpoints up to the end of each charge window; the
  latch's closing gate edge as before. One spare comb per measured output edge is parked
  past the transient's end.
- `timing.py`: after the run each output edge's largest time step is checked against what
  its transition allows (`deck.output_step_limit`: sqrt(0.6 T b / 0.38), b the larger of
  0.5 % of T and 0.5 ps); an edge sampled more coarsely is run once more with its spare comb
  over it (so an edge that moves out of the output comb, at another corner, is still
  resolved). The output's threshold crossings are read on a cubic through the four time
  points around each (`smooth_crossing`), the input's on the straight line of its ramp.
- `benchmarks/agreement.py`: compares the timing points of two stores (below);
  `tests/test_agreement.py` checks it.

## Agreement with the comb of 2026-12-17

`python benchmarks/agreement.py OLD NEW`, OLD the store of commit 8863b44 (`omen-strike
measure --cells <the eight cells> --corner nominal`, extracted view, option set default; it
holds both views and the purposes sanity, grid and offgrid), NEW a fresh store of commit
d3a07bb made by the same command with `--jobs 2` under `taskset -c 2,3`
(run 20261218T084840Z-a65d96): 616 timing points, 4224 values, every one within its bound (exit 0).
Worst deviation per quantity over all cells and arcs:

| quantity | worst deviation | of the bound | where |
|---|---|---|---|
| cell_fall | 0.4036 ps (0.090 %) | 0.179 | dlrtp_2 D->Q extracted grid, 0.01 ns, 0.12 pF |
| cell_rise | 0.2447 ps (0.033 %) | 0.065 | dlrtp_2 D->Q extracted offgrid, 1.0 ns, 0.08 pF |
| fall_transition | 0.1534 ps (0.088 %) | 0.177 | dfrtp_4 RESET_B->Q extracted grid, 0.5 ns, 0.12 pF |
| rise_transition | 0.0428 ps (0.258 %) | 0.086 | dfbbn_1 SET_B->Q plain sanity, 0.122474 ns, 0.0005 pF |
| pin charges | 0.0154 fC (0.425 %) | 0.850 | dlrtp_2 D->Q extracted grid, 0.01 ns, 0.03 pF, D_fall |

Two of the 1056 transitions moved by more than 0.5 % (within 0.5 ps). Before the cubic
crossings (commit 3feed61, the same comb) every point was within the bound as well, but the
transitions at 0.0005 pF moved by up to 2.36 % (0.28 ps; 32 of them by more than 0.5 %, 17
by more than 0.9 %, all at deck-sanity points of the plain view), which the 1 % tolerance
of the independent checks (then tests/test_independent.py, now tests/independent/) against
their own 1 ps runs would not have let through.

## Time per point

Same machine, `taskset -c 2,3`, two ngspice processes, one thread each; 124 timing points
(every fifth of the 616, sorted by cell, view, arc, input transition and load: every cell,
arc and view), each family in one session; the time of `DeckSession.use` and
`measure_point` per point (the models' load excluded); the old code from a clone at 8863b44:

| | old (8863b44) | new (d3a07bb) | new / old |
|---|---|---|---|
| time points per point (deterministic) | 8919 | 3820 | 0.43 |
| seconds per point, pair 1 (07:45 / 08:30) | 2.57 | 1.23 (same comb, linear crossings) | 0.48 |
| seconds per point, pair 2 (08:40 / 09:08) | 2.84 | 1.37 | 0.48 |

The machine is shared (other cores busy): the same code's seconds per point moved by about
10 % between runs; the time points do not. 2 of the 124 points (126 transients) needed the
second run of an output edge sampled too coarsely.

The full store of d3a07bb: 616 timing points in 514.6 s at `--jobs 2` (0.84 s per point of
wall time, 56 ngspice sessions, model loads included), after 104 strikes.

Not met: a third of the old time. A transient of these decks without any comb, at the option
set's 10 ps largest step over the stimulus' length, takes 2625 time points per point on
average (29 % of the old 8919); the combs of this branch add about 1150 (the rest are
ngspice's own shorter steps at source corners and edges). Below a third would need shorter
transients (the stimulus' periods and edge times) or a larger largest step, neither of
which is open.
