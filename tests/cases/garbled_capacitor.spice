* A capacitor whose value is not a number (line 4).
.subckt garbled_capacitor A Y VGND VNB
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 Y VGND femto
.ends garbled_capacitor
