// wistick row cells in rows of sg13g2_stdcell: three banks of sg13g2_dfrbp_1 voted bit by bit by wi_maj3_1,
// and a wi_dlyflt_1 on each asynchronous input before its two-flop synchroniser
module wi_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] d,
    input  wire [3:0] a,
    output wire [7:0] q,
    output wire       parity,
    output wire [3:0] s
);
    wire [7:0] bank0, bank1, bank2, bank0_n, bank1_n, bank2_n, voted, voted_n;
    wire [3:0] filtered, meta, meta_n, s_n;
    wire [7:0] chain;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : lane
            sg13g2_dfrbp_1 b0 (.CLK(clk), .D(d[i]), .RESET_B(rst_n), .Q(bank0[i]), .Q_N(bank0_n[i]));
            sg13g2_dfrbp_1 b1 (.CLK(clk), .D(d[i]), .RESET_B(rst_n), .Q(bank1[i]), .Q_N(bank1_n[i]));
            sg13g2_dfrbp_1 b2 (.CLK(clk), .D(d[i]), .RESET_B(rst_n), .Q(bank2[i]), .Q_N(bank2_n[i]));
            wi_maj3_1 vote (.A(bank0[i]), .B(bank1[i]), .C(bank2[i]), .Y(voted[i]));
            sg13g2_dfrbp_1 out (.CLK(clk), .D(voted[i]), .RESET_B(rst_n), .Q(q[i]), .Q_N(voted_n[i]));
        end

        // parity of the voted byte
        assign chain[0] = voted[0];
        for (i = 1; i < 8; i = i + 1) begin : par
            sg13g2_xor2_1 x (.A(chain[i - 1]), .B(voted[i]), .X(chain[i]));
        end

        for (i = 0; i < 4; i = i + 1) begin : sync
            wi_dlyflt_1 flt (.A(a[i]), .Y(filtered[i]));
            sg13g2_dfrbp_1 m (.CLK(clk), .D(filtered[i]), .RESET_B(rst_n), .Q(meta[i]), .Q_N(meta_n[i]));
            sg13g2_dfrbp_1 o (.CLK(clk), .D(meta[i]), .RESET_B(rst_n), .Q(s[i]), .Q_N(s_n[i]));
        end
    endgenerate

    sg13g2_buf_1 parity_buf (.A(chain[7]), .X(parity));
endmodule
