* Hand-written latch, transparent while GATE = 0, opaque while GATE = 1.
* Feedback through an inverter followed by a transmission gate:
* m -> mb (inverter), mb -> fb (inverter), fb -> m (transmission gate, conducts at GATE = 1).
.subckt latch_tg_feedback D GATE VGND VNB VPB VPWR Q
Xg1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg2 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* input transmission gate conducts at GATE = 0 (nfet gate gn, pfet gate GATE)
Xt1 D gn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2 D GATE m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xf1 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xf2 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
Xk1 fb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2 fb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* feedback transmission gate fb -> m conducts at GATE = 1
Xr1 fb GATE m VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
Xr2 fb gn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xo1 Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2 Q mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends latch_tg_feedback
