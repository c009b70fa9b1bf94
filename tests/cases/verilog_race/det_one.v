// one register loaded on both edges, with no clock term in Q
`timescale 1ns/1ps
module det_one (input CLK, input D, output Q);
  reg state;
  always @(posedge CLK or negedge CLK) state <= D;
  assign Q = state;
endmodule
