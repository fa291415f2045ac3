* kit_mux2i_1: sky130_fd_sc_hd__mux2i_1 drawn as sticks, with the kit's pfet_01v8_hvt
.subckt kit_mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
XMPSI sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPS p0 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPA0 Y A0 p0 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMNS n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPSB p1 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMNSB n0 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNSI sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA0 Y A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
