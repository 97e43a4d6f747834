* one NMOS and one PMOS with different gates, which cannot share a column
.subckt SPLIT_GATES X Y A B VDD VSS
XN1 A X VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP1 B Y VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends
