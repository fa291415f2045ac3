* met1_two_heights: a buffer of two inverters in two fingers each
.subckt met1_two_heights A VGND VNB VPB VPWR Y
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMPB n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMNC Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMND Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMPD Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
