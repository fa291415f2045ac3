* matched input buffers into a NAND arbiter between the rising edges of their outputs, with a hold stage
* the first inverter of each buffer is large to match the two inputs, the second sharpens the edge
* a falls when D comes first, b falls when CLK comes first
.subckt arbinv CLK D Q VGND VNB VPB VPWR scale=1
* D buffer
xdi1 dn D VGND VNB nfet width={0.65*scale} length=0.30
xdi2 dn D VPWR VPB pfet width={1.00*scale} length=0.30
xdi3 dd dn VGND VNB nfet width=0.65
xdi4 dd dn VPWR VPB pfet width=1.00
* CLK buffer
xci1 cn CLK VGND VNB nfet width={0.65*scale} length=0.30
xci2 cn CLK VPWR VPB pfet width={1.00*scale} length=0.30
xci3 cc cn VGND VNB nfet width=0.65
xci4 cc cn VPWR VPB pfet width=1.00
* arbiter
xa1 a dd an VNB nfet width=0.65
xa2 an b VGND VNB nfet width=0.65
xa3 a dd VPWR VPB pfet width=0.64
xa4 a b VPWR VPB pfet width=0.64
xb1 b cc bn VNB nfet width=0.65
xb2 bn a VGND VNB nfet width=0.65
xb3 b cc VPWR VPB pfet width=0.64
xb4 b a VPWR VPB pfet width=0.64
* hold stage
* the hold stage takes the buffered clock, so both inputs load their taps alike
xhold cc a Q VGND VNB VPB VPWR hold
.ends
