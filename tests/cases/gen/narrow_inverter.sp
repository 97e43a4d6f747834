* inverter with an NMOS narrower than a contact landing
.subckt NARROW_INV A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.19u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.68u l=0.13u
.ends
