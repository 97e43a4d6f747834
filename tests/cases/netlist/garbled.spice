* ---------------------------------------------------------------------------
* garbled.spice : subcircuits with one fault each
* ---------------------------------------------------------------------------
.subckt SHORT_LINE A Y VDD VSS
XMN1 Y A VSS sg13_lv_nmos
.ends

.subckt NO_EQUALS A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w 0.3u l=0.13u
.ends

.subckt BAD_NUMBER A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3q l=0.13u
.ends

.subckt PARAMS_LINE A Y VDD VSS PARAMS: wn=0.3u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt DUPLICATE_INSTANCE A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN1 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends

.subckt DUPLICATE_PORT A Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt UNKNOWN_PARAMETER A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u nf=2
.ends

.subckt NO_LENGTH A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u
.ends

.subckt RESISTOR A Y VDD VSS
R1 A Y 1k
.ends

.subckt TWO_FINGERS A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
.ends

.subckt TWO_MULTIPLIERS A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=2
.ends
