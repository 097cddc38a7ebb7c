* Written for the node-finder tests: a latch transparent while GATE = 1, of clocked
* inverters, whose forward gate is a static NOR2 of sto and an active-high RESET: pfets
* gated by RESET and sto in series from VPWR to fwd; nfets gated by sto and RESET in
* parallel from fwd to VGND. The input clocked inverter takes D itself (sto = !D while
* open, fwd = D), and Q = fwd through two inverters, so RESET = 1 forces Q to 0. With
* RESET held at 0 (inactive) the NOR inverts sto.
* Expected loop: sto / fwd, opaque at GATE = 0, with RESET held at 0; none with RESET
* held at 1 or not held.
.subckt latch_high_nor_reset D GATE RESET VGND VNB VPB VPWR Q
Xc1 cb GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2 cb GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc3 VGND cb ct VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc4 VPWR cb ct VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* input clocked inverter D -> sto, on at GATE = 1
Xi1 VPWR D iu VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xi2 iu cb sto VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xi3 VGND D id VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi4 id ct sto VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
* forward NOR2(sto, RESET) -> fwd
Xa1 VPWR RESET ap VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xa2 ap sto fwd VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xa3 fwd sto VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa4 VGND RESET fwd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* feedback clocked inverter fwd -> sto, on at GATE = 0
Xb1 bu fwd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2 sto ct bu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 bd fwd VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4 sto cb bd VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
* output: two inverters, Q = fwd
Xo1 qb fwd VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo2 qb fwd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xo3 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo4 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends latch_high_nor_reset
