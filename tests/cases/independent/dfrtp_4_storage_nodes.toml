# Storage nodes of sky130_fd_sc_hd__dfrtp_4 for tests/independent/.
#
# Labelled by reading the kit netlist
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# (.subckt sky130_fd_sc_hd__dfrtp_4, devices X0 to X33; device lines are
# drain gate source bulk); not found by a program and not taken from the bench's node
# finder. What the reading gave:
#   CLK -> inverter X22/X24 -> a_27_47#; a_27_47# -> inverter X21/X25 -> a_193_47#.
#   So a_27_47# is high while CLK is 0 and a_193_47# is high while CLK is 1.
#   D -> inverter X3/X28 -> a_448_47#.
#   Master: pass gate a_448_47# -> a_543_47# (nfet X7, gate a_27_47#; pfet X9, gate
#   a_193_47#) conducts while CLK = 0; inverter X1/X2 a_543_47# -> a_761_289#. Feedback
#   onto a_543_47#: pull-down X10 (gate a_193_47#) in series with X33 (gate a_761_289#)
#   and X16 (gate RESET_B); pull-up X15 (gate a_27_47#) in series with X30 (gate
#   a_761_289#) parallel to X20 (gate RESET_B). X10 and X15 conduct while CLK = 1, so
#   the feedback is a NAND of a_761_289# and RESET_B clocked by CLK = 1. The master loop
#   holds (is opaque) while CLK = 1.
#   Slave: pass gate a_761_289# -> a_1108_47# (nfet X19, gate a_193_47#; pfet X31, gate
#   a_27_47#) conducts while CLK = 1. a_1283_21# is the NAND of a_1108_47# and RESET_B
#   (pull-ups X26, gate a_1108_47#, and X32, gate RESET_B; pull-down X12, gate
#   a_1108_47#, in series with X27, gate RESET_B). Feedback onto a_1108_47#: clocked
#   inverter of a_1283_21# (pull-up X0, gate a_1283_21#, in series with X4, gate
#   a_193_47#; pull-down X6, gate a_1283_21#, in series with X11, gate a_27_47#), which
#   conducts while CLK = 0. The slave loop holds (is opaque) while CLK = 0.
#   Output: a_1283_21# drives the gates of the four pfets X5, X13, X17, X18 and the four
#   nfets X8, X14, X23, X29 on Q, so Q = not a_1283_21# = a_1108_47# (RESET_B = 1).
# level: the node's logic value when the cell stores Q and both latches hold it
# ("Q" or "not Q"), with RESET_B = 1: a_761_289# and a_1108_47# carry D = Q,
# a_543_47# and a_1283_21# its complement. opaque_while_clk: the level of the clock pin
# (CLK) at which the node's latch holds.

cell = "sky130_fd_sc_hd__dfrtp_4"
clock_pin = "CLK"
active_edge = "rising"

[[node]]
name = "a_543_47#"
latch = "master"
opaque_while_clk = 1
partner = "a_761_289#"
level = "not Q"

[[node]]
name = "a_761_289#"
latch = "master"
opaque_while_clk = 1
partner = "a_543_47#"
level = "Q"

[[node]]
name = "a_1108_47#"
latch = "slave"
opaque_while_clk = 0
partner = "a_1283_21#"
level = "Q"

[[node]]
name = "a_1283_21#"
latch = "slave"
opaque_while_clk = 0
partner = "a_1108_47#"
level = "not Q"
