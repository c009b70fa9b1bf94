// written by wistick lib from the typical Liberty
`timescale 1ns/1ps
`celldefine
module wi_dlyflt_1 (Y, A);
  output Y;
  input A;

  // pulses on A shorter than HIGH_NS (from 0) or LOW_NS (from 1) never reach Y
  parameter real HIGH_NS = 0.403;
  parameter real LOW_NS = 0.410;

  assign #(HIGH_NS, LOW_NS) Y = A;

  specify
    (A +=> Y) = (0.6006, 0.5963);
  endspecify
endmodule
`endcelldefine
