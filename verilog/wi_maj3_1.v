`timescale 1ns/1ps
`celldefine
module wi_maj3_1 (Y, A, B, C);
  output Y;
  input A, B, C;

  assign Y = (A&B)|(B&C)|(A&C);

  specify
    (A +=> Y) = (0.1900, 0.1961);
    (B +=> Y) = (0.1910, 0.1983);
    (C +=> Y) = (0.1825, 0.1906);
  endspecify
endmodule
`endcelldefine
