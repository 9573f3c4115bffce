// tc_schinv_1 logic model
//
// Written by thresh.views.verilog from lib/tc_sg13g2_typ_1p20V_25C.lib
// (library tc_sg13g2_typ_1p20V_25C); rebuild it with make verilog and do not edit it.
// Each specify delay is in ns and is the entry of the named table of its
// timing group at input transition 0.0966 ns and load 0.0234 pF.
//
//   path    timing_type    when  rise slot  fall slot
//   A -> Y  combinational  -     cell_rise  cell_fall
`timescale 1ns/1ps
`celldefine
module tc_schinv_1 (Y, A);

	output Y;
	input A;

	assign Y = ~A;

	specify
		(A => Y) = (0.21078, 0.180396);
	endspecify

endmodule
`endcelldefine
