// written by char/characterise.py: the functional model of ans_trimdelay_1, with delays from lib/anstick__tt_025C_1v80.lib
`timescale 1ns / 1ps

module ans_trimdelay_1 (A, T0, T1, T2, VGND, VNB, VPB, VPWR, Y);
  input A;
  input T0;
  input T1;
  input T2;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  output Y;

  buf (Y, A);

  specify
    if (!T2 && !T1 && !T0) (A => Y) = (0.108, 0.129);
    if (!T2 && !T1 && T0) (A => Y) = (0.093, 0.128);
    if (!T2 && T1 && !T0) (A => Y) = (0.088, 0.127);
    if (!T2 && T1 && T0) (A => Y) = (0.083, 0.127);
    if (T2 && !T1 && !T0) (A => Y) = (0.083, 0.127);
    if (T2 && !T1 && T0) (A => Y) = (0.079, 0.126);
    if (T2 && T1 && !T0) (A => Y) = (0.078, 0.126);
    if (T2 && T1 && T0) (A => Y) = (0.076, 0.126);
  endspecify
endmodule
