* Stand-in cells for the noisy_edge bench: outputs that switch at set times
* The inverter's output falls at 99 ns, just before the count starts, and rises at
* 5.19 us, just before the falling window. The flip-flop's output rises at 2.5 us
* and falls at 5.21 us, just inside the falling window, then rises and falls again.
.subckt tc_schinv_1 Y A VDD VSS
vy Y VSS pwl(0 1.2 99n 1.2 99.1n 0 5.19u 0 5.1901u 1.2)
.ends tc_schinv_1
.subckt tc_schdfrbp_1 Q Q_N CLK D RESET_B VDD VSS
vq Q VSS pwl(0 0 2.5u 0 2.5001u 1.2 5.21u 1.2 5.2101u 0 7u 0 7.0001u 1.2 8u 1.2 8.0001u 0)
rqn Q_N VSS 1meg
.ends tc_schdfrbp_1
* The scan flip-flop's output rises at 4.5 us and falls at 9 us, once in each window.
.subckt tc_schsdfrbp_1 Q Q_N CLK D RESET_B SCD SCE VDD VSS
vq Q VSS pwl(0 0 4.5u 0 4.5001u 1.2 9u 1.2 9.0001u 0)
rqn Q_N VSS 1meg
.ends tc_schsdfrbp_1
