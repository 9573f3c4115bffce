* cell whose input pin is not named A
.subckt tc_notschmitt Y IN VDD VSS
XMn1 Y IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp1 Y IN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
.ends tc_notschmitt
