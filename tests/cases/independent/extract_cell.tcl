# Magic script of tests/independent/: its own extraction of the kit's layout of a
# cell, with the parasitics that bench specification, section 8.1 names for the
# extracted view: device junction areas and perimeters (ad, as, pd, ps) and every wiring
# capacitance (cthresh 0), no resistors (rthresh infinite).
#
# Run by the test as
#   magic -dnull -noconsole -rcfile <$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc> <this file>
# with its working folder and OMEN_INDEPENDENT_RUN_DIR set to the test's run folder
# (an absolute path) and OMEN_INDEPENDENT_CELL to the cell's name; the test has copied
# the kit's layout <cell>.mag into the run folder. Magic writes <cell>.ext and
# <cell>.spice there.

if {![info exists env(OMEN_INDEPENDENT_RUN_DIR)]} {
    puts "independent extraction error: OMEN_INDEPENDENT_RUN_DIR is not set"
    quit -noprompt
}
if {![info exists env(OMEN_INDEPENDENT_CELL)]} {
    puts "independent extraction error: OMEN_INDEPENDENT_CELL is not set"
    quit -noprompt
}
set run_dir $env(OMEN_INDEPENDENT_RUN_DIR)
if {[file pathtype $run_dir] ne "absolute"} {
    puts "independent extraction error: OMEN_INDEPENDENT_RUN_DIR $run_dir is not an absolute path"
    quit -noprompt
}
set cell $env(OMEN_INDEPENDENT_CELL)
if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
    puts "independent extraction error: OMEN_INDEPENDENT_CELL $cell is not a cell name"
    quit -noprompt
}
set layout [file join $run_dir $cell.mag]
if {![file isfile $layout]} {
    puts "independent extraction error: no layout $layout"
    quit -noprompt
}

crashbackups stop
drc off
load $layout -dereference
select top cell
extract path $run_dir
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o [file join $run_dir $cell.spice]
puts "independent extraction done: [file join $run_dir $cell.spice]"
quit -noprompt
