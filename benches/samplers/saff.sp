* sense-amplifier flip-flop: a strongarm latch that compares D with its complement
* at the rising CLK edge, and a NAND set-reset latch that holds the decision
.subckt saff CLK D Q VGND VNB VPB VPWR scale=1
* complement of D
xdi1 db D VGND VNB nfet width={0.65*scale} length=0.30
xdi2 db D VPWR VPB pfet width={1.00*scale} length=0.30
* input pair and tail
xin1 a D t VNB nfet width={1.00*scale} length=0.30
xin2 b db t VNB nfet width={1.00*scale} length=0.30
xtail t CLK VGND VNB nfet width=1.00
* cross-coupled pair
xcn1 sb rb a VNB nfet width=0.65
xcn2 rb sb b VNB nfet width=0.65
xcp1 sb rb VPWR VPB pfet width=0.42
xcp2 rb sb VPWR VPB pfet width=0.42
* precharge while CLK is low
xpc1 sb CLK VPWR VPB pfet width=0.42
xpc2 rb CLK VPWR VPB pfet width=0.42
xpc3 a CLK VPWR VPB pfet width=0.42
xpc4 b CLK VPWR VPB pfet width=0.42
* keeps a path to ground from the side that lost, so the decision is static while CLK is high
xkeep a VPWR b VNB nfet width=0.42 length=0.50
* set-reset latch, Q = 1 when sb falls
xq1 Q sb VPWR VPB pfet width=0.64
xq2 Q qb VPWR VPB pfet width=0.64
xq3 Q sb qn VNB nfet width=0.65
xq4 qn qb VGND VNB nfet width=0.65
xr1 qb rb VPWR VPB pfet width=0.64
xr2 qb Q VPWR VPB pfet width=0.64
xr3 qb rb rn VNB nfet width=0.65
xr4 rn Q VGND VNB nfet width=0.65
.ends
