* ---------------------------------------------------------------------------
* finger.spice : devices at and just past the widest finger of each row
* ---------------------------------------------------------------------------
.subckt AT_LIMIT A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends AT_LIMIT

.subckt WIDE_NMOS A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.745u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends WIDE_NMOS

.subckt WIDE_PMOS A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.685u l=0.13u
.ends WIDE_PMOS
