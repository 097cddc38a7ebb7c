* A device line with only three terminals (line 4).
.subckt garbled_device A Y VGND VNB
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y A sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends garbled_device
