# Planted faults F1 to F4

Bench specification, section 10: each planted fault is a patch applied to a copy (of the project
or of a kit netlist), never a switch in the product, and must be caught by `compare` by a value
outside its tolerance (strike flag kind `moved` or `status`; for F4, which moves no strike,
worst-node flag kind `moved` or `node`), not by a simulator error (flag kind `error`). The first
line of each patch says that it is a deliberate test bug.

tests/test_faults.py (F1, F2), tests/test_fault_f3.py (F3) and tests/test_fault_f4.py (F4)
apply every patch with the Debian `patch` program:

    patch --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- ...

`--fuzz=0` makes a hunk apply only where its context matches line for line, and `--forward`
refuses a target that already holds the change; either failure, or a missing `patch`, fails the
test. The patched copies live in pytest's temporary folders only.

| file | fault | applied to | how |
|---|---|---|---|
| F1_plain.patch | F1: feedback inverter length doubled in sky130_fd_sc_hd__dfxtp_1, plain view | a copy of the `.subckt sky130_fd_sc_hd__dfxtp_1` ... `.ends` block cut out of `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` | `patch -o OUT COPY -i F1_plain.patch` |
| F1_extracted.patch | F1, extracted view | a copy of `<workspace>/extract/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1.spice`, the netlist the bench writes with Magic | `patch -o OUT COPY -i F1_extracted.patch` |
| F2.patch | F2: pC reported as fC | a copy of `omen_strike/` in a temporary folder | `patch -p1 -d COPYROOT -i F2.patch` |
| F3.patch | F3: stored-state polarity swapped | a copy of `omen_strike/` in a temporary folder | `patch -p1 -d COPYROOT -i F3.patch` |
| F4.patch | F4: min taken for max in the worst-node report | a copy of `omen_strike/` in a temporary folder | `patch -p1 -d COPYROOT -i F4.patch` |

## F1

The node finder (omen_strike/kit/nodes.py) gives the master loop of dfxtp_1 as a_466_413#
(written by the feedback) and a_634_159# (the loop's inverter output). The feedback clocked
inverter drives a_466_413#: a pfet from VPWR and an nfet from VGND gated by a_634_159#, in series
with a pfet and an nfet gated by the internal clock nets a_27_47# and a_193_47#. The patches double
the channel length of the two devices gated by a_634_159#:

- plain: X10 (pfet) and X14 (nfet), `l=150000u` to `l=300000u`;
- extracted: X9 (pfet) and X6 (nfet), `l=0.15` to `l=0.3`; w, ad, as, pd, ps and the wiring
  capacitors are left as extracted.

The test finds those two devices from the node finder's result (not by name) and checks that the
patched copy differs from the original only in their l, by a factor of 2. Then:

- extracted: `compare nightly --netlist <patched copy>` against the session's baseline `nightly`
  must exit 1 with only `moved`/`status` flags, at least one of them on a master-loop strike in the
  opaque phase; `compare nightly --netlist <unpatched copy>` must exit 0 with 16 of 16 within
  tolerance;
- plain: `measure --view plain --no-timing` into its own workspace, `baseline save plain_nightly`,
  then the same two compares with `--view plain`.

## F2

In `qcrit_strike` (omen_strike/strike.py) the Qcrit and bracket that the search returns, in fC,
are multiplied by 1e-3 (their values in pC) before they are stored in `qcrit_fc` and
`bracket_fc`. The search and the injected charge are not changed. The test copies the session's
measured workspace, runs the patched copy's `compare nightly` (PYTHONPATH and working folder set to
the copy), and requires exit 1 with one `moved` flag per strike that upset in the baseline, each
at 1e-3 of its baseline Qcrit, and the strikes with no upset unchanged. It checks that the
session's results.sqlite is unchanged.

## Seeing the moves

The tests print, for every compare, each strike's baseline and current Qcrit, the move in fC and
%, and the tolerance. Run them with `-s`:

    OMEN_STRIKE_TEST_JOBS=2 python -m pytest -q -s tests/test_faults.py tests/test_compare_e2e.py

## F3

In `NodeStriker` (omen_strike/strike.py) the data input D is driven to the complement of the
stored state asked for (a scan data input SCD, held at the complement of the state, to the
state itself), and the upset rule judges Q against that complement. Each search then runs as a
correct search of the other stored state, with no simulator error, and its result is stored
under the state that was asked for.

tests/test_fault_f3.py copies the session's five-flip-flop workspace (fixture `flops`), runs
`measure --cells sky130_fd_sc_hd__dfbbn_1,sky130_fd_sc_hd__sdfxtp_1 --no-timing` there (every
strike from the cache) and saves it as baseline `f3_cells`. `compare f3_cells` with the
unpatched project must pass (32 of 32 within tolerance); with the patched copy it must exit 1
with `moved`/`status` flags only, on both cells; every strike whose two stored states differ
beyond the compare tolerance in the baseline is flagged and reads, within the tolerance, the
baseline's value of the other state; a strike whose two states agree is not flagged. The two
cells are those whose decks carry the most new conditions (the falling clock edge with set and
reset held inactive and Q_N beside Q; SCD at the complement of the state); the other three
flip-flops are not compared under F3 in CI, to keep its run time.

## F4

In `worst_strikes` (omen_strike/report/__init__.py) the comparison that keeps, per cell, corner
and view, the upset strike with the least Qcrit keeps the one with the greatest (ties go to the
last in node, state and phase order). The strikes are measured and stored as before; the
worst-node rows that the md and json reports print, that `baseline save` keeps and that
`compare` computes are the greatest instead of the least. The patch also rewrites the module's
and the function's docstrings to say so.

For `compare` to see it, `baseline save` keeps the worst-node rows as the saving code computed
them (table `baseline_worst` of the results store), and `compare NAME` computes the rows of its
re-measurement with the code that runs it. Each row is matched by cell, corner and view and
flagged (`WORST moved: ...`) when its Qcrit moved beyond the compare tolerance; a baseline that
keeps no rows (saved before this) is refused with a message, before anything is measured.

tests/test_fault_f4.py copies the three-latch workspace (fixture `latches`), runs
`measure --cells sky130_fd_sc_hd__dlxtp_1,sky130_fd_sc_hd__dlclkp_1 --no-timing` there (every
strike from the cache) and saves it, with the unpatched code, as baseline `f4_cells`. `compare
f4_cells` with the unpatched project must pass (16 of 16 strikes, 2 of 2 worst-node rows within
tolerance); with the patched copy it must exit 1 with no strike flag and one `moved` worst-node
flag per cell, each from the cell's least Qcrit in the baseline to its greatest (the current
row's node, state and phase are those of the greatest strike). The file also checks that the
patch applies once and changes only omen_strike/report/__init__.py, and runs the same unequal
strikes, in both orders, through the project's and the patched copy's `worst_strikes`. The
selection and the row compare themselves are tested on made-up strikes in tests/test_worst.py.
