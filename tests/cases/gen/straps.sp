* Metal2 strap case: the two inverters of JU_DLY_TDC_X1 under another name,
* with Metal2 allowed by DLY_M2.options, so that a strap of the internal
* net n1, its Via1, its LEF obstruction and the read-back run in CI.
.subckt DLY_M2 A X VDD VSS
XMN0 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP0 n1 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMN1 X n1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMP1 X n1 VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1
.ends DLY_M2
