`timescale 1ns/1ps
// two-stage dual-edge shift registers in zero-delay simulation; after every edge the second stage must hold what
// the first stage held before that edge
module tb;
  reg clk = 0, d = 0;
  wire q1m, q2m, q1o, q2o;
  det_mux m1 (.CLK(clk), .D(d), .Q(q1m));
  det_mux m2 (.CLK(clk), .D(q1m), .Q(q2m));
  det_one o1 (.CLK(clk), .D(d), .Q(q1o));
  det_one o2 (.CLK(clk), .D(q1o), .Q(q2o));
  integer i;
  integer wrong_mux = 0, wrong_one = 0, judged = 0;
  reg [63:0] bits = 64'hA5F0_3C96_0FF1_2D4B;
  reg before_mux, before_one;
  initial begin
    for (i = 0; i < 64; i = i + 1) begin
      d = bits[i];
      before_mux = q1m;
      before_one = q1o;
      #5 clk = ~clk;
      #1;
      if (i >= 2) begin
        judged = judged + 1;
        if (q2m !== before_mux) wrong_mux = wrong_mux + 1;
        if (q2o !== before_one) wrong_one = wrong_one + 1;
      end
    end
    $display("edges %0d wrong_mux %0d wrong_one %0d", judged, wrong_mux, wrong_one);
    $finish;
  end
endmodule
