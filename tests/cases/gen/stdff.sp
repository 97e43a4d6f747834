* STDFF of the flip-flop paper (Radiation-Hardened Flip-Flops in a 65 nm
* Bulk Process for Terrestrial Applications, Appendix), transcribed for the
* placement tests: width UW x 0.15 um on the 5 nm grid, L 0.13 um, nch to
* sg13_lv_nmos and pch to sg13_lv_pmos, the two code blocks joined.
.subckt STDFF CP D Q VDD VSS
XMM22 net21 net49 VSS VSS sg13_lv_nmos w=0.225u l=0.13u
XMM20 net49 CP VSS VSS sg13_lv_nmos w=0.245u l=0.13u
XMM19 net018 net21 net28 VSS sg13_lv_nmos w=0.25u l=0.13u
XMM28 Q net33 VSS VSS sg13_lv_nmos w=0.49u l=0.13u
XMM14 net33 net28 VSS VSS sg13_lv_nmos w=0.49u l=0.13u
XMM27 net43 net33 VSS VSS sg13_lv_nmos w=0.19u l=0.13u
XMM24 net28 net49 net43 VSS sg13_lv_nmos w=0.19u l=0.13u
XMM9 net45 net018 VSS VSS sg13_lv_nmos w=0.19u l=0.13u
XMM6 net013 net21 net45 VSS sg13_lv_nmos w=0.19u l=0.13u
XMM4 net018 net013 VSS VSS sg13_lv_nmos w=0.49u l=0.13u
XMM3 net47 net49 VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XMM0 net013 D net47 VSS sg13_lv_nmos w=0.46u l=0.13u
XMM23 net21 net49 VDD VDD sg13_lv_pmos w=0.325u l=0.13u
XMM21 net49 CP VDD VDD sg13_lv_pmos w=0.325u l=0.13u
XMM18 net018 net49 net28 VDD sg13_lv_pmos w=0.27u l=0.13u
XMM29 Q net33 VDD VDD sg13_lv_pmos w=0.65u l=0.13u
XMM15 net33 net28 VDD VDD sg13_lv_pmos w=0.65u l=0.13u
XMM26 net28 net21 net44 VDD sg13_lv_pmos w=0.19u l=0.13u
XMM25 net44 net33 VDD VDD sg13_lv_pmos w=0.19u l=0.13u
XMM8 net013 net49 net46 VDD sg13_lv_pmos w=0.19u l=0.13u
XMM7 net46 net018 VDD VDD sg13_lv_pmos w=0.19u l=0.13u
XMM5 net018 net013 VDD VDD sg13_lv_pmos w=0.65u l=0.13u
XMM2 net013 D net48 VDD sg13_lv_pmos w=0.575u l=0.13u
XMM1 net48 net21 VDD VDD sg13_lv_pmos w=0.575u l=0.13u
.ends
