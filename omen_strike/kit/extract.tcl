# Magic script template filled by omen_strike/kit/extract.py (bench specification,
# section 8.1): extract one cell's layout with the kit's Magic set-up, keeping
# device junction areas and perimeters (ad, as, pd, ps) and every wiring
# capacitance (cthresh 0), with no resistors. Fields in @...@ are filled in.
crashbackups stop
drc off
load {@LAYOUT@} -dereference
select top cell
extract path {@RUNDIR@}
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o {@OUTPUT@}
quit -noprompt
