* diffusion graphs for the column bound
* BRANCH: one NMOS component with four odd-degree nets, so two trails
.subckt BRANCH A Y VDD VSS
XN1 a A b VSS sg13_lv_nmos w=0.30u l=0.13u
XN2 b A c VSS sg13_lv_nmos w=0.30u l=0.13u
XN3 b A d VSS sg13_lv_nmos w=0.30u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends
* APART: two NMOS components, so two trails
.subckt APART A Y VDD VSS
XN1 a A b VSS sg13_lv_nmos w=0.30u l=0.13u
XN2 c A d VSS sg13_lv_nmos w=0.30u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends
* MIRROR: BRANCH with the rows exchanged
.subckt MIRROR A Y VDD VSS
XP1 a A b VDD sg13_lv_pmos w=0.30u l=0.13u
XP2 b A c VDD sg13_lv_pmos w=0.30u l=0.13u
XP3 b A d VDD sg13_lv_pmos w=0.30u l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
* a wall net W inside the NMOS chain x-A-W-B-y: at the right-hand end it
* costs a column over the bound
.subckt WALL_MID A B C W VDD VSS
XN1 x A W VSS sg13_lv_nmos w=0.45u l=0.13u
XN2 W B y VSS sg13_lv_nmos w=0.45u l=0.13u
XP1 W C VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends
