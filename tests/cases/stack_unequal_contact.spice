* stack_unequal_contact: a pull-down of two nfets in series, 0.65 and 0.42 um wide, under one pfet
.subckt stack_unequal_contact A B VGND VNB VPB VPWR Y
XMP Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMNB x B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA Y A x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
