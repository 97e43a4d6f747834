* JU_INV_X1 : inverter, drive 1
* PMOS at the template's one-finger limit, NMOS for the kit inverter's P/N ratio of 1.5
.subckt JU_INV_X1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1
.ends JU_INV_X1
