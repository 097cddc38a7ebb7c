# Storage nodes of sky130_fd_sc_hd__sdfxtp_1 for tests/independent/.
#
# Labelled by reading the kit netlist
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# (.subckt sky130_fd_sc_hd__sdfxtp_1, devices X0 to X31; device lines are
# drain gate source bulk); not found by a program and not taken from the bench's node
# finder. What the reading gave:
#   CLK -> inverter X1/X19 -> a_27_47#; a_27_47# -> inverter X18/X25 -> a_193_47#.
#   So a_27_47# is high while CLK is 0 and a_193_47# is high while CLK is 1.
#   SCE -> inverter X8/X14 -> a_299_47#. Scan mux onto a_556_369#: D through X13
#   (pfet, in series with X4, gate SCE) and X12 (nfet, in series with X27, gate
#   a_299_47#); SCD through X10 (pfet, in series with X23, gate a_299_47#) and X26
#   (nfet, in series with X15, gate SCE). With SCE = 0, a_556_369# = not D.
#   Master: pass gate a_556_369# -> a_933_413# (nfet X30, gate a_27_47#; pfet X24, gate
#   a_193_47#) conducts while CLK = 0; inverter X20/X28 a_933_413# -> a_1092_183#.
#   Feedback onto a_933_413#: clocked inverter of a_1092_183# (pull-up X16, gate
#   a_1092_183#, in series with X29, gate a_27_47#; pull-down X6, gate a_1092_183#, in
#   series with X9, gate a_193_47#), which conducts while CLK = 1. The master loop
#   holds (is opaque) while CLK = 1.
#   Slave: pass gate a_1092_183# -> a_1349_413# (nfet X2, gate a_193_47#; pfet X11, gate
#   a_27_47#) conducts while CLK = 1; inverter X3/X22 a_1349_413# -> a_1520_315#.
#   Feedback onto a_1349_413#: clocked inverter of a_1520_315# (pull-up X5, gate
#   a_1520_315#, in series with X17, gate a_193_47#; pull-down X0, gate a_1520_315#, in
#   series with X31, gate a_27_47#), which conducts while CLK = 0. The slave loop
#   holds (is opaque) while CLK = 0.
#   Output: inverter X7/X21 a_1520_315# -> Q, so Q = a_1349_413#.
# level: the node's logic value when the cell stores Q and both latches hold it
# ("Q" or "not Q"), with SCE = 0: a_1092_183# and a_1349_413# carry D = Q,
# a_933_413# and a_1520_315# its complement. opaque_while_clk: the level of the clock
# pin (CLK) at which the node's latch holds.

cell = "sky130_fd_sc_hd__sdfxtp_1"
clock_pin = "CLK"
active_edge = "rising"

[[node]]
name = "a_933_413#"
latch = "master"
opaque_while_clk = 1
partner = "a_1092_183#"
level = "not Q"

[[node]]
name = "a_1092_183#"
latch = "master"
opaque_while_clk = 1
partner = "a_933_413#"
level = "Q"

[[node]]
name = "a_1349_413#"
latch = "slave"
opaque_while_clk = 0
partner = "a_1520_315#"
level = "Q"

[[node]]
name = "a_1520_315#"
latch = "slave"
opaque_while_clk = 0
partner = "a_1349_413#"
level = "not Q"
