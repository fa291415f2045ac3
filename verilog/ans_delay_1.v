`timescale 1ns / 1ps

module ans_delay_1 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  output Y;

  buf (Y, A);
endmodule
