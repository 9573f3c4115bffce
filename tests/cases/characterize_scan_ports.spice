* Ports of the scan flop, as signoff extract writes its subcircuit line
.subckt tc_schsdfrbp_1 Q Q_N CLK D RESET_B SCD SCE VDD VSS
.ends tc_schsdfrbp_1
