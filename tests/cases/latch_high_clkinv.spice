* Written for the node-finder tests: a latch transparent while GATE = 1, built of
* clocked inverters. Clock nets: cb = !GATE, ct = GATE. D -> db (inverter); input
* clocked inverter db -> sto, on at GATE = 1 (pfet gate cb, nfet gate ct); forward
* inverter sto -> fwd; feedback clocked inverter fwd -> sto, on at GATE = 0 (pfet gate
* ct, nfet gate cb); Q = !fwd. The node the feedback writes (sto) sorts after its
* partner (fwd), so a finder that took the pair in name order would be caught.
* Expected loop: sto (written by the feedback) / fwd, opaque at GATE = 0.
.subckt latch_high_clkinv D GATE VGND VNB VPB VPWR Q
Xc1 cb GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2 cb GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc3 VGND cb ct VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc4 VPWR cb ct VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xd1 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd2 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* input clocked inverter db -> sto, on at GATE = 1
Xi1 VPWR db iu VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xi2 iu cb sto VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xi3 VGND db id VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi4 id ct sto VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
* forward inverter sto -> fwd
Xf1 fwd sto VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xf2 fwd sto VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* feedback clocked inverter fwd -> sto, on at GATE = 0
Xb1 bu fwd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2 sto ct bu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 bd fwd VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
Xb4 sto cb bd VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
* output inverter
Xo1 Q fwd VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2 Q fwd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends latch_high_clkinv
