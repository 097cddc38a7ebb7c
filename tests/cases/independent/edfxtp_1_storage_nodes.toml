# Storage nodes of sky130_fd_sc_hd__edfxtp_1 for tests/independent/.
#
# Labelled by reading the kit netlist
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# (.subckt sky130_fd_sc_hd__edfxtp_1, devices X0 to X33; device lines are
# drain gate source bulk); not found by a program and not taken from the bench's node
# finder. What the reading gave:
#   CLK -> inverter X21/X24 -> a_27_47#; a_27_47# -> inverter X19/X26 -> a_193_47#.
#   So a_27_47# is high while CLK is 0 and a_193_47# is high while CLK is 1.
#   DE -> inverter X16/X29 -> a_423_343#. Enable mux onto a_299_47#: D through X5
#   (pfet, in series with X6, gate a_423_343#) and X28 (nfet, in series with X12, gate
#   DE); a_791_264# through X15 (pfet, in series with X10, gate DE) and X2 (nfet, in
#   series with X22, gate a_423_343#). With DE = 1, a_299_47# = not D.
#   Master: pass gate a_299_47# -> a_986_413# (nfet X20, gate a_27_47#; pfet X27, gate
#   a_193_47#) conducts while CLK = 0; inverter X4/X11 a_986_413# -> a_1150_159#.
#   Feedback onto a_986_413#: clocked inverter of a_1150_159# (pull-up X18, gate
#   a_1150_159#, in series with X0, gate a_27_47#; pull-down X17, gate a_1150_159#, in
#   series with X23, gate a_193_47#), which conducts while CLK = 1. The master
#   loop holds (is opaque) while CLK = 1.
#   Slave: clocked inverter a_1150_159# -> a_1591_413# (pull-up X32, gate a_1150_159#,
#   in series with X13, gate a_27_47#; pull-down X8, gate a_1150_159#, in series with
#   X30, gate a_193_47#) conducts while CLK = 1; inverter X1/X3
#   a_1591_413# -> a_791_264#. Feedback onto a_1591_413#: clocked inverter of
#   a_791_264# (pull-up X14, gate a_791_264#, in series with X7, gate a_193_47#;
#   pull-down X33, gate a_791_264#, in series with X25, gate a_27_47#), which
#   conducts while CLK = 0. The slave loop holds (is opaque) while CLK = 0.
#   Output: inverter X9/X31 a_1591_413# -> Q, so Q = a_791_264#.
# level: the node's logic value when the cell stores Q and both latches hold it
# ("Q" or "not Q"), with DE = 1: a_1150_159# and a_791_264# carry D = Q, a_986_413#
# and a_1591_413# its complement. opaque_while_clk: the level of the clock pin (CLK)
# at which the node's latch holds.

cell = "sky130_fd_sc_hd__edfxtp_1"
clock_pin = "CLK"
active_edge = "rising"

[[node]]
name = "a_986_413#"
latch = "master"
opaque_while_clk = 1
partner = "a_1150_159#"
level = "not Q"

[[node]]
name = "a_1150_159#"
latch = "master"
opaque_while_clk = 1
partner = "a_986_413#"
level = "Q"

[[node]]
name = "a_1591_413#"
latch = "slave"
opaque_while_clk = 0
partner = "a_791_264#"
level = "not Q"

[[node]]
name = "a_791_264#"
latch = "slave"
opaque_while_clk = 0
partner = "a_1591_413#"
level = "Q"
