# omen-strike speed: the old way against the new

Run of benchmarks/speed.py, 2026-12-18 09:23 UTC, on vm (6 usable cores, --jobs 6); python 3.11.7.
Old: commit 8863b44162 (doubling search, a comb through every strike instant, today's timing decks). New: commit fede2a1a53 (predicted search, the comb at the struck instant only, the new timing decks).
Cells: the 8 of bench specification, section 2, at nominal, extracted view, option set default. Seconds are CPU seconds of the command and its ngspice workers (model loads included).
Runs: old strikes 20261218T092353Z-dec4b4, old timing 20261218T092623Z-47ff56; new strikes 20261218T093319Z-2c3ab9, new timing 20261218T093414Z-81ea48; compare 20261218T093653Z-98f9b3 (exit 0).

| figure | old | new |
|---|---|---|
| strikes with an upset | 58 | 58 |
| transients per upset Qcrit, median | 15 | 12 |
| transients per upset Qcrit, mean | 15.45 | 12.45 |
| transients per upset Qcrit, max | 18 | 16 |
| strikes with no upset up to the limit | 46 | 46 |
| transients per no-upset strike, median | 10 | 7 |
| strike transients in all | 1356 | 1059 |
| CPU seconds per strike transient | 0.481 | 0.263 |
| strike phase, CPU s / wall s | 652 / 156 | 278 / 56 |
| timing points | 616 | 616 |
| CPU seconds per timing point | 3.543 | 1.293 |
| timing phase, CPU s / wall s | 2183 / 417 | 796 / 158 |

New per old: transients per upset (median) 0.80; CPU seconds per strike transient 0.55; CPU seconds per timing point 0.36.

Compare of an unchanged rerun (new code, baseline `bench` of run 20261218T093414Z-81ea48): 104 strikes, transients per strike (the run with no charge included) median 3, max 3; upset strikes max 3, no-upset strikes max 2; compare exit 0.

Agreement, new against old (benchmarks/agreement.py): 104 strikes, 0 outside the search's resolution; 616 timing points with 4224 values, 0 outside 0.5 % or 0.5 ps (pin charges 0.5 %).

| cell | strikes | largest Qcrit move / brackets' width | timing values | largest value move / bound |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | 16 | 0.70 | 660 | 0.81 |
| sky130_fd_sc_hd__dfrtp_4 | 16 | 0.81 | 484 | 0.45 |
| sky130_fd_sc_hd__dfxtp_1 | 16 | 0.87 | 308 | 0.27 |
| sky130_fd_sc_hd__dlclkp_1 | 8 | 0.23 | 396 | 0.43 |
| sky130_fd_sc_hd__dlrtp_2 | 8 | 0.13 | 836 | 0.85 |
| sky130_fd_sc_hd__dlxtp_1 | 8 | 0.52 | 660 | 0.83 |
| sky130_fd_sc_hd__edfxtp_1 | 16 | 0.56 | 396 | 0.28 |
| sky130_fd_sc_hd__sdfxtp_1 | 16 | 0.53 | 484 | 0.27 |
