# Storage nodes of sky130_fd_sc_hd__dfbbn_1 for tests/independent/.
#
# Labelled by reading the kit netlist
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# (.subckt sky130_fd_sc_hd__dfbbn_1, devices X0 to X39; device lines are
# drain gate source bulk); not found by a program and not taken from the bench's node
# finder. What the reading gave:
#   CLK_N -> inverter X28/X29 -> a_27_47#; a_27_47# -> inverter X26/X32 -> a_193_47#.
#   So a_27_47# is high while CLK_N is 0 and a_193_47# is high while CLK_N is 1.
#   RESET_B -> inverter X11/X38 -> a_941_21# (high while RESET_B is 0).
#   D -> inverter X6/X33 -> a_381_47#.
#   Master: pass gate a_381_47# -> a_473_413# (nfet X5, gate a_193_47#; pfet X30, gate
#   a_27_47#) conducts while CLK_N = 1. a_647_21# is an OAI of a_473_413#, a_941_21#
#   and SET_B: pull-down X13 (gate SET_B) in series with X2 (gate a_941_21#) parallel to
#   X17 (gate a_473_413#); pull-up X7 (gate SET_B) parallel to X14 (gate a_941_21#) in
#   series with X19 (gate a_473_413#). With RESET_B = SET_B = 1 it inverts a_473_413#.
#   Feedback onto a_473_413#: clocked inverter of a_647_21# (pull-up X18, gate
#   a_647_21#, in series with X25, gate a_193_47#; pull-down X9, gate a_647_21#, in
#   series with X4, gate a_27_47#), which conducts while CLK_N = 0. The master
#   loop holds (is opaque) while CLK_N = 0.
#   Slave: clocked inverter a_647_21# -> a_1256_413# (pull-up X8, gate a_647_21#, in
#   series with X36, gate a_193_47#; pull-down X0, gate a_647_21#, in series with X10,
#   gate a_27_47#) conducts while CLK_N = 0. a_1415_315# is the same OAI of
#   a_1256_413#, a_941_21# and SET_B (X15, X20, X21; X31, X34, X37). Feedback onto
#   a_1256_413#: clocked inverter of a_1415_315# (pull-up X23, gate a_1415_315#, in
#   series with X3, gate a_27_47#; pull-down X12, gate a_1415_315#, in series with X35,
#   gate a_193_47#), which conducts while CLK_N = 1. The slave loop holds (is
#   opaque) while CLK_N = 1.
#   Outputs: inverter X1/X16 a_1415_315# -> a_2136_47#, inverter X22/X27
#   a_2136_47# -> Q, so Q = a_1415_315#; inverter X24/X39 a_1415_315# -> Q_N.
#   The active edge is the falling edge of CLK_N: the master closes and the slave opens.
# level: the node's logic value when the cell stores Q and both latches hold it
# ("Q" or "not Q"), with RESET_B = SET_B = 1: a_647_21# and a_1415_315# carry D = Q,
# a_473_413# and a_1256_413# its complement. opaque_while_clk: the level of the clock
# pin (CLK_N) at which the node's latch holds.

cell = "sky130_fd_sc_hd__dfbbn_1"
clock_pin = "CLK_N"
active_edge = "falling"

[[node]]
name = "a_473_413#"
latch = "master"
opaque_while_clk = 0
partner = "a_647_21#"
level = "not Q"

[[node]]
name = "a_647_21#"
latch = "master"
opaque_while_clk = 0
partner = "a_473_413#"
level = "Q"

[[node]]
name = "a_1256_413#"
latch = "slave"
opaque_while_clk = 1
partner = "a_1415_315#"
level = "not Q"

[[node]]
name = "a_1415_315#"
latch = "slave"
opaque_while_clk = 1
partner = "a_1256_413#"
level = "Q"
