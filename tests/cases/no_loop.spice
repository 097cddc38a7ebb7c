* Hand-written clocked buffer with no feedback: D -> inverter -> transmission
* gate -> inverter -> Q. No latch loop.
.subckt no_loop D CLK VGND VNB VPB VPWR Q
Xg1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xg2 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xi1 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi2 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xt1 db CLK m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2 db cn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xo1 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xo2 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends no_loop
