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
    if (!T2 && !T1 && !T0) (A => Y) = (0.119, 0.146);
    if (!T2 && !T1 && T0) (A => Y) = (0.101, 0.144);
    if (!T2 && T1 && !T0) (A => Y) = (0.096, 0.143);
    if (!T2 && T1 && T0) (A => Y) = (0.090, 0.143);
    if (T2 && !T1 && !T0) (A => Y) = (0.089, 0.143);
    if (T2 && !T1 && T0) (A => Y) = (0.086, 0.142);
    if (T2 && T1 && !T0) (A => Y) = (0.084, 0.142);
    if (T2 && T1 && T0) (A => Y) = (0.082, 0.141);
  endspecify
endmodule
