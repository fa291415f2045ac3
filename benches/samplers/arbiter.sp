* NAND arbiter between the rising edges of D and CLK, with a hold stage
* a falls when D comes first, b falls when CLK comes first
.subckt arbiter CLK D Q VGND VNB VPB VPWR scale=1
* D side of the arbiter
xa1 a D an VNB nfet width={0.65*scale} length=0.30
xa2 an b VGND VNB nfet width={0.65*scale} length=0.30
xa3 a D VPWR VPB pfet width={0.84*scale} length=0.30
xa4 a b VPWR VPB pfet width={0.84*scale} length=0.30
* CLK side of the arbiter
xb1 b CLK bn VNB nfet width={0.65*scale} length=0.30
xb2 bn a VGND VNB nfet width={0.65*scale} length=0.30
xb3 b CLK VPWR VPB pfet width={0.84*scale} length=0.30
xb4 b a VPWR VPB pfet width={0.84*scale} length=0.30
* hold stage
xhold CLK a Q VGND VNB VPB VPWR hold
.ends
