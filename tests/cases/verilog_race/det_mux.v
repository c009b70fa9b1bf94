// Liberty-style dual-edge model: two registers and a clock multiplexer
`timescale 1ns/1ps
module det_mux (input CLK, input D, output Q);
  reg iq1, iq2;
  always @(posedge CLK) iq1 <= D;
  always @(negedge CLK) iq2 <= D;
  assign Q = CLK ? iq1 : iq2;
endmodule
