* Written for the node-finder tests: a latch, transparent while GATE = 1, opaque while
* GATE = 0, whose forward gate is a static NAND2 of the storage node m and RESET_B (as
* the slave of a flip-flop with an asynchronous reset is built). With RESET_B held at
* 1 (inactive) the NAND inverts m; the feedback mb -> m is a clocked inverter.
* Expected loop: m (written by the feedback) / mb, opaque at GATE = 0.
.subckt latch_nand_reset D GATE RESET_B VGND VNB VPB VPWR Q
Xg1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg2 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input transmission gate D -> m, conducts at GATE = 1
Xt1 D GATE m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2 D gn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* forward NAND2(m, RESET_B) -> mb
Xa1 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xa2 mb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xa3 mb m n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa4 n1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* feedback clocked inverter mb -> m, enabled at GATE = 0
Xb1 x1 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2 m GATE x1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 x2 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4 m gn x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo1 Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo2 Q mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends latch_nand_reset
