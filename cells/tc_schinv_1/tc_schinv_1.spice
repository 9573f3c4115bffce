* tc_schinv_1 Schmitt inverter
.subckt tc_schinv_1 Y A VDD VSS
* Schmitt core, pull-down stack with feedback from VDD
XMn1 n1 A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
XMn2 n3 A n1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
XMn0 VDD n3 n1 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
* Schmitt core, pull-up stack with feedback to VSS
XMp1 n2 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
XMp2 n3 A n2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
XMp0 VSS n3 n2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
* two output inverters, sized as sg13g2_inv_1, keep the load off n3
XMn3 n4 n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMp3 n4 n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMn4 Y n4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMp4 Y n4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends tc_schinv_1
