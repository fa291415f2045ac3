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
    if (!T2 && !T1 && !T0) (A => Y) = (0.099, 0.117);
    if (!T2 && !T1 && T0) (A => Y) = (0.084, 0.115);
    if (!T2 && T1 && !T0) (A => Y) = (0.080, 0.115);
    if (!T2 && T1 && T0) (A => Y) = (0.075, 0.114);
    if (T2 && !T1 && !T0) (A => Y) = (0.075, 0.114);
    if (T2 && !T1 && T0) (A => Y) = (0.072, 0.114);
    if (T2 && T1 && !T0) (A => Y) = (0.071, 0.114);
    if (T2 && T1 && T0) (A => Y) = (0.069, 0.113);
  endspecify
endmodule
