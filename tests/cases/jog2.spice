* jog2: an inverter, 0.65 um nfet and 0.63 um pfet
.subckt jog2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
