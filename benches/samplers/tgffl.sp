* transmission-gate master-slave flip-flop, of the kit's dfxtp kind, with long-channel inverters
* where the decision is made: the clock input, the D input and the master's inverter
* CLK drives two inverters (clkn, clkp), D enters through an inverter, Q = D
.subckt tgffl CLK D Q VGND VNB VPB VPWR scale=1
* clock
xci1 clkn CLK VGND VNB nfet width={0.42*scale} length=0.30
xci2 clkn CLK VPWR VPB pfet width={0.64*scale} length=0.30
xci3 clkp clkn VGND VNB nfet width={0.42*scale}
xci4 clkp clkn VPWR VPB pfet width={0.64*scale}
* input inverter
xdi1 dn D VGND VNB nfet width={0.42*scale} length=0.30
xdi2 dn D VPWR VPB pfet width={0.64*scale} length=0.30
* master, transparent while CLK is low
xmt1 m1 clkn dn VNB nfet width={0.42*scale}
xmt2 m1 clkp dn VPB pfet width={0.42*scale}
xmi1 m2 m1 VGND VNB nfet width={0.42*scale} length=0.30
xmi2 m2 m1 VPWR VPB pfet width={0.64*scale} length=0.30
xmf1 m1 clkp mfn VNB nfet width=0.42
xmf2 mfn m2 VGND VNB nfet width=0.42
xmf3 m1 clkn mfp VPB pfet width=0.42
xmf4 mfp m2 VPWR VPB pfet width=0.42
* slave, transparent while CLK is high
xst1 s1 clkp m2 VNB nfet width={0.42*scale}
xst2 s1 clkn m2 VPB pfet width={0.42*scale}
xsi1 s2 s1 VGND VNB nfet width=0.42
xsi2 s2 s1 VPWR VPB pfet width=0.64
xsf1 s1 clkn sfn VNB nfet width=0.42
xsf2 sfn s2 VGND VNB nfet width=0.42
xsf3 s1 clkp sfp VPB pfet width=0.42
xsf4 sfp s2 VPWR VPB pfet width=0.42
* output, Q = not s2
xqi1 Q s2 VGND VNB nfet width=0.42
xqi2 Q s2 VPWR VPB pfet width=0.64
.ends
