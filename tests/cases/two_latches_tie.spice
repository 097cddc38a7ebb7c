* Generated once from plain_latch.spice by renaming nets (a fixed test input).
* Two equal latches side by side, D -> Q1 and D -> Q2: their loops are at the
* same distance from input and output, so master and slave cannot be told apart.
.subckt two_latches_tie D GATE VGND VNB VPB VPWR Q1 Q2
Xg1a gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg2a gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xt1a D GATE ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2a D gn ma VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xf1a mba ma VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xf2a mba ma VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
Xb1a x1a mba VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2a ma GATE x1a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3a x2a mba VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4a ma gn x2a VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
Xo1a Q1 mba VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2a Q1 mba VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xt1b D GATE mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2b D gn mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xf1b mbb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xf2b mbb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
Xb1b x1b mbb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2b mb GATE x1b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3b x2b mbb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4b mb gn x2b VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
Xo1b Q2 mbb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2b Q2 mbb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends two_latches_tie
