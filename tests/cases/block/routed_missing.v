module wi_block (clk,
    rst_n,
    a,
    d,
    q,
    s);
 input clk;
 input rst_n;
 input [1:0] a;
 input [2:0] d;
 output [2:0] q;
 output [1:0] s;

 wire \bank0[0] ;
 wire \bank0[1] ;
 wire \bank0[2] ;
 wire \bank0_n[0] ;
 wire \bank0_n[1] ;
 wire \bank0_n[2] ;
 wire \bank1[0] ;
 wire \bank1[1] ;
 wire \bank1[2] ;
 wire \bank1_n[0] ;
 wire \bank1_n[1] ;
 wire \bank1_n[2] ;
 wire \bank2[0] ;
 wire \bank2[1] ;
 wire \bank2[2] ;
 wire \bank2_n[0] ;
 wire \bank2_n[1] ;
 wire \bank2_n[2] ;
 wire \filtered[0] ;
 wire \filtered[1] ;
 wire \q_n[0] ;
 wire \q_n[1] ;
 wire \q_n[2] ;
 wire \s_n[0] ;
 wire \s_n[1] ;
 wire \voted[0] ;
 wire \voted[1] ;
 wire \voted[2] ;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;

 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_4 clkbuf_1_0__f_clk (.X(clknet_1_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_1_1__f_clk (.X(clknet_1_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_1 input1 (.A(d[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(d[1]),
    .X(net2));
 sg13g2_buf_1 input3 (.A(d[2]),
    .X(net3));
 sg13g2_buf_1 input4 (.A(rst_n),
    .X(net4));
 sg13g2_buf_1 output5 (.A(net5),
    .X(q[0]));
 sg13g2_buf_1 output6 (.A(net6),
    .X(q[1]));
 sg13g2_buf_1 output7 (.A(net7),
    .X(q[2]));
 sg13g2_buf_1 output8 (.A(net8),
    .X(s[0]));
 sg13g2_buf_1 output9 (.A(net9),
    .X(s[1]));
 sg13g2_dfrbp_1 \lane[0].b0  (.RESET_B(net4),
    .D(net1),
    .Q(\bank0[0] ),
    .Q_N(\bank0_n[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbp_1 \lane[0].b1  (.RESET_B(net4),
    .D(net1),
    .Q(\bank1[0] ),
    .Q_N(\bank1_n[0] ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbp_1 \lane[0].b2  (.RESET_B(net4),
    .D(net1),
    .Q(\bank2[0] ),
    .Q_N(\bank2_n[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbp_1 \lane[0].out  (.RESET_B(net4),
    .D(\voted[0] ),
    .Q(net5),
    .Q_N(\q_n[0] ),
    .CLK(clknet_1_1__leaf_clk));
 wi_maj3_1 \lane[0].vote  (.A(\bank0[0] ),
    .B(\bank1[0] ),
    .C(\bank2[0] ),
    .Y(\voted[0] ));
 sg13g2_dfrbp_1 \lane[1].b0  (.RESET_B(net4),
    .D(net2),
    .Q(\bank0[1] ),
    .Q_N(\bank0_n[1] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbp_1 \lane[1].b1  (.RESET_B(net4),
    .D(net2),
    .Q(\bank1[1] ),
    .Q_N(\bank1_n[1] ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbp_1 \lane[1].b2  (.RESET_B(net4),
    .D(net2),
    .Q(\bank2[1] ),
    .Q_N(\bank2_n[1] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbp_1 \lane[1].out  (.RESET_B(net4),
    .D(\voted[1] ),
    .Q(net6),
    .Q_N(\q_n[1] ),
    .CLK(clknet_1_1__leaf_clk));
 wi_maj3_1 \lane[1].vote  (.A(\bank0[1] ),
    .B(\bank1[1] ),
    .C(\bank2[1] ),
    .Y(\voted[1] ));
 sg13g2_dfrbp_1 \lane[2].b0  (.RESET_B(net4),
    .D(net3),
    .Q(\bank0[2] ),
    .Q_N(\bank0_n[2] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbp_1 \lane[2].b1  (.RESET_B(net4),
    .D(net3),
    .Q(\bank1[2] ),
    .Q_N(\bank1_n[2] ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbp_1 \lane[2].b2  (.RESET_B(net4),
    .D(net3),
    .Q(\bank2[2] ),
    .Q_N(\bank2_n[2] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbp_1 \lane[2].out  (.RESET_B(net4),
    .D(\voted[2] ),
    .Q(net7),
    .Q_N(\q_n[2] ),
    .CLK(clknet_1_1__leaf_clk));
 wi_maj3_1 \lane[2].vote  (.A(\bank0[2] ),
    .B(\bank1[2] ),
    .C(\bank2[2] ),
    .Y(\voted[2] ));
 wi_dlyflt_1 \sync[0].flt  (.A(a[0]),
    .Y(\filtered[0] ));
 sg13g2_dfrbp_1 \sync[0].m  (.RESET_B(net4),
    .D(\filtered[0] ),
    .Q(net8),
    .Q_N(\s_n[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbp_1 \sync[1].m  (.RESET_B(net4),
    .D(\filtered[1] ),
    .Q(net9),
    .Q_N(\s_n[1] ),
    .CLK(clknet_1_0__leaf_clk));
endmodule
