* kit_nand3_1: sky130_fd_sc_hd__nand3_1 drawn as sticks, with the kit's pfet_01v8_hvt
.subckt kit_nand3_1 A B C VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMNB x2 B x1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC x1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA Y A x2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends
