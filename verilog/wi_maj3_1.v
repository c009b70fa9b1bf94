// written by wistick lib from the typical Liberty
`timescale 1ns/1ps
`celldefine
module wi_maj3_1 (Y, A, B, C);
  output Y;
  input A, B, C;

  assign Y = (A&B)|(B&C)|(A&C);

  specify
    (A +=> Y) = (0.1956, 0.1955);
    (B +=> Y) = (0.1936, 0.1944);
    (C +=> Y) = (0.1870, 0.1881);
  endspecify
endmodule
`endcelldefine
