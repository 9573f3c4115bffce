* Schmitt inverter with no Mn0 instance
.subckt tc_schinv_1 Y A VDD VSS
XMn1 n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XMn2 n3 A n1 VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XMp1 n2 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
XMp2 n3 A n2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
XMp0 VSS n3 n2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
.ends tc_schinv_1
