* Stand-in cells for the static bench: each draws a known current from VDD
* The inverter draws 1 nA with A low and 2 nA with A high. The flip-flop draws
* 1 + D + 2 CLK + 4 RESET_B nA, so that each slot of the bench gives its own value.
.subckt tc_schinv_1 Y A VDD VSS
ry Y VSS 1meg
bdraw VDD VSS i = 1n * (1 + v(A, VSS) / v(VDD, VSS))
.ends tc_schinv_1
.subckt tc_schdfrbp_1 Q Q_N CLK D RESET_B VDD VSS
rq Q VSS 1meg
rqn Q_N VSS 1meg
bdraw VDD VSS i = 1n * (1 + v(D, VSS) / v(VDD, VSS) + 2 * v(CLK, VSS) / v(VDD, VSS) + 4 * v(RESET_B, VSS) / v(VDD, VSS))
.ends tc_schdfrbp_1
* The scan flip-flop draws 1 + D + 2 CLK + 4 RESET_B + 8 SCE + 16 SCD nA.
.subckt tc_schsdfrbp_1 Q Q_N CLK D RESET_B SCD SCE VDD VSS
rq Q VSS 1meg
rqn Q_N VSS 1meg
bdraw VDD VSS i = 1n * (1 + v(D, VSS) / v(VDD, VSS) + 2 * v(CLK, VSS) / v(VDD, VSS) + 4 * v(RESET_B, VSS) / v(VDD, VSS)
+ + 8 * v(SCE, VSS) / v(VDD, VSS) + 16 * v(SCD, VSS) / v(VDD, VSS))
.ends tc_schsdfrbp_1
