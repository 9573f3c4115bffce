// capture16 cut down to its capture and synchroniser flops, in the form of OpenROAD's write_verilog
module capture16 (clk,
    irq,
    rst_n,
    sample,
    scan_en,
    scan_in,
    scan_out,
    clear,
    event,
    level,
    pin);
 input clk;
 output irq;
 input rst_n;
 input sample;
 input scan_en;
 input scan_in;
 output scan_out;
 input [15:0] clear;
 output [15:0] event;
 output [15:0] level;
 input [15:0] pin;

 wire reset;
 wire reset_b;
 wire captured0;
 wire captured1;
 wire captured2;
 wire captured3;
 wire captured4;
 wire captured5;
 wire captured6;
 wire captured7;
 wire captured8;
 wire captured9;
 wire captured10;
 wire captured11;
 wire captured12;
 wire captured13;
 wire captured14;

 tc_schsdfrbp_1 \channel[0].capture  (.Q(captured0),
    .CLK(clk),
    .D(pin[0]),
    .RESET_B(reset_b),
    .SCD(scan_in),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[0].sync  (.RESET_B(reset_b),
    .D(captured0),
    .Q(level[0]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[1].capture  (.Q(captured1),
    .CLK(clk),
    .D(pin[1]),
    .RESET_B(reset_b),
    .SCD(captured0),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[1].sync  (.RESET_B(reset_b),
    .D(captured1),
    .Q(level[1]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[2].capture  (.Q(captured2),
    .CLK(clk),
    .D(pin[2]),
    .RESET_B(reset_b),
    .SCD(captured1),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[2].sync  (.RESET_B(reset_b),
    .D(captured2),
    .Q(level[2]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[3].capture  (.Q(captured3),
    .CLK(clk),
    .D(pin[3]),
    .RESET_B(reset_b),
    .SCD(captured2),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[3].sync  (.RESET_B(reset_b),
    .D(captured3),
    .Q(level[3]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[4].capture  (.Q(captured4),
    .CLK(clk),
    .D(pin[4]),
    .RESET_B(reset_b),
    .SCD(captured3),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[4].sync  (.RESET_B(reset_b),
    .D(captured4),
    .Q(level[4]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[5].capture  (.Q(captured5),
    .CLK(clk),
    .D(pin[5]),
    .RESET_B(reset_b),
    .SCD(captured4),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[5].sync  (.RESET_B(reset_b),
    .D(captured5),
    .Q(level[5]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[6].capture  (.Q(captured6),
    .CLK(clk),
    .D(pin[6]),
    .RESET_B(reset_b),
    .SCD(captured5),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[6].sync  (.RESET_B(reset_b),
    .D(captured6),
    .Q(level[6]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[7].capture  (.Q(captured7),
    .CLK(clk),
    .D(pin[7]),
    .RESET_B(reset_b),
    .SCD(captured6),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[7].sync  (.RESET_B(reset_b),
    .D(captured7),
    .Q(level[7]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[8].capture  (.Q(captured8),
    .CLK(clk),
    .D(pin[8]),
    .RESET_B(reset_b),
    .SCD(captured7),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[8].sync  (.RESET_B(reset_b),
    .D(captured8),
    .Q(level[8]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[9].capture  (.Q(captured9),
    .CLK(clk),
    .D(pin[9]),
    .RESET_B(reset_b),
    .SCD(captured8),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[9].sync  (.RESET_B(reset_b),
    .D(captured9),
    .Q(level[9]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[10].capture  (.Q(captured10),
    .CLK(clk),
    .D(pin[10]),
    .RESET_B(reset_b),
    .SCD(captured9),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[10].sync  (.RESET_B(reset_b),
    .D(captured10),
    .Q(level[10]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[11].capture  (.Q(captured11),
    .CLK(clk),
    .D(pin[11]),
    .RESET_B(reset_b),
    .SCD(captured10),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[11].sync  (.RESET_B(reset_b),
    .D(captured11),
    .Q(level[11]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[12].capture  (.Q(captured12),
    .CLK(clk),
    .D(pin[12]),
    .RESET_B(reset_b),
    .SCD(captured11),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[12].sync  (.RESET_B(reset_b),
    .D(captured12),
    .Q(level[12]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[13].capture  (.Q(captured13),
    .CLK(clk),
    .D(pin[13]),
    .RESET_B(reset_b),
    .SCD(captured12),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[13].sync  (.RESET_B(reset_b),
    .D(captured13),
    .Q(level[13]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[14].capture  (.Q(captured14),
    .CLK(clk),
    .D(pin[14]),
    .RESET_B(reset_b),
    .SCD(captured13),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[14].sync  (.RESET_B(reset_b),
    .D(captured14),
    .Q(level[14]),
    .CLK(clk));
 tc_schsdfrbp_1 \channel[15].capture  (.Q(scan_out),
    .CLK(clk),
    .D(pin[15]),
    .RESET_B(reset_b),
    .SCD(captured14),
    .SCE(scan_en));
 sg13g2_dfrbpq_1 \channel[15].sync  (.RESET_B(reset_b),
    .D(scan_out),
    .Q(level[15]),
    .CLK(clk));
 sg13g2_inv_4 reset_driver (.Y(reset_b),
    .A(reset));
 tc_schinv_1 reset_schmitt (.Y(reset),
    .A(rst_n));
endmodule
