* two inverters that share their supply column
.subckt INV_PAIR A B Y Z VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XN2 Z B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP2 Z B VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends
