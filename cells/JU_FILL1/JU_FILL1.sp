* JU_FILL1 : one site of NWell and pSD, no devices
.subckt JU_FILL1 VDD VSS
.ends JU_FILL1
