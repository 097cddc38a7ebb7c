* Written for the node-finder tests: the latch of latch_high_clkinv.spice (transparent
* while GATE = 1, clocked inverters) whose forward gate is a static NAND2 of sto and the
* active-low RESET_B: pfets gated by sto and RESET_B in parallel from VPWR to fwd; nfets
* gated by sto and RESET_B in series from fwd to VGND. RESET_B = 0 forces fwd to 1 and
* Q = !fwd to 0. With RESET_B held at 1 (inactive) the NAND inverts sto.
* Expected loop: sto / fwd, opaque at GATE = 0, with RESET_B held at 1; none with
* RESET_B held at 0 or not held.
.subckt latch_high_nand_reset D GATE RESET_B VGND VNB VPB VPWR Q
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
* forward NAND2(sto, RESET_B) -> fwd
Xa1 VPWR sto fwd VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xa2 fwd RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xa3 fwd sto an VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xa4 an RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* feedback clocked inverter fwd -> sto, on at GATE = 0
Xb1 bu fwd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2 sto ct bu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 bd fwd VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4 sto cb bd VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
* output inverter
Xo1 Q fwd VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2 Q fwd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends latch_high_nand_reset
