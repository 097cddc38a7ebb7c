* Written for the node-finder tests: a latch, transparent while GATE = 1, whose feedback
* mb -> m is a clocked NOR2 of mb and an active-high SET (held at 0, inactive): pfets
* gated by SET and mb in series from VPWR, then the clock pfet; the clock nfet, then the
* nfets gated by mb and SET in parallel to VGND.
* Expected loop: m / mb, opaque at GATE = 0, with SET held at 0.
.subckt latch_clocked_nor D GATE SET VGND VNB VPB VPWR Q
Xg1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg2 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xt1 D GATE m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2 D gn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xf1 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xf2 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb1 p1 SET VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2 p2 mb p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 m GATE p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb4 m gn n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb5 n1 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb6 n1 SET VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo1 Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo2 Q mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends latch_clocked_nor
