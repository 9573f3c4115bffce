* Stand-in cells for the noisy_edge bench: comparators at VDD/2 with no hysteresis
* Every crossing of VDD/2 by the noisy input is an output edge, so the bench must count
* as many edges as the input has crossings in each window.
.subckt tc_schinv_1 Y A VDD VSS
by Y VSS v = 0.6 * (1 - tanh(1e4 * (v(A, VSS) - 0.6)))
.ends tc_schinv_1
.subckt tc_schdfrbp_1 Q Q_N CLK D RESET_B VDD VSS
bq Q VSS v = 0.6 * (1 + tanh(1e4 * (v(D, VSS) - 0.6)))
rqn Q_N VSS 1meg
.ends tc_schdfrbp_1
.subckt tc_schsdfrbp_1 Q Q_N CLK D RESET_B SCD SCE VDD VSS
bq Q VSS v = 0.6 * (1 + tanh(1e4 * (v(D, VSS) - 0.6)))
rqn Q_N VSS 1meg
.ends tc_schsdfrbp_1
