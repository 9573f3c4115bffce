* cell whose device line names no model
.subckt tc_broken Y A VDD VSS
XMn1 n3 A VSS VSS
.ends tc_broken
