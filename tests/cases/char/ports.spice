* ---------------------------------------------------------------------------
* ports.spice : port lists only, with continuations and parameters
* ---------------------------------------------------------------------------
.subckt JU_BUF_X1 A X VDD VSS
.ends JU_BUF_X1

.subckt JU_XNOR2_X1 A B
+ Y
+ VDD VSS
.ends JU_XNOR2_X1

.SUBCKT ju_nor2_x1 A B Y VDD VSS
.ENDS

.subckt JU_SIZED_X1 A Y VDD VSS wn=0.45u wp=0.68u
.ends JU_SIZED_X1
