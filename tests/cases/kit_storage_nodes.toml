# Storage nodes of the built cells (five flip-flops, two latches and the clock gate),
# labelled by reading the kit's transistor netlist
# ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice), device by device,
# with the test conditions of bench specification, section 5.2 (ties in config/cells.toml).
# Per loop: `a` is the node written by the clocked feedback, `b` the node it drives at
# both clock levels; `opaque` is the level of the clock pin at which the loop is closed.
# A flip-flop has a `master` and a `slave` loop, a latch and the clock gate one `latch` loop.
# Device lines are "Xn drain gate source bulk model".

["sky130_fd_sc_hd__dfxtp_1"]
clock_pin = "CLK"
# CLK -> a_27_47# (X18/X19, inverted) -> a_193_47# (X16/X20). Master: input TG X4/X17
# (a_381_47# -> a_466_413#, on at CLK = 0); inverter X6/X7 a_466_413# -> a_634_159#;
# clocked inverter X10/X2 (pfet gate a_27_47#), X14/X15 (nfet gate a_193_47#) back to
# a_466_413#, on at CLK = 1. Slave: TG X3/X13 a_634_159# -> a_891_413# (on at CLK = 1);
# inverter X1/X9 a_891_413# -> a_1059_315#; clocked inverter X22/X0, X8/X12 back, on at CLK = 0.
master = { a = "a_466_413#", b = "a_634_159#", opaque = 1 }
slave = { a = "a_891_413#", b = "a_1059_315#", opaque = 0 }

["sky130_fd_sc_hd__dfrtp_4"]
clock_pin = "CLK"
# CLK -> a_27_47# (X22/X24) -> a_193_47# (X21/X25). Master: input TG X7/X9 (a_448_47# ->
# a_543_47#, on at CLK = 0); inverter X1/X2 a_543_47# -> a_761_289#; feedback a clocked
# NAND2 of a_761_289# and RESET_B: pull-up X30 (gate a_761_289#) parallel X20 (gate
# RESET_B) from VPWR to a_651_413#, then X15 (gate a_27_47#); pull-down X10 (gate
# a_193_47#), X33 (gate a_761_289#), X16 (gate RESET_B) in series; on at CLK = 1.
# Slave: TG X19/X31 a_761_289# -> a_1108_47# (on at CLK = 1); a_1283_21# = NAND2 of
# a_1108_47# and RESET_B (X26, X32 / X12, X27); clocked inverter X0/X4, X6/X11 from
# a_1283_21# back to a_1108_47#, on at CLK = 0 (X4 pfet gate a_193_47#). Q = !a_1283_21#.
master = { a = "a_543_47#", b = "a_761_289#", opaque = 1 }
slave = { a = "a_1108_47#", b = "a_1283_21#", opaque = 0 }

["sky130_fd_sc_hd__dfbbn_1"]
clock_pin = "CLK_N"
# CLK_N -> a_27_47# (X28/X29) -> a_193_47# (X26/X32). D -> a_381_47# (X6/X33). Master:
# input TG X5 (nfet gate a_193_47#) / X30 (pfet gate a_27_47#) a_381_47# -> a_473_413#, on
# at CLK_N = 1; a_647_21# = OAI21: pull-up X7 (gate SET_B) parallel to X19 (gate
# a_473_413#) in series with X14 (gate a_941_21#); pull-down X13 (gate SET_B) then X2
# (gate a_941_21#) parallel X17 (gate a_473_413#); a_941_21# = !RESET_B (X11/X38). With
# SET_B = RESET_B = 1 it inverts a_473_413#. Feedback: clocked inverter X18/X25 (pfet gate
# a_193_47#), X9/X4 (nfet gate a_27_47#) from a_647_21# to a_473_413#, on at CLK_N = 0.
# Slave: clocked inverter X8/X36, X0/X10 from a_647_21# to a_1256_413#, on at CLK_N = 0;
# a_1415_315# = the same OAI21 of a_1256_413#, a_941_21# and SET_B (X15, X20, X21 /
# X34, X31, X37); feedback clocked inverter X23/X3 (pfet gate a_27_47#), X12/X35 (nfet gate
# a_193_47#) back to a_1256_413#, on at CLK_N = 1. Q = a_1415_315# through X1/X16 and
# X22/X27; Q_N = !a_1415_315# (X24/X39).
master = { a = "a_473_413#", b = "a_647_21#", opaque = 0 }
slave = { a = "a_1256_413#", b = "a_1415_315#", opaque = 1 }

["sky130_fd_sc_hd__sdfxtp_1"]
clock_pin = "CLK"
# CLK -> a_27_47# (X1/X19) -> a_193_47# (X18/X25). a_299_47# = !SCE (X8/X14). Scan mux to
# a_556_369#: !D while SCE = 0 (X4, X13 / X12, X27), !SCD while SCE = 1 (X10, X23 / X15,
# X26). Master: TG X24/X30 a_556_369# -> a_933_413# (on at CLK = 0); inverter X20/X28
# a_933_413# -> a_1092_183#; clocked inverter X16/X29, X6/X9 back, on at CLK = 1. Slave: TG
# X2/X11 a_1092_183# -> a_1349_413# (on at CLK = 1); inverter X3/X22 a_1349_413# ->
# a_1520_315#; clocked inverter X5/X17, X0/X31 back, on at CLK = 0. Q = !a_1520_315#.
master = { a = "a_933_413#", b = "a_1092_183#", opaque = 1 }
slave = { a = "a_1349_413#", b = "a_1520_315#", opaque = 0 }

