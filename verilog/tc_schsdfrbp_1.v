// tc_schsdfrbp_1 flip-flop model
//
// Written by thresh.views.verilog from lib/tc_sg13g2_typ_1p20V_25C.lib
// (library tc_sg13g2_typ_1p20V_25C); rebuild it with make verilog and do not edit it.
// Each specify delay is in ns and is the entry of the named table of its
// timing group at input transition 0.0966 ns and load 0.0234 pF.
//
//   path            timing_type  when              rise slot  fall slot
//   CLK -> Q        rising_edge  -                 cell_rise  cell_fall
//   RESET_B -> Q    clear        CLK&!D&!SCD&!SCE  cell_fall  cell_fall
//   CLK -> Q_N      rising_edge  -                 cell_rise  cell_fall
//   RESET_B -> Q_N  preset       CLK&!D&!SCD&!SCE  cell_rise  cell_rise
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

	// Clear while RESET_B is low, else take next_state at the rising edge of CLK
	always @(posedge CLK or negedge RESET_B)
		if (~RESET_B)
			state <= 1'b0;
		else
			state <= (SCE & SCD) | (~SCE & D);

	assign Q = state;
	assign Q_N = ~state;

	specify
		(posedge CLK => (Q : (SCE & SCD) | (~SCE & D))) = (0.342377, 0.301783);
		(negedge RESET_B => (Q : 1'b0)) = (0.349427, 0.349427);
		(posedge CLK => (Q_N : (SCE & SCD) | (~SCE & D))) = (0.306389, 0.350186);
		(negedge RESET_B => (Q_N : 1'b1)) = (0.350059, 0.350059);
	endspecify

endmodule
`endcelldefine
