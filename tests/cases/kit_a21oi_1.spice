* kit_a21oi_1: sky130_fd_sc_hd__a21oi_1 drawn as sticks, with the kit's pfet_01v8_hvt
.subckt kit_a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA2 VGND A2 x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPB Y B1 n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMNB Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA2 n1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMNA1 x A1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
