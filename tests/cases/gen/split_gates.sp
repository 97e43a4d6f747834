* one NMOS and one PMOS with different gates, which cannot share a column
.subckt SPLIT_GATES X Y A B VDD VSS
XN1 A X VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP1 B Y VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends

* a series pair whose gates come in opposite orders in the two rows, with Y
* at the right-hand end of both, so both of its columns are split
.subckt CROSSED A B Y VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.45u l=0.13u
XN2 n1 B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP1 Y B p1 VDD sg13_lv_pmos w=0.68u l=0.13u
XP2 p1 A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends

* gates of X in the NMOS row only, of W in the PMOS row only, in either count
.subckt SURPLUS_N X W A B C VDD VSS
XN1 A X VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XN2 B X VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP1 C W VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends

.subckt SURPLUS_P X W A B C VDD VSS
XN1 C X VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP1 A W VDD VDD sg13_lv_pmos w=0.68u l=0.13u
XP2 B W VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends
