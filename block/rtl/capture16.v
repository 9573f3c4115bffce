// capture16 noisy pin capture block
`timescale 1ns/1ps
module capture16 #(
	// Even channels use the scan flop, so the block places both capture cells and the chain reaches every other pin
	parameter [15:0] SCAN_CHANNELS = 16'h5555
) (
	input clk,
	input rst_n,
	input [15:0] pin,
	input sample,
	input scan_en,
	input scan_in,
	output scan_out,
	output reg [15:0] level,
	// The port keeps the name event, a Verilog keyword, as an escaped identifier
	output reg [15:0] \event ,
	input [15:0] clear,
	output irq
);

	// Condition the reset pin
	wire reset_pin;
	tc_schinv_1 reset_input (.Y(reset_pin), .A(rst_n));

	// Assert asynchronously, release on the clock
	wire reset_pin_n = ~reset_pin;
	reg [1:0] reset_sync;
	always @(posedge clk or negedge reset_pin_n)
		if (!reset_pin_n)
			reset_sync <= 2'b00;
		else
			reset_sync <= {reset_sync[0], 1'b1};

	wire reset_n = reset_sync[1];

	// Capture flops and scan chain
	// Each pin drives D with nothing in between, because a plain buffer in front of the
	// Schmitt input would turn a slow noisy edge into a burst of full-swing pulses.
	wire [15:0] captured;
	wire [16:0] chain;
	assign chain[0] = scan_in;

	genvar i;
	generate
		for (i = 0; i < 16; i = i + 1) begin : channel
			if (SCAN_CHANNELS[i]) begin : schmitt
				tc_schsdfrbp_1 capture (
					.Q(captured[i]), .Q_N(), .CLK(clk), .D(pin[i]),
					.RESET_B(reset_n), .SCD(chain[i]), .SCE(scan_en)
				);
				assign chain[i + 1] = captured[i];
			end else begin : schmitt
				tc_schdfrbp_1 capture (
					.Q(captured[i]), .Q_N(), .CLK(clk), .D(pin[i]), .RESET_B(reset_n)
				);
				assign chain[i + 1] = chain[i];
			end
		end
	endgenerate

	assign scan_out = chain[16];

	// Second synchroniser stage
	reg [15:0] synced;
	always @(posedge clk or negedge reset_n)
		if (!reset_n)
			synced <= 16'b0;
		else
			synced <= captured;

	// Debounce by sampling and flag edges
	// A set in the same cycle as a clear wins, so an edge is never lost to a late clear.
	wire [15:0] edges = sample ? synced ^ level : 16'b0;

	always @(posedge clk or negedge reset_n)
		if (!reset_n) begin
			level <= 16'b0;
			\event <= 16'b0;
		end else begin
			if (sample)
				level <= synced;
			\event <= edges | (\event & ~clear);
		end

	assign irq = |\event ;

endmodule
