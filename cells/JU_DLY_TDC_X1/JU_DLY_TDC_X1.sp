* JU_DLY_TDC_X1 : non-inverting delay stage of the TDC line, two inverters
* The first inverter is near minimum size, so that the tap it hangs on sees a
* light load: NMOS 0.30 um (Cnt.a + 2 x Cnt.c, the narrowest whose contact
* needs no widened landing), PMOS 0.45 um for a P/N ratio of 1.5.
* The second inverter drives the next stage, its sampler's D and the tap
* wire: NMOS 0.45 um and PMOS 0.68 um (the template's one-finger limit), as
* JU_INV_X1.
.subckt JU_DLY_TDC_X1 A X VDD VSS
XMN0 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP0 n1 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMN1 X n1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMP1 X n1 VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1
.ends JU_DLY_TDC_X1
