# Storage nodes of sky130_fd_sc_hd__dlclkp_1 for tests/independent/.
#
# Labelled by reading the kit netlist
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# (.subckt sky130_fd_sc_hd__dlclkp_1, devices X0 to X19; device lines are
# drain gate source bulk); not found by a program and not taken from the bench's node
# finder. What the reading gave:
#   CLK -> inverter X13/X14 -> a_27_47#; a_27_47# -> inverter X12/X16 -> a_193_47#.
#   So a_27_47# is high while CLK is 0 and a_193_47# is high while CLK is 1.
#   Input: clocked inverter of GATE onto a_476_413# (pull-up X6, gate GATE, in series
#   with X19, gate a_193_47#; pull-down X5, gate GATE, in series with X10, gate
#   a_27_47#), which conducts while CLK = 0: a_476_413# = not GATE while CLK = 0.
#   Inverter X2/X17 a_476_413# -> a_642_307#: the latched enable.
#   Feedback onto a_476_413#: clocked inverter of a_642_307# (pull-up X4, gate
#   a_642_307#, in series with X3, gate a_27_47#; pull-down X15, gate a_642_307#, in
#   series with X7, gate a_193_47#), which conducts while CLK = 1. The loop a_476_413# /
#   a_642_307# holds (is opaque) while CLK = 1 and is written (transparent) while
#   CLK = 0.
#   Output: a_957_369# is the NAND of a_642_307# and CLK (pull-ups X0, gate CLK, and X9,
#   gate a_642_307#, in parallel; pull-down X8, gate a_642_307#, in series with X11,
#   gate CLK); inverter X1/X18 a_957_369# -> GCLK. So GCLK = CLK and a_642_307#.
# Stored state: the latched enable (a_642_307#), set by holding GATE at it; with GATE
# at 1 GCLK pulses with CLK, with GATE at 0 it stays low.
# level: the node's logic value relative to the stored state ("Q": equal to it, "not
# Q": its complement): a_642_307# carries it, a_476_413# its complement.
# opaque_while_clk: the level of CLK at which the loop holds.

cell = "sky130_fd_sc_hd__dlclkp_1"
clock_pin = "CLK"
transparent_while = 0

[[node]]
name = "a_476_413#"
latch = "latch"
opaque_while_clk = 1
partner = "a_642_307#"
level = "not Q"

[[node]]
name = "a_642_307#"
latch = "latch"
opaque_while_clk = 1
partner = "a_476_413#"
level = "Q"
