* ---------------------------------------------------------------------------
* continuation.spice : two subcircuits, continuation lines and scale suffixes
* ---------------------------------------------------------------------------
.SUBCKT JU_BUF_X1 A Y VDD VSS
XMN1 N A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ENDS

* the subcircuit under test
.subckt JU_NAND2_X1 A B
+ Y VDD
+ VSS
MN1 Y A N1 VSS sg13_lv_nmos     ; plain metres below
+ w=5e-07 l=1.3e-07
MN2 N1 B VSS VSS sg13_lv_nmos
* a comment between continuation lines
+ w=500n l=130n ad=0 as=0 pd=0 ps=0 $ inline comment
mP1 Y A VDD VDD sg13_lv_pmos W=0.00045m L=0.13U m=1 ng=1
XMP2 Y B VDD VDD sg13_lv_pmos w=450000p l=1.3e8f
.ends JU_NAND2_X1
.end
