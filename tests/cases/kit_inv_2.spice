* kit_inv_2: sky130_fd_sc_hd__inv_2 drawn as sticks, with the kit's pfet_01v8_hvt
.subckt kit_inv_2 A VGND VNB VPB VPWR Y
XMNB Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPB Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends
