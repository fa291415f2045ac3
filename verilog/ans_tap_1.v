module ans_tap_1 (VGND, VNB, VPB, VPWR);
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
endmodule
