* two-input NAND: series NMOS, parallel PMOS
.subckt NAND2 A B Y VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.50u l=0.13u
XN2 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
