* A device parameter with no value (line 3).
.subckt garbled_parameter A Y VGND VNB
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w= l=0.15
.ends garbled_parameter
