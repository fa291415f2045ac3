* kit_inv_1: sky130_fd_sc_hd__inv_1 drawn as sticks, with the kit's pfet_01v8_hvt
.subckt kit_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends
