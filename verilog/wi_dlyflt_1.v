`timescale 1ns/1ps
`celldefine
module wi_dlyflt_1 (Y, A);
  output Y;
  input A;

  assign Y = A;

  specify
    (A +=> Y) = (0.6006, 0.5963);
  endspecify
endmodule
`endcelldefine
