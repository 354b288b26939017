* input_mirror_strip: three abutted input mirrors, for drc and lvs across the cell edges

.subckt input_mirror_strip a_0 pd_0 a_1 pd_1 a_2 pd_2 VDD VSS vbn vcasc
X0 pd_0 a_0 vcasc vbn VDD VSS input_mirror
X1 pd_1 a_1 vcasc vbn VDD VSS input_mirror
X2 pd_2 a_2 vcasc vbn VDD VSS input_mirror
.ends
