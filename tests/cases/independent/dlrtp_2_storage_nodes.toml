# Storage nodes of sky130_fd_sc_hd__dlrtp_2 for tests/independent/.
#
# Labelled by reading the kit netlist
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# (.subckt sky130_fd_sc_hd__dlrtp_2, devices X0 to X21; device lines are
# drain gate source bulk); not found by a program and not taken from the bench's node
# finder. What the reading gave:
#   GATE -> inverter X14/X15 -> a_27_47#; a_27_47# -> inverter X13/X17 -> a_193_47#.
#   So a_27_47# is high while GATE is 0 and a_193_47# is high while GATE is 1.
#   D -> inverter X8/X18 -> a_299_47#.
#   Input: clocked inverter of a_299_47# onto a_560_47# (pull-up X5, gate a_299_47#, in
#   series with X4, gate a_27_47#; pull-down X11, gate a_299_47#, in series with X19,
#   gate a_193_47#), which conducts while GATE = 1: a_560_47# = D while GATE = 1.
#   a_711_307# is the NAND of a_560_47# and RESET_B (pull-ups X12, gate a_560_47#, and
#   X2, gate RESET_B, in parallel; pull-down X20, gate a_560_47#, in series with X6,
#   gate RESET_B): with RESET_B = 1 it is the complement of a_560_47#.
#   Feedback onto a_560_47#: clocked inverter of a_711_307# (pull-up X1, gate a_711_307#,
#   in series with X0, gate a_193_47#; pull-down X16, gate a_711_307#, in series with
#   X10, gate a_27_47#), which conducts while GATE = 0. The loop a_560_47# / a_711_307#
#   holds (is opaque) while GATE = 0 and is written (transparent) while GATE = 1.
#   Output: a_711_307# drives the gates of the pfets X9, X21 and the nfets X3, X7 on Q,
#   so Q = not a_711_307# = a_560_47# (RESET_B = 1).
# level: the node's logic value when the cell stores Q ("Q" or "not Q"), with
# RESET_B = 1: a_560_47# carries D = Q, a_711_307# its complement. opaque_while_clk: the
# level of the enable pin (GATE) at which the loop holds.

cell = "sky130_fd_sc_hd__dlrtp_2"
clock_pin = "GATE"
transparent_while = 1

[[node]]
name = "a_560_47#"
latch = "latch"
opaque_while_clk = 0
partner = "a_711_307#"
level = "Q"

[[node]]
name = "a_711_307#"
latch = "latch"
opaque_while_clk = 0
partner = "a_560_47#"
level = "not Q"
