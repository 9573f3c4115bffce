// capture16 with one-bit escaped ports, cut down to its capture and synchroniser flops, in the form of OpenROAD's write_verilog
module capture16 (clk,
    irq,
    rst_n,
    sample,
    scan_en,
    scan_in,
    scan_out,
    \clear[0] ,
    \clear[1] ,
    \clear[2] ,
    \clear[3] ,
    \clear[4] ,
    \clear[5] ,
    \clear[6] ,
    \clear[7] ,
    \clear[8] ,
    \clear[9] ,
    \clear[10] ,
    \clear[11] ,
    \clear[12] ,
    \clear[13] ,
    \clear[14] ,
    \clear[15] ,
    \event[0] ,
    \event[1] ,
    \event[2] ,
    \event[3] ,
    \event[4] ,
    \event[5] ,
    \event[6] ,
    \event[7] ,
    \event[8] ,
    \event[9] ,
    \event[10] ,
    \event[11] ,
    \event[12] ,
    \event[13] ,
    \event[14] ,
    \event[15] ,
    \level[0] ,
    \level[1] ,
    \level[2] ,
    \level[3] ,
    \level[4] ,
    \level[5] ,
    \level[6] ,
    \level[7] ,
    \level[8] ,
    \level[9] ,
    \level[10] ,
    \level[11] ,
    \level[12] ,
    \level[13] ,
    \level[14] ,
    \level[15] ,
    \pin[0] ,
    \pin[1] ,
    \pin[2] ,
    \pin[3] ,
    \pin[4] ,
    \pin[5] ,
    \pin[6] ,
    \pin[7] ,
    \pin[8] ,
    \pin[9] ,
    \pin[10] ,
    \pin[11] ,
    \pin[12] ,
    \pin[13] ,
    \pin[14] ,
    \pin[15] );
 input clk;
 output irq;
 input rst_n;
 input sample;
 input scan_en;
 input scan_in;
 output scan_out;
 input \clear[0] ;
 input \clear[1] ;
 input \clear[2] ;
 input \clear[3] ;
 input \clear[4] ;
 input \clear[5] ;
 input \clear[6] ;
 input \clear[7] ;
 input \clear[8] ;
 input \clear[9] ;
 input \clear[10] ;
 input \clear[11] ;
 input \clear[12] ;
 input \clear[13] ;
 input \clear[14] ;
 input \clear[15] ;
 output \event[0] ;
 output \event[1] ;
 output \event[2] ;
 output \event[3] ;
 output \event[4] ;
 output \event[5] ;
 output \event[6] ;
 output \event[7] ;
 output \event[8] ;
 output \event[9] ;
 output \event[10] ;
 output \event[11] ;
 output \event[12] ;
 output \event[13] ;
 output \event[14] ;
 output \event[15] ;
 output \level[0] ;
 output \level[1] ;
 output \level[2] ;
 output \level[3] ;
 output \level[4] ;
 output \level[5] ;
 output \level[6] ;
 output \level[7] ;
 output \level[8] ;
 output \level[9] ;
 output \level[10] ;
 output \level[11] ;
 output \level[12] ;
 output \level[13] ;
 output \level[14] ;
 output \level[15] ;
 input \pin[0] ;
 input \pin[1] ;
 input \pin[2] ;
 input \pin[3] ;
 input \pin[4] ;
 input \pin[5] ;
 input \pin[6] ;
 input \pin[7] ;
 input \pin[8] ;
 input \pin[9] ;
 input \pin[10] ;
 input \pin[11] ;
 input \pin[12] ;
 input \pin[13] ;
 input \pin[14] ;
 input \pin[15] ;

 wire reset;
 wire reset_b;
 wire \captured[0] ;
 wire \captured[1] ;
 wire \captured[2] ;
 wire \captured[3] ;
 wire \captured[4] ;
 wire \captured[5] ;
 wire \captured[6] ;
 wire \captured[7] ;
 wire \captured[8] ;
 wire \captured[9] ;
 wire \captured[10] ;
 wire \captured[11] ;
 wire \captured[12] ;
 wire \captured[13] ;
 wire \captured[14] ;
 wire \captured[15] ;

 tc_schdfrbp_1 \channel[0].capture  (.Q(\captured[0] ),
    .CLK(clk),
    .D(\pin[0] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[0].sync  (.RESET_B(reset_b),
    .D(\captured[0] ),
    .Q(\level[0] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[1].capture  (.Q(\captured[1] ),
    .CLK(clk),
    .D(\pin[1] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[1].sync  (.RESET_B(reset_b),
    .D(\captured[1] ),
    .Q(\level[1] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[2].capture  (.Q(\captured[2] ),
    .CLK(clk),
    .D(\pin[2] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[2].sync  (.RESET_B(reset_b),
    .D(\captured[2] ),
    .Q(\level[2] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[3].capture  (.Q(\captured[3] ),
    .CLK(clk),
    .D(\pin[3] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[3].sync  (.RESET_B(reset_b),
    .D(\captured[3] ),
    .Q(\level[3] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[4].capture  (.Q(\captured[4] ),
    .CLK(clk),
    .D(\pin[4] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[4].sync  (.RESET_B(reset_b),
    .D(\captured[4] ),
    .Q(\level[4] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[5].capture  (.Q(\captured[5] ),
    .CLK(clk),
    .D(\pin[5] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[5].sync  (.RESET_B(reset_b),
    .D(\captured[5] ),
    .Q(\level[5] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[6].capture  (.Q(\captured[6] ),
    .CLK(clk),
    .D(\pin[6] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[6].sync  (.RESET_B(reset_b),
    .D(\captured[6] ),
    .Q(\level[6] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[7].capture  (.Q(\captured[7] ),
    .CLK(clk),
    .D(\pin[7] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[7].sync  (.RESET_B(reset_b),
    .D(\captured[7] ),
    .Q(\level[7] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[8].capture  (.Q(\captured[8] ),
    .CLK(clk),
    .D(\pin[8] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[8].sync  (.RESET_B(reset_b),
    .D(\captured[8] ),
    .Q(\level[8] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[9].capture  (.Q(\captured[9] ),
    .CLK(clk),
    .D(\pin[9] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[9].sync  (.RESET_B(reset_b),
    .D(\captured[9] ),
    .Q(\level[9] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[10].capture  (.Q(\captured[10] ),
    .CLK(clk),
    .D(\pin[10] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[10].sync  (.RESET_B(reset_b),
    .D(\captured[10] ),
    .Q(\level[10] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[11].capture  (.Q(\captured[11] ),
    .CLK(clk),
    .D(\pin[11] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[11].sync  (.RESET_B(reset_b),
    .D(\captured[11] ),
    .Q(\level[11] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[12].capture  (.Q(\captured[12] ),
    .CLK(clk),
    .D(\pin[12] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[12].sync  (.RESET_B(reset_b),
    .D(\captured[12] ),
    .Q(\level[12] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[13].capture  (.Q(\captured[13] ),
    .CLK(clk),
    .D(\pin[13] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[13].sync  (.RESET_B(reset_b),
    .D(\captured[13] ),
    .Q(\level[13] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[14].capture  (.Q(\captured[14] ),
    .CLK(clk),
    .D(\pin[14] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[14].sync  (.RESET_B(reset_b),
    .D(\captured[14] ),
    .Q(\level[14] ),
    .CLK(clk));
 tc_schdfrbp_1 \channel[15].capture  (.Q(\captured[15] ),
    .CLK(clk),
    .D(\pin[15] ),
    .RESET_B(reset_b));
 sg13g2_dfrbpq_1 \channel[15].sync  (.RESET_B(reset_b),
    .D(\captured[15] ),
    .Q(\level[15] ),
    .CLK(clk));
 sg13g2_inv_4 reset_driver (.Y(reset_b),
    .A(reset));
 tc_schinv_1 reset_schmitt (.Y(reset),
    .A(rst_n));
endmodule
