* Generated once from plain_latch.spice by renaming nets (a fixed test input).
* Three latches in series: three loops, more than a master and a slave.
.subckt three_latches D GATE VGND VNB VPB VPWR Q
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
Xo1a qa mba VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2a qa mba VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xt1b qa GATE mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2b qa gn mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xf1b mbb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xf2b mbb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
Xb1b x1b mbb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2b mb GATE x1b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3b x2b mbb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4b mb gn x2b VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
Xo1b qb mbb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2b qb mbb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xt1c qb GATE mc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2c qb gn mc VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xf1c mbc mc VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xf2c mbc mc VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
Xb1c x1c mbc VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2c mc GATE x1c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3c x2c mbc VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4c mc gn x2c VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
Xo1c Q mbc VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2c Q mbc VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends three_latches
