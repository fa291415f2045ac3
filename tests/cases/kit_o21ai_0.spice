* kit_o21ai_0: sky130_fd_sc_hd__o21ai_0 drawn as sticks, with the kit's pfet_01v8_hvt
.subckt kit_o21ai_0 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA2 x A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB VPWR B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNB Y B1 x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA1 VGND A1 x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPA2 Y A2 p VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
