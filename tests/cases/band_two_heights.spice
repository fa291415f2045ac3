* band_two_heights: a two-input nand whose B contact lies above the common poly contact band
.subckt band_two_heights A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMNB x B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA Y A x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
