* PLTGFF of the flip-flop paper (Radiation-Hardened Flip-Flops in a 65 nm
* Bulk Process for Terrestrial Applications, Appendix), transcribed for the
* placement tests: width UW x 0.15 um on the 5 nm grid, L 0.13 um, nch to
* sg13_lv_nmos and pch to sg13_lv_pmos.
* The doubled PMOS widths (MM25, MM26, MM30) are printed as UW=2.50 with no
* multiplier, so they scale like any other width (0.375u). MM18 keeps the
* printed UW=1.70, although the STDFF netlist gives 1.79 for the same device.
.subckt PLTGFF CP D Q VDD VSS
XMM22 net21 net49 VSS VSS sg13_lv_nmos w=0.225u l=0.13u
XMM20 net49 CP VSS VSS sg13_lv_nmos w=0.245u l=0.13u
XMM19 net026 net21 net28 VSS sg13_lv_nmos w=0.25u l=0.13u
XMM28 Q net28 VSS VSS sg13_lv_nmos w=0.49u l=0.13u
XMM14 net33 net28 VSS VSS sg13_lv_nmos w=0.49u l=0.13u
XMM27 net43 net33 VSS VSS sg13_lv_nmos w=0.19u l=0.13u
XMM24 net28 net49 net43 VSS sg13_lv_nmos w=0.19u l=0.13u
XMM32 net026 net25 VSS VSS sg13_lv_nmos w=0.49u l=0.13u
XMM31 net16 net21 net026 VSS sg13_lv_nmos w=0.19u l=0.13u
XMM4 net25 net16 VSS VSS sg13_lv_nmos w=0.49u l=0.13u
XMM3 net47 net49 VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XMM0 net16 D net47 VSS sg13_lv_nmos w=0.46u l=0.13u
XMM23 net21 net49 VDD VDD sg13_lv_pmos w=0.325u l=0.13u
XMM21 net49 CP VDD VDD sg13_lv_pmos w=0.325u l=0.13u
XMM18 net026 net49 net28 VDD sg13_lv_pmos w=0.255u l=0.13u
XMM29 Q net28 VDD VDD sg13_lv_pmos w=0.65u l=0.13u
XMM15 net33 net28 VDD VDD sg13_lv_pmos w=0.65u l=0.13u
XMM26 net28 net21 net44 VDD sg13_lv_pmos w=0.375u l=0.13u
XMM25 net44 net33 VDD VDD sg13_lv_pmos w=0.375u l=0.13u
XMM30 net16 net49 net026 VDD sg13_lv_pmos w=0.375u l=0.13u
XMM33 net026 net25 VDD VDD sg13_lv_pmos w=0.65u l=0.13u
XMM5 net25 net16 VDD VDD sg13_lv_pmos w=0.65u l=0.13u
XMM2 net16 D net48 VDD sg13_lv_pmos w=0.575u l=0.13u
XMM1 net48 net21 VDD VDD sg13_lv_pmos w=0.575u l=0.13u
.ends
