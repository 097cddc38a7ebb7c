* A subckt (line 3) that is never closed by .ends.
* 
.subckt missing_ends A Y VGND VNB
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
