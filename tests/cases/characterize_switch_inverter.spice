* Switch inverter standing in for tc_schinv_1, with figures known by hand
.subckt tc_schinv_1 Y A VDD VSS
* output stage, never both on
S1 VDD Y VDD A pullup
S2 Y VSS A VSS pulldown
* internal node charged from VDD whenever A is low
S3 VDD n1 VDD A pullup
S4 n1 VSS A VSS pulldown
C1 n1 VSS 10f
* input capacitance and a leakage path
C2 A VSS 5f
R1 VDD VSS 1G
.model pullup sw vt=0.85 vh=0.05 ron=10k roff=1e12
.model pulldown sw vt=0.85 vh=0.05 ron=10k roff=1e12
.ends tc_schinv_1
