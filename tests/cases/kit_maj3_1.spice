* kit_maj3_1: sky130_fd_sc_hd__maj3_1 drawn as sticks, with the kit's pfet_01v8_hvt
.subckt kit_maj3_1 A B C VGND VNB VPB VPWR X
XMPA1 VPWR A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNB1 xn B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB2 n3 B xn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX X xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA1 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB2 p3 B xn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPC2 VPWR C p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPX X xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMNC2 VGND C n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC1 n1 C xn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 p1 C xn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPB1 xn B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
