// tc_schinv_1 Schmitt inverter
`timescale 1ns/1ps
`celldefine
module tc_schinv_1 (Y, A);

	output Y;
	input A;

	not (Y, A);

endmodule
`endcelldefine
