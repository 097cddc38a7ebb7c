# Storage nodes of sky130_fd_sc_hd__dlxtp_1 for tests/independent/.
#
# Labelled by reading the kit netlist
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# (.subckt sky130_fd_sc_hd__dlxtp_1, devices X0 to X17; device lines are
# drain gate source bulk); not found by a program and not taken from the bench's node
# finder. What the reading gave:
#   GATE -> inverter X12/X13 -> a_27_47#; a_27_47# -> inverter X11/X14 -> a_193_47#.
#   So a_27_47# is high while GATE is 0 and a_193_47# is high while GATE is 1.
#   D -> inverter X7/X15 -> a_299_47#.
#   Input: clocked inverter of a_299_47# onto a_560_47# (pull-up X4, gate a_299_47#, in
#   series with X3, gate a_27_47#; pull-down X9, gate a_299_47#, in series with X16,
#   gate a_193_47#), which conducts while GATE = 1: a_560_47# = D while GATE = 1.
#   Inverter X1/X6 a_560_47# -> a_713_21#.
#   Feedback onto a_560_47#: clocked inverter of a_713_21# (pull-up X5, gate a_713_21#,
#   in series with X0, gate a_193_47#; pull-down X10, gate a_713_21#, in series with
#   X2, gate a_27_47#), which conducts while GATE = 0. The loop a_560_47# / a_713_21#
#   holds (is opaque) while GATE = 0 and is written (transparent) while GATE = 1.
#   Output: inverter X8/X17 a_713_21# -> Q, so Q = a_560_47#.
# level: the node's logic value when the cell stores Q ("Q" or "not Q"): a_560_47#
# carries D = Q, a_713_21# its complement. opaque_while_clk: the level of the enable
# pin (GATE) at which the loop holds. The test strikes in the direction this gives
# (push into a node at 0, pull out of a node at 1) and checks the level at t0.

cell = "sky130_fd_sc_hd__dlxtp_1"
clock_pin = "GATE"
transparent_while = 1

[[node]]
name = "a_560_47#"
latch = "latch"
opaque_while_clk = 0
partner = "a_713_21#"
level = "Q"

[[node]]
name = "a_713_21#"
latch = "latch"
opaque_while_clk = 0
partner = "a_560_47#"
level = "not Q"
