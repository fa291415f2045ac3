* pad_between_gates: an inverter in two fingers, its gate contact between the two gates
.subckt pad_between_gates A VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMPB Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
