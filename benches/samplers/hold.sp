* hold stage of the arbiter samplers: a latch that is open only for a short pulse after the
* rising CLK edge, so Q keeps the arbiter's decision while D changes later in the cycle
* decision is low when D came first
.subckt hold CLK decision Q VGND VNB VPB VPWR
* pulse generator
* the pulse lasts three slow inverter delays after CLK rises
xd1 c1 CLK VGND VNB nfet width=0.42 length=0.35
xd2 c1 CLK VPWR VPB pfet width=0.42 length=0.35
xd3 c2 c1 VGND VNB nfet width=0.42 length=0.35
xd4 c2 c1 VPWR VPB pfet width=0.42 length=0.35
xd5 c3 c2 VGND VNB nfet width=0.42 length=0.35
xd6 c3 c2 VPWR VPB pfet width=0.42 length=0.35
xp1 pb CLK pn VNB nfet width=0.65
xp2 pn c3 VGND VNB nfet width=0.65
xp3 pb CLK VPWR VPB pfet width=0.65
xp4 pb c3 VPWR VPB pfet width=0.65
xp5 p pb VGND VNB nfet width=0.65
xp6 p pb VPWR VPB pfet width=1.00
* latch
* open while the pulse p is high
xt1 h p decision VNB nfet width=0.65
xt2 h pb decision VPB pfet width=1.00
xq1 Q h VGND VNB nfet width=0.42
xq2 Q h VPWR VPB pfet width=0.64
xf1 h pb fn VNB nfet width=0.42
xf2 fn Q VGND VNB nfet width=0.42
xf3 h p fp VPB pfet width=0.42
xf4 fp Q VPWR VPB pfet width=0.42
.ends
