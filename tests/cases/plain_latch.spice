* Hand-written latch, transparent while GATE = 1, opaque while GATE = 0.
* Clock nets: GATE itself and gn (one inverter). The feedback clocked inverter
* has its data devices next to the rails and its clock devices next to the
* output node m. Storage loop: m -> mb (inverter), mb -> m (clocked inverter).
.subckt plain_latch D GATE VGND VNB VPB VPWR Q
Xg1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg2 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* input transmission gate D -> m, conducts at GATE = 1
Xt1 D GATE m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2 D gn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* forward inverter m -> mb
Xf1 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xf2 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* feedback mb -> m, enabled at GATE = 0
Xb1 x1 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2 m GATE x1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 x2 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4 m gn x2 VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
* output inverter
Xo1 Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2 Q mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends plain_latch
