* pad_stub: an inverter whose input pad joins the gate through a 0.15 um stub
.subckt pad_stub A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
