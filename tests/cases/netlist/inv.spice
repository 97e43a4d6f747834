* ---------------------------------------------------------------------------
* inv.spice : inverter netlist in the cell format
* ---------------------------------------------------------------------------
.subckt JU_INV_X1 A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends JU_INV_X1
