* Written for the node-finder tests: a latch, transparent while GATE = 1, whose forward
* gate is a static NOR2 of m and an active-high SET (held at 0, inactive); the
* feedback mb -> m is a clocked inverter.
* Expected loop: m / mb, opaque at GATE = 0, with SET held at 0.
.subckt latch_nor_set D GATE SET VGND VNB VPB VPWR Q
Xg1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg2 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xt1 D GATE m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2 D gn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* forward NOR2(m, SET) -> mb
Xa1 p1 SET VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xa2 mb m p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xa3 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa4 mb SET VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb1 x1 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2 m GATE x1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 x2 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4 m gn x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo1 Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo2 Q mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends latch_nor_set
