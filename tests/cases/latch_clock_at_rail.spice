* Hand-written latch, transparent while GATE = 1, opaque while GATE = 0.
* Clock nets from a two-inverter chain: gn = not GATE, gp = GATE. The feedback
* clocked inverter has its series devices in the other order: the clock
* devices next to the rails, the data devices next to the output node m.
.subckt latch_clock_at_rail GATE D VPWR VPB VGND VNB Q
Xg1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg2 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xg3 VGND gn gp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg4 VPWR gn gp VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xt1 m gp D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2 m gn D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xf1 VGND m mb VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xf2 VPWR m mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* feedback mb -> m, enabled at GATE = 0 (gp low for the pfet, gn high for the nfet)
Xb1 VPWR gp y1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2 y1 mb m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 VGND gn y2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4 y2 mb m VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
Xo1 Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2 Q mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends latch_clock_at_rail
