* Written for the node-finder tests: an integrated clock gate. Its latch is transparent
* while CLK = 0: clock nets cb = !CLK, ct = CLK; input clocked inverter GATE -> sto, on
* at CLK = 0 (pfet gate ct, nfet gate cb); forward inverter sto -> en (the latched
* enable); feedback clocked inverter en -> sto, on at CLK = 1 (pfet gate cb, nfet gate
* ct). Output: nb = NAND2(en, CLK) (pfets in parallel, nfets in series), GCLK = !nb =
* CLK AND en. The NAND with CLK gives no second loop.
* Expected loop: sto / en, opaque at CLK = 1.
.subckt icg_nand_out CLK GATE VGND VNB VPB VPWR GCLK
Xc1 cb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2 cb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc3 VGND cb ct VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc4 VPWR cb ct VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* input clocked inverter GATE -> sto, on at CLK = 0
Xi1 VPWR GATE iu VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xi2 iu ct sto VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xi3 VGND GATE id VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi4 id cb sto VNB sky130_fd_pr__nfet_01v8 w=0.39 l=0.15
* forward inverter sto -> en
Xf1 en sto VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xf2 en sto VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* feedback clocked inverter en -> sto, on at CLK = 1
Xb1 bu en VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb2 sto cb bu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xb3 bd en VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb4 sto ct bd VNB sky130_fd_pr__nfet_01v8 w=0.39 l=0.15
* output NAND2(en, CLK) -> nb, GCLK = !nb
Xn1 nb en VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn2 nb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn3 nb en nx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn4 nx CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo1 GCLK nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends icg_nand_out
