* A narrow NMOS alone at the gap edge of its band beside a wide NMOS on VSS
* at the rail edge, for the band line and the pairs across layers.
.subckt BAND_EDGE G1 G2 X Y Z VDD VSS
XMA X G1 Z VSS sg13_lv_nmos w=0.19u l=0.13u
XMB Y G2 VSS VSS sg13_lv_nmos w=0.49u l=0.13u
XMP Y G2 VDD VDD sg13_lv_pmos w=0.49u l=0.13u
.ends

* Three NMOS on VSS at the rail edge, gates G, H and G in either order,
* for a margin line between the two gates of G.
.subckt MARGIN_ROW G H X Y VDD VSS
XM1 X G VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM2 Y H VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM3 Y G VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

* A chain of three narrow NMOS off the supplies, gates G, H and G, at the
* gap edge; the same chain with a middle device too wide for a band line.
.subckt BAND_ROW G H X W VDD VSS
XMA1 X G Z1 VSS sg13_lv_nmos w=0.19u l=0.13u
XMA2 Z1 H Z2 VSS sg13_lv_nmos w=0.19u l=0.13u
XMA3 Z2 G W VSS sg13_lv_nmos w=0.19u l=0.13u
.ends

.subckt BAND_ROW_WIDE G H X W VDD VSS
XMA1 X G Z1 VSS sg13_lv_nmos w=0.19u l=0.13u
XMA2 Z1 H Z2 VSS sg13_lv_nmos w=0.30u l=0.13u
XMA3 Z2 G W VSS sg13_lv_nmos w=0.19u l=0.13u
.ends
