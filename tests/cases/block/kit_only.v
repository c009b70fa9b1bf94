module wi_block (clk,
    rst_n,
    d,
    q);
 input clk;
 input rst_n;
 input d;
 output q;

 wire net1;

 sg13g2_buf_1 input1 (.A(d),
    .X(net1));
 sg13g2_dfrbp_1 flop (.RESET_B(rst_n),
    .D(net1),
    .Q(q),
    .CLK(clk));
endmodule
