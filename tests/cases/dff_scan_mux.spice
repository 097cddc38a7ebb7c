* Written for the node-finder tests: a rising-edge flip-flop behind an inverting scan
* mux (D while SCE = 0, SCD while SCE = 1). Clock nets: c1 = !CLK, c2 = CLK.
* Expected: master m / mb opaque at CLK = 1, slave s / sb opaque at CLK = 0, with SCE
* held at 0; the mux adds no loop.
.subckt dff_scan_mux CLK D SCD SCE VGND VNB VPB VPWR Q
Xc1n c1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1p c1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc2n c2 c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2p c2 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* inverting scan mux: mx = !D while SCE = 0, !SCD while SCE = 1
Xsen sceb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsep sceb SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xu1 u1 SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xu2 mx D u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xu3 u2 SCD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xu4 mx sceb u2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xd1 mx D d1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd2 d1 sceb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd3 mx SCE d2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd4 d2 SCD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master: input transmission gate, inverter m -> mb, clocked-inverter feedback mb -> m
Xtmn mx c1 m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtmp mx c2 m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xfmn mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfmp mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xbm1 bmu mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xbm2 m c1 bmu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xbm3 bmd mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbm4 m c2 bmd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave: transmission gate mb -> s, inverter s -> sb, clocked-inverter feedback sb -> s
Xtsn mb c2 s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtsp mb c1 s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xfsn sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfsp sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xbs1 bsu sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xbs2 s c2 bsu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xbs3 bsd sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbs4 s c1 bsd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output Q = !sb
Xon Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xop Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends dff_scan_mux
