* ans_tap_1 well and substrate tie, no devices
.subckt ans_tap_1 VGND VNB VPB VPWR
.ends
