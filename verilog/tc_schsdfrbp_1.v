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
//
// Each timing check limit is in ns and is interpolated in the named table of its
// constraint group at constrained and related pin transition 0.0966 ns.
//
//   check                           limit     timing_type      table
//   posedge D at posedge CLK        setup     setup_rising     rise_constraint
//   posedge D at posedge CLK        hold      hold_rising      rise_constraint
//   negedge D at posedge CLK        setup     setup_rising     fall_constraint
//   negedge D at posedge CLK        hold      hold_rising      fall_constraint
//   posedge SCD at posedge CLK      setup     setup_rising     rise_constraint
//   posedge SCD at posedge CLK      hold      hold_rising      rise_constraint
//   negedge SCD at posedge CLK      setup     setup_rising     fall_constraint
//   negedge SCD at posedge CLK      hold      hold_rising      fall_constraint
//   posedge SCE at posedge CLK      setup     setup_rising     rise_constraint
//   posedge SCE at posedge CLK      hold      hold_rising      rise_constraint
//   negedge SCE at posedge CLK      setup     setup_rising     fall_constraint
//   negedge SCE at posedge CLK      hold      hold_rising      fall_constraint
//   posedge RESET_B at posedge CLK  recovery  recovery_rising  rise_constraint
//   posedge RESET_B at posedge CLK  removal   removal_rising   rise_constraint
//   posedge CLK                     width     min_pulse_width  rise_constraint
//   negedge CLK                     width     min_pulse_width  fall_constraint
//   negedge RESET_B                 width     min_pulse_width  fall_constraint
//
// A violation toggles notifier, which makes the state X unless a clear or preset
// holds it. A testbench that resolves violations itself defines
// TC_VIOLATION_KEEPS_STATE before it reads the models, and the state then keeps
// what the clock took.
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
	reg notifier;

`ifdef SYNTHESIS
	// Clear while RESET_B is low, else take next_state at the rising edge of CLK
	always @(posedge CLK or negedge RESET_B)
		if (~RESET_B)
			state <= 1'b0;
		else
			state <= (SCE & SCD) | (~SCE & D);
`else
	reg last_clock;
	reg loaded;
	reg updated;

	// Start from the level of CLK at time 0
	initial
		last_clock = CLK;

	// Clear while RESET_B is low, else take next_state at the rising edge of CLK
	// A change of CLK to or from X may be an edge, and so may any change while
	// CLK is X, so the state is kept only where next_state equals it and is X
	// otherwise. RESET_B at X or Z likewise keeps only the level it would set.
	always @(CLK or D or RESET_B or SCD or SCE) begin
		loaded = (SCE & SCD) | (~SCE & D);
		if (loaded === 1'bz)
			loaded = 1'bx;
		if (last_clock === 1'b0 && CLK === 1'b1)
			updated = loaded;
		else if ((CLK !== 1'b0 && CLK !== 1'b1) || (last_clock !== 1'b0 && last_clock !== 1'b1))
			updated = loaded === state ? state : 1'bx;
		else
			updated = state;
		last_clock = CLK;
		if (RESET_B === 1'b0)
			updated = 1'b0;
		else if (RESET_B !== 1'b1)
			updated = updated === 1'b0 ? 1'b0 : 1'bx;

		// Assign only a change, because a later event in the same time step must not
		// undo a load that is still pending
		if (updated !== state)
			state <= updated;
	end
`endif

`ifndef SYNTHESIS
`ifndef TC_VIOLATION_KEEPS_STATE
	// Lose the state on a timing violation
	always @(notifier)
		if (~RESET_B)
			state <= 1'b0;
		else
			state <= 1'bx;
`endif
`endif

	assign Q = state;
	assign Q_N = ~state;

	specify
		(posedge CLK => (Q : (SCE & SCD) | (~SCE & D))) = (0.34242, 0.301806);
		(negedge RESET_B => (Q : 1'b0)) = (0.349281, 0.349281);
		(posedge CLK => (Q_N : (SCE & SCD) | (~SCE & D))) = (0.306373, 0.350102);
		(negedge RESET_B => (Q_N : 1'b1)) = (0.349857, 0.349857);
		$setuphold(posedge CLK, posedge D, 0.365155556867, -0.0859866944305, notifier);
		$setuphold(posedge CLK, negedge D, 0.37442464402, -0.105886882353, notifier);
		$setuphold(posedge CLK, posedge SCD, 0.307190083657, 0.0001736160834, notifier);
		$setuphold(posedge CLK, negedge SCD, 0.298109470073, 0.000415935275208, notifier);
		$setuphold(posedge CLK, posedge SCE, 0.391222780437, 0.0311788033, notifier);
		$setuphold(posedge CLK, negedge SCE, 0.367190473357, -0.00324538080173, notifier);
		$recrem(posedge RESET_B, posedge CLK, 0.29615852627, -0.160676709543, notifier);
		$width(posedge CLK, 0.226336706365, 0, notifier);
		$width(negedge CLK, 0.267586101254, 0, notifier);
		$width(negedge RESET_B, 0.16372092189, 0, notifier);
	endspecify

endmodule
`endcelldefine
