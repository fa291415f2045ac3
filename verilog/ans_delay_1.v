// written by char/characterise.py: the functional model of ans_delay_1, with delays from lib/anstick__tt_025C_1v80.lib
`timescale 1ns / 1ps

module ans_delay_1 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  output Y;

  buf (Y, A);

  specify
    (A => Y) = (0.069, 0.113);
  endspecify
endmodule
