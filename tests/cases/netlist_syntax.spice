* Hand-written netlist for the reader: continuation lines, '*' and '$'
* comments, keywords in upper case, SPICE suffixes, an M line, capacitors.
.SUBCKT other_cell A Y VGND VPWR
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ENDS other_cell

.SUBCKT syntax_cell A
+ Y VGND VNB
+ VPB VPWR
* a comment line inside the subckt
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u $ trailing comment
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u
+ l=0.15 ad=0.169 as=.0877 pd=1.82 ps=0.92
M3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=150n
C1 Y VGND 0.12813f
C2 A VNB 1.5e-15 $ **FLOATING
C3 Y A 0
.Ends syntax_cell
