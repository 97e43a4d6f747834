* JU_TAP : NWell tie to VDD and substrate tie to VSS, no devices
.subckt JU_TAP VDD VSS
.ends JU_TAP
