* Written for the node-finder tests: a flip-flop on the falling edge of CLK_N.
* Clock nets: c2 = !CLK_N, c1 = CLK_N. The master (m / mb) is transparent while
* CLK_N = 1 and opaque while CLK_N = 0; the slave (s / sb) the other way round.
* Expected: master m / mb opaque at CLK_N = 0, slave s / sb opaque at CLK_N = 1.
.subckt dff_negedge CLK_N D VGND VNB VPB VPWR Q
Xc1n c2 CLK_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1p c2 CLK_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc2n c1 c2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2p c1 c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xdin dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdip dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: input transmission gate, inverter m -> mb, clocked-inverter feedback mb -> m
Xtmn dn c1 m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtmp dn c2 m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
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
.ends dff_negedge
