* ---------------------------------------------------------------------------
* inv.spice : devices of the extracted drive-1 inverter
* ---------------------------------------------------------------------------
.subckt JU_INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.2312p pd=2.04u as=0.2312p ps=2.04u w=0.68u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u pre_layout=0
.ends JU_INV_X1
