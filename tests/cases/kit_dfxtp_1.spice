* kit_dfxtp_1: sky130_fd_sc_hd__dfxtp_1 drawn as sticks, with the kit's pfet_01v8_hvt
* the kit's 0.36 um special_nfet_01v8 transmission gates are nfet_01v8 of 0.42 um here
.subckt kit_dfxtp_1 CLK D VGND VNB VPB VPWR Q
XMPT4 pf2 clkp s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNS sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPT2 pf clkn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPT3 mb clkn s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPT1 db clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPD db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPM mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMNM mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNF2 nf2 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMPF pf mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPQ Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMNT4 nf2 clkn s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNT3 mb clkp s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNF nf mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNT2 nf clkp m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCKB clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNT1 db clkn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCK clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPCK clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPCKB clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMND db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPF2 pf2 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNQ Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
