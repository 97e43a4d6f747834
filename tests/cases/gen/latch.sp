* Master latch of STDFF (flip-flop paper, Appendix), taken from the
* transcription in stdff.sp: the two clock inverters, the input clocked
* inverter, the storage inverter and the feedback clocked inverter, 14
* devices. The latch node net018 is the port QM; names and widths are
* otherwise those of stdff.sp.
.subckt STDFF_ML CP D QM VDD VSS
XMM22 net21 net49 VSS VSS sg13_lv_nmos w=0.225u l=0.13u
XMM20 net49 CP VSS VSS sg13_lv_nmos w=0.245u l=0.13u
XMM9 net45 QM VSS VSS sg13_lv_nmos w=0.19u l=0.13u
XMM6 net013 net21 net45 VSS sg13_lv_nmos w=0.19u l=0.13u
XMM4 QM net013 VSS VSS sg13_lv_nmos w=0.49u l=0.13u
XMM3 net47 net49 VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XMM0 net013 D net47 VSS sg13_lv_nmos w=0.46u l=0.13u
XMM23 net21 net49 VDD VDD sg13_lv_pmos w=0.325u l=0.13u
XMM21 net49 CP VDD VDD sg13_lv_pmos w=0.325u l=0.13u
XMM8 net013 net49 net46 VDD sg13_lv_pmos w=0.19u l=0.13u
XMM7 net46 QM VDD VDD sg13_lv_pmos w=0.19u l=0.13u
XMM5 QM net013 VDD VDD sg13_lv_pmos w=0.65u l=0.13u
XMM2 net013 D net48 VDD sg13_lv_pmos w=0.575u l=0.13u
XMM1 net48 net21 VDD VDD sg13_lv_pmos w=0.575u l=0.13u
.ends
