* ---------------------------------------------------------------------------
* no_ground.spice : inverter without its VSS port
* ---------------------------------------------------------------------------
.subckt JU_INV_X1 A Y VDD
X0 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends JU_INV_X1
