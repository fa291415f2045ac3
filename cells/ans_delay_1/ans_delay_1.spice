* ans_delay_1: fast-line stage, ans_trimdelay_1 with every starving branch on
* sizes from the study Delay stage sizing, mp1 and mn1 in two fingers and mp2 in four
* drawn at scale 1 of the study Mismatch budget
.subckt ans_delay_1 A VGND VNB VPB VPWR Y
XMP1A n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1B n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1A n1 A x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.35
XMN1B n1 A x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.35
XMB x VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.50
XMT0 x VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=1.00
XMT1 x VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.52
XMT2 x VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.25
XMP2A Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
XMP2B Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
XMP2C Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
XMP2D Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
XMN2 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
