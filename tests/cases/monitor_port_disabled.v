// pe_port4 with only its monitor, whose NAND input A is tied low instead of mon_en
module pe_port4 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] d,
    input  wire [1:0] sel_d,
    input  wire [1:0] code_d,
    input  wire       mon_en,
    output wire [3:0] q,
    output wire [1:0] sel,
    output wire [1:0] code,
    output wire       mon_out
);

    wire ring_0, ring_1, ring_2, ring_3;

    sg13g2_nand2_1 mon_enable (.A(1'b0), .B(ring_3), .Y(ring_0));
    pe_sfdly_1 mon_delay_1 (.A(ring_0), .Y(ring_1));
    pe_sfdly_1 mon_delay_2 (.A(ring_1), .Y(ring_2));
    pe_sfdly_1 mon_delay_3 (.A(ring_2), .Y(ring_3));

    wire div_1, div_2, div_3, div_4;
    wire div_1_n, div_2_n, div_3_n, div_4_n;

    sg13g2_dfrbp_1 mon_div_1 (.CLK(ring_0), .RESET_B(rst_n), .D(div_1_n), .Q(div_1), .Q_N(div_1_n));
    sg13g2_dfrbp_1 mon_div_2 (.CLK(div_1), .RESET_B(rst_n), .D(div_2_n), .Q(div_2), .Q_N(div_2_n));
    sg13g2_dfrbp_1 mon_div_3 (.CLK(div_2), .RESET_B(rst_n), .D(div_3_n), .Q(div_3), .Q_N(div_3_n));
    sg13g2_dfrbp_1 mon_div_4 (.CLK(div_3), .RESET_B(rst_n), .D(div_4_n), .Q(div_4), .Q_N(div_4_n));

    assign q = 4'b0;
    assign sel = 2'b0;
    assign code = 2'b0;
    assign mon_out = div_4;

endmodule
