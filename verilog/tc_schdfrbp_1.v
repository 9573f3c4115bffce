// tc_schdfrbp_1 Schmitt D flip-flop with async reset
`timescale 1ns/1ps
`celldefine
module tc_schdfrbp_1 (Q, Q_N, CLK, D, RESET_B);

	output Q;
	output Q_N;
	input CLK;
	input D;
	input RESET_B;

	reg state;

	// Clear while RESET_B is low, else take D at the rising clock edge
	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B)
			state <= 1'b0;
		else
			state <= D;

	assign Q = state;
	assign Q_N = ~state;

endmodule
`endcelldefine
