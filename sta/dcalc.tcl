# Ask OpenSTA for the delay and slew of one cell arc at given input transitions
# and loads (omen_strike/liberty/check.py, opensta_delays).
# Environment: OMEN_STRIKE_LIB (Liberty), OMEN_STRIKE_NETLIST (Verilog with one
# instance u0 of the cell, ports named as the cell's pins), OMEN_STRIKE_TOP (its
# module), OMEN_STRIKE_FROM / OMEN_STRIKE_TO (input and output pin names),
# OMEN_STRIKE_POINTS ("transition_ns load_pf ..." pairs, library units).
read_liberty $::env(OMEN_STRIKE_LIB)
read_verilog $::env(OMEN_STRIKE_NETLIST)
link_design $::env(OMEN_STRIKE_TOP)
set from_pin $::env(OMEN_STRIKE_FROM)
set to_pin $::env(OMEN_STRIKE_TO)
set index 0
foreach {transition load} $::env(OMEN_STRIKE_POINTS) {
    set_input_transition $transition [get_ports $from_pin]
    set_load $load [get_ports $to_pin]
    puts "omen-strike: point $index"
    report_dcalc -from [get_pins u0/$from_pin] -to [get_pins u0/$to_pin] -digits 9
    incr index
}
puts "omen-strike: dcalc done $index"
