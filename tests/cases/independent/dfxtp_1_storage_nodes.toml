# Storage nodes of sky130_fd_sc_hd__dfxtp_1 for tests/independent/.
#
# Labelled by reading the kit netlist
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# (.subckt sky130_fd_sc_hd__dfxtp_1, devices X0 to X23); not found by a program and not
# taken from the bench's node finder. What the reading gave:
#   CLK -> inverter X18/X19 -> a_27_47#; a_27_47# -> inverter X16/X20 -> a_193_47#.
#   So a_27_47# is high while CLK is 0 and a_193_47# is high while CLK is 1.
#   D -> inverter X5/X21 -> a_381_47#.
#   Master: pass gate a_381_47# -> a_466_413# (pfet X4, gate a_193_47#; nfet X17, gate
#   a_27_47#) conducts while CLK = 0; inverter X6/X7 a_466_413# -> a_634_159#; clocked
#   feedback from a_634_159# (X10, X14) back onto a_466_413# through X2 (gate a_27_47#)
#   and X15 (gate a_193_47#), which conduct while CLK = 1. The master loop holds
#   (is opaque) while CLK = 1.
#   Slave: pass gate a_634_159# -> a_891_413# (pfet X3, gate a_27_47#; nfet X13, gate
#   a_193_47#) conducts while CLK = 1; inverter X1/X9 a_891_413# -> a_1059_315#; clocked
#   feedback from a_1059_315# (X22, X8) back onto a_891_413# through X0 (gate a_193_47#)
#   and X12 (gate a_27_47#), which conduct while CLK = 0. The slave loop holds (is opaque)
#   while CLK = 0.
#   Output: inverter X11/X23 a_1059_315# -> Q, so Q = a_891_413#.
# level: the node's logic value when the cell stores Q and both latches hold it
# ("Q" or "not Q"): a_634_159# and a_891_413# carry D = Q, a_466_413# and a_1059_315#
# its complement. The test strikes in the direction this gives (push into a node at 0,
# pull out of a node at 1) and checks the level in a run with no charge.

cell = "sky130_fd_sc_hd__dfxtp_1"
clock_pin = "CLK"
active_edge = "rising"

[[node]]
name = "a_466_413#"
latch = "master"
opaque_while_clk = 1
partner = "a_634_159#"
level = "not Q"

[[node]]
name = "a_634_159#"
latch = "master"
opaque_while_clk = 1
partner = "a_466_413#"
level = "Q"

[[node]]
name = "a_891_413#"
latch = "slave"
opaque_while_clk = 0
partner = "a_1059_315#"
level = "Q"

[[node]]
name = "a_1059_315#"
latch = "slave"
opaque_while_clk = 0
partner = "a_891_413#"
level = "not Q"
