* Written for the node-finder tests: a latch, transparent while GATE = 1, whose feedback
* mb -> m is a clocked NAND2 of mb and RESET_B (as the master of a flip-flop with an
* asynchronous reset is built): the two pull-up pfets (gates mb and RESET_B) in parallel
* from VPWR, then the clock pfet; the clock nfet, then nfets gated by mb and RESET_B in
* series to VGND. The forward gate m -> mb is an inverter.
* Expected loop: m / mb, opaque at GATE = 0, with RESET_B held at 1.
.subckt latch_clocked_nand D GATE RESET_B VGND VNB VPB VPWR Q
Xg1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg2 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xt1 D GATE m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2 D gn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xf1 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xf2 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* clocked NAND2(mb, RESET_B) -> m, enabled at GATE = 0
Xb1 p1 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2 p1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 m GATE p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb4 m gn n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb5 n1 mb n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb6 n2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo1 Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo2 Q mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends latch_clocked_nand
