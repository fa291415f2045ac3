* kit_nor2_1: sky130_fd_sc_hd__nor2_1 drawn as sticks, with the kit's pfet_01v8_hvt
.subckt kit_nor2_1 A B VGND VNB VPB VPWR Y
XMPA x A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMNA VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPB Y B x VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends
