* JU_INV_X1 with an NMOS model name that the kit lacks
.subckt JU_INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.2312p pd=2.04u as=0.2312p ps=2.04u w=0.68u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmosx ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u pre_layout=0
Cw0 A VDD 7.483e-17
Cw1 A VDD 8.647e-17
Cw2 A VSS 1.082e-17
Cw3 A VSS 1.6874e-16
Cw4 A Y 1.1846e-16
Cw5 VDD VSS 3.49e-18
Cw6 VDD VSS 4.77e-18
Cw7 VDD VSS 1.0662e-16
Cw8 VDD Y 2.079e-17
Cw9 VDD Y 1.3913e-16
Cw10 VSS Y 1.4062e-16
Cw11 VSS Y 1.4935e-16
.ends JU_INV_X1
