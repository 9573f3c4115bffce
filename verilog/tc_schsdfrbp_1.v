// tc_schsdfrbp_1 Schmitt scan D flip-flop with async reset
`timescale 1ns/1ps
`celldefine
module tc_schsdfrbp_1 (Q, Q_N, CLK, D, RESET_B, SCD, SCE);

	output Q;
	output Q_N;
	input CLK;
	input D;
	input RESET_B;
	input SCD;
	input SCE;

	reg state;

	// Clear while RESET_B is low, else take SCD (SCE high) or D at the rising clock edge
	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B)
			state <= 1'b0;
		else
			state <= SCE ? SCD : D;

	assign Q = state;
	assign Q_N = ~state;

endmodule
`endcelldefine
