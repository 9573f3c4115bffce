// capture16 cut off inside an instance
module capture16 (clk,
    rst_n,
    pin);
 input clk;
 input rst_n;
 input [15:0] pin;

 tc_schsdfrbp_1 \channel[0].capture  (.Q(captured0),
    .CLK(clk),
    .D(pin[0
