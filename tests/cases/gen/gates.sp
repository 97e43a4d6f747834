* Generator cases: clocked stages, narrow NMOS and complex gates

* clocked inverter: Y-C-n1-A-VSS over Y-CB-p1-A-VDD
.subckt CLK_INV A C CB Y VDD VSS
XN1 Y C n1 VSS sg13_lv_nmos w=0.30u l=0.13u
XN2 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP1 Y CB p1 VDD sg13_lv_pmos w=0.30u l=0.13u
XP2 p1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends

* transmission gate, NMOS on C and PMOS on CB
.subckt TGATE A C CB Y VDD VSS
XN1 Y C A VSS sg13_lv_nmos w=0.30u l=0.13u
XP1 Y CB A VDD sg13_lv_pmos w=0.30u l=0.13u
.ends

* two-input NAND with 0.30 um NMOS
.subckt NAND2_N30 A B Y VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.30u l=0.13u
XN2 n1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends

* two-input NOR with 0.30 um NMOS
.subckt NOR2_N30 A B Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN2 Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP1 Y A p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XP2 p1 B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends

* Y = !((A1 & A2) | B)
.subckt AOI21 A1 A2 B Y VDD VSS
XN1 Y A1 n1 VSS sg13_lv_nmos w=0.45u l=0.13u
XN2 n1 A2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XN3 Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP1 p1 A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XP2 p1 A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XP3 Y B p1 VDD sg13_lv_pmos w=0.60u l=0.13u
.ends

* Y = !((A1 | A2) & B)
.subckt OAI21 A1 A2 B Y VDD VSS
XN1 Y B n1 VSS sg13_lv_nmos w=0.45u l=0.13u
XN2 n1 A1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XN3 n1 A2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP1 Y A1 p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XP2 p1 A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XP3 Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends

* transmission gate of narrow devices off the supplies: both at the gap edge
.subckt TGATE_N19 A C CB Y VDD VSS
XN1 Y C A VSS sg13_lv_nmos w=0.19u l=0.13u
XP1 Y CB A VDD sg13_lv_pmos w=0.19u l=0.13u
.ends

* three-input NAND: Y-A-n1-B-n2-C-VSS under three PMOS on Y
.subckt NAND3 A B C Y VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.60u l=0.13u
XN2 n1 B n2 VSS sg13_lv_nmos w=0.60u l=0.13u
XN3 n2 C VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XP3 Y C VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends

* three-input NOR: three NMOS on Y over Y-A-p1-B-p2-C-VDD; its first drawing
* left a 175 nm notch within C's Metal1, which a fill of C now closes
.subckt NOR3 A B C Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XN2 Y B VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XN3 Y C VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XP1 Y A p1 VDD sg13_lv_pmos w=0.60u l=0.13u
XP2 p1 B p2 VDD sg13_lv_pmos w=0.60u l=0.13u
XP3 p2 C VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends
