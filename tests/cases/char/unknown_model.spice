* ---------------------------------------------------------------------------
* unknown_model.spice : inverter with a model name the kit lacks
* ---------------------------------------------------------------------------
.subckt JU_INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
X1 Y A VSS VSS sg13_lv_nmosx w=0.45u l=0.13u
.ends JU_INV_X1