["sky130_fd_sc_hd__edfxtp_1"]
clock_pin = "CLK"
# CLK -> a_27_47# (X21/X24) -> a_193_47# (X19/X26). a_423_343# = !DE (X16/X29). Enable
# mux to a_299_47#: !D while DE = 1 (X6, X5 / X28, X12), !a_791_264# while DE = 0 (X10,
# X15 / X2, X22): the slave's node a_791_264# (Q's value) fed back. Master: TG X20/X27
# a_299_47# -> a_986_413# (on at CLK = 0); inverter X4/X11 a_986_413# -> a_1150_159#;
# clocked inverter X18/X0, X17/X23 back, on at CLK = 1. Slave: clocked inverter X32/X13,
# X8/X30 from a_1150_159# to a_1591_413#, on at CLK = 1; inverter X1/X3 a_1591_413# ->
# a_791_264#; clocked inverter X14/X7, X33/X25 back, on at CLK = 0. Q = !a_1591_413#.
master = { a = "a_986_413#", b = "a_1150_159#", opaque = 1 }
slave = { a = "a_1591_413#", b = "a_791_264#", opaque = 0 }

["sky130_fd_sc_hd__dlxtp_1"]
clock_pin = "GATE"
# GATE -> a_27_47# (X12 nfet / X13 pfet, inverted) -> a_193_47# (X11 / X14, same as GATE).
# D -> a_299_47# (X15 / X7, inverted). Input clocked inverter from a_299_47# to a_560_47#:
# X4 (pfet gate a_299_47#) then X3 (pfet gate a_27_47#); X9 (nfet gate a_299_47#) then X16
# (special nfet gate a_193_47#); it writes a_560_47# at GATE = 1 (transparent while high).
# Inverter X1 / X6 a_560_47# -> a_713_21#. Feedback clocked inverter from a_713_21# back to
# a_560_47#: X5 (pfet gate a_713_21#) then X0 (pfet gate a_193_47#); X10 (special nfet gate
# a_713_21#) then X2 (special nfet gate a_27_47#); on at GATE = 0, so the loop is closed
# (opaque) at GATE = 0. Q = !a_713_21# (X8 / X17) = a_560_47#.
latch = { a = "a_560_47#", b = "a_713_21#", opaque = 0 }

["sky130_fd_sc_hd__dlrtp_2"]
clock_pin = "GATE"
# GATE -> a_27_47# (X14 / X15) -> a_193_47# (X13 / X17). D -> a_299_47# (X18 / X8). Input
# clocked inverter from a_299_47# to a_560_47#: X5 then X4 (pfet gate a_27_47#); X11 then
# X19 (special nfet gate a_193_47#); it writes a_560_47# at GATE = 1. a_711_307# = NAND2 of
# a_560_47# and RESET_B: pull-ups X12 (gate a_560_47#) and X2 (gate RESET_B) in parallel
# from VPWR; pull-downs X20 (gate a_560_47#) then X6 (gate RESET_B) in series to VGND; with
# RESET_B = 1 (inactive, section 5.2) it inverts a_560_47#, with RESET_B = 0 it holds
# a_711_307# at 1 (Q = 0). Feedback clocked inverter from a_711_307# back to a_560_47#: X1
# (pfet gate a_711_307#) then X0 (pfet gate a_193_47#); X16 (nfet gate a_711_307#) then X10
# (special nfet gate a_27_47#); on at GATE = 0: opaque at GATE = 0. Q = !a_711_307#
# (X3, X7 / X9, X21, two fingers).
latch = { a = "a_560_47#", b = "a_711_307#", opaque = 0 }

["sky130_fd_sc_hd__dlclkp_1"]
clock_pin = "CLK"
# CLK -> a_27_47# (X13 / X14) -> a_193_47# (X12 / X16). Input clocked inverter from GATE to
# a_476_413#: X6 (pfet gate GATE) then X19 (pfet gate a_193_47#); X5 (nfet gate GATE) then
# X10 (nfet gate a_27_47#); it writes a_476_413# at CLK = 0 (the latch is transparent while
# CLK is low). Inverter X2 / X17 a_476_413# -> a_642_307# (the latched enable). Feedback
# clocked inverter from a_642_307# back to a_476_413#: X4 (pfet gate a_642_307#) then X3
# (pfet gate a_27_47#); X15 (nfet gate a_642_307#) then X7 (special nfet gate a_193_47#); on
# at CLK = 1: opaque at CLK = 1. a_957_369# = NAND2 of a_642_307# and CLK (X9, X0 in
# parallel / X8, X11 in series); GCLK = !a_957_369# (X1 / X18) = CLK AND a_642_307#.
latch = { a = "a_476_413#", b = "a_642_307#", opaque = 1 }
