// a smaller wi_block, three voted lanes and two filtered inputs built by generate loops
module wi_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [2:0] d,
    input  wire [1:0] a,
    output wire [2:0] q,
    output wire [1:0] s
);
    wire [2:0] bank0, bank1, bank2, bank0_n, bank1_n, bank2_n, voted, q_n;
    wire [1:0] filtered, s_n;

    genvar i;
    generate
        for (i = 0; i < 3; i = i + 1) begin : lane
            sg13g2_dfrbp_1 b0 (.CLK(clk), .D(d[i]), .RESET_B(rst_n), .Q(bank0[i]), .Q_N(bank0_n[i]));
            sg13g2_dfrbp_1 b1 (.CLK(clk), .D(d[i]), .RESET_B(rst_n), .Q(bank1[i]), .Q_N(bank1_n[i]));
            sg13g2_dfrbp_1 b2 (.CLK(clk), .D(d[i]), .RESET_B(rst_n), .Q(bank2[i]), .Q_N(bank2_n[i]));
            wi_maj3_1 vote (.A(bank0[i]), .B(bank1[i]), .C(bank2[i]), .Y(voted[i]));
            sg13g2_dfrbp_1 out (.CLK(clk), .D(voted[i]), .RESET_B(rst_n), .Q(q[i]), .Q_N(q_n[i]));
        end

        for (i = 0; i < 2; i = i + 1) begin : sync
            wi_dlyflt_1 flt (.A(a[i]), .Y(filtered[i]));
            sg13g2_dfrbp_1 m (.CLK(clk), .D(filtered[i]), .RESET_B(rst_n), .Q(s[i]), .Q_N(s_n[i]));
        end
    endgenerate
endmodule
