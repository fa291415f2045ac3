* ans_trimdelay_1: slow-line stage, the starving branches mt0 to mt2 switched by T0 to T2
* sizes as ans_delay_1, mp1 in three fingers, mn1 in four, mp2 in seven and the rest in two
* drawn at scale 2 of the study Mismatch budget
.subckt ans_trimdelay_1 A T0 T1 T2 VGND VNB VPB VPWR Y
XMP1A n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.56 l=0.15
XMP1B n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.56 l=0.15
XMP1C n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.56 l=0.15
XMN1A n1 A x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.35
XMN1B n1 A x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.35
XMN1C n1 A x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.35
XMN1D n1 A x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.35
XMBA x VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.50
XMBB x VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.50
XMT0A x T0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=1.00
XMT0B x T0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=1.00
XMT1A x T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.52
XMT1B x T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.52
XMT2A x T2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.25
XMT2B x T2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.25
XMP2A Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
XMP2B Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
XMP2C Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
XMP2D Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
XMP2E Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
XMP2F Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
XMP2G Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
XMN2A Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2B Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
