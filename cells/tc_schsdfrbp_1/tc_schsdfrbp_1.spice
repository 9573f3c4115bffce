* tc_schsdfrbp_1 Schmitt scan D flip-flop with async active-low reset
.subckt tc_schsdfrbp_1 Q Q_N CLK D RESET_B SCD SCE VDD VSS
* Schmitt core on D, pull-down stack with feedback from VDD
XMn1 n1 D VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
XMn2 n3 D n1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
XMn0 VDD n3 n1 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
* Schmitt core, pull-up stack with feedback to VSS
XMp1 n2 D VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
XMp2 n3 D n2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
XMp0 VSS n3 n2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
* n4 follows D, sized as the first inverter of tc_schinv_1 so that n3 sees the same load
XMn3 n4 n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMp3 n4 n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* scan enable inverter
XMn21 sce_n SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp21 sce_n SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* db = !(RESET_B & (SCE ? SCD : n4)), so that RESET_B low never leaves n3 fighting the master
XMn5 db RESET_B n6 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMn22 n6 sce_n n5 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMn4 n5 n4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMn23 n6 SCD n7 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMn24 n7 SCE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp22 p1 SCE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMp23 p1 SCD VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMp4 db n4 p1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMp24 db sce_n p1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMp5 db RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* clock inverters
XMn6 clkn CLK VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMp6 clkn CLK VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMn7 clkp clkn VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMp7 clkp clkn VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
* master, transparent while CLK is low
XMn8 db clkn m1 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMp8 db clkp m1 VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMn9 m2 m1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMp9 m2 m1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
* master keeper, NAND of m2 and RESET_B, driving m1 while CLK is high
XMp10 m3 m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMp11 m1 clkn m3 VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMp12 m1 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMn10 m1 clkp m4 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMn11 m4 m2 m5 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMn12 m5 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* slave, transparent while CLK is high
XMn13 m2 clkp s1 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMp13 m2 clkn s1 VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
* slave keeper, NAND of s1 and RESET_B, driving s1 back while CLK is low
XMn14 s2 s1 s3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMn15 s3 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMp14 s2 s1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMp15 s2 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMp16 s4 s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMp17 s1 clkp s4 VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XMn16 s1 clkn s5 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMn17 s5 s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* outputs, sized as sg13g2_inv_1
XMn18 Q_N s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMp18 Q_N s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMn19 q1 s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMp19 q1 s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMn20 Q q1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMp20 Q q1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends tc_schsdfrbp_1
