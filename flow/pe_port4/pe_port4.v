// pe_port4: the four-bit output port of peak-damper, first version. The
// data, filter-select and bias-code bits are held in kit flip-flops. Lane 0
// passes the positive spike filter pe_psf_4, set by the two select bits, and
// the other outputs go straight to block pins until their filters, buffers
// and pads exist. A ring of three
// pe_sfdly_1 cells, closed by a NAND that enables it, runs freely and is
// divided by sixteen in a ripple of four flip-flops, so mon_out's period is
// sixteen ring periods and tracks the unit delay (about 40 ns at the typical
// corner and 65 ns at the slow one).
//
// Every cell is instantiated by name so that the flow's keep.tcl can hold
// each one as written. The ring is combinational feedback on purpose.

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

    // Data bits
    wire lane_0;

    sg13g2_dfrbp_1 data_q0 (.CLK(clk), .RESET_B(rst_n), .D(d[0]), .Q(lane_0), .Q_N());
    sg13g2_dfrbp_1 data_q1 (.CLK(clk), .RESET_B(rst_n), .D(d[1]), .Q(q[1]), .Q_N());
    sg13g2_dfrbp_1 data_q2 (.CLK(clk), .RESET_B(rst_n), .D(d[2]), .Q(q[2]), .Q_N());
    sg13g2_dfrbp_1 data_q3 (.CLK(clk), .RESET_B(rst_n), .D(d[3]), .Q(q[3]), .Q_N());

    // Filter select and bias code
    sg13g2_dfrbp_1 sel_q0 (.CLK(clk), .RESET_B(rst_n), .D(sel_d[0]), .Q(sel[0]), .Q_N());
    sg13g2_dfrbp_1 sel_q1 (.CLK(clk), .RESET_B(rst_n), .D(sel_d[1]), .Q(sel[1]), .Q_N());
    sg13g2_dfrbp_1 code_q0 (.CLK(clk), .RESET_B(rst_n), .D(code_d[0]), .Q(code[0]), .Q_N());
    sg13g2_dfrbp_1 code_q1 (.CLK(clk), .RESET_B(rst_n), .D(code_d[1]), .Q(code[1]), .Q_N());

    // Lane 0 spike filter
    pe_psf_4 filter_0 (.A(lane_0), .S0(sel[0]), .S1(sel[1]), .Y(q[0]));

    // Delay monitor ring
    wire ring_0, ring_1, ring_2, ring_3;

    sg13g2_nand2_1 mon_enable (.A(mon_en), .B(ring_3), .Y(ring_0));
    pe_sfdly_1 mon_delay_1 (.A(ring_0), .Y(ring_1));
    pe_sfdly_1 mon_delay_2 (.A(ring_1), .Y(ring_2));
    pe_sfdly_1 mon_delay_3 (.A(ring_2), .Y(ring_3));

    // Divide by sixteen
    wire div_1, div_2, div_3, div_4;
    wire div_1_n, div_2_n, div_3_n, div_4_n;

    sg13g2_dfrbp_1 mon_div_1 (.CLK(ring_0), .RESET_B(rst_n), .D(div_1_n), .Q(div_1), .Q_N(div_1_n));
    sg13g2_dfrbp_1 mon_div_2 (.CLK(div_1), .RESET_B(rst_n), .D(div_2_n), .Q(div_2), .Q_N(div_2_n));
    sg13g2_dfrbp_1 mon_div_3 (.CLK(div_2), .RESET_B(rst_n), .D(div_3_n), .Q(div_3), .Q_N(div_3_n));
    sg13g2_dfrbp_1 mon_div_4 (.CLK(div_3), .RESET_B(rst_n), .D(div_4_n), .Q(div_4), .Q_N(div_4_n));

    assign mon_out = div_4;

endmodule
