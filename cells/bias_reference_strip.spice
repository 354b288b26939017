* bias_reference_strip: three abutted bias references, for drc and lvs across the cell edges

.subckt bias_reference_strip ibias_0 ibias_1 ibias_2 VDD VSS vbn vcasc vsp vsn
X0 ibias_0 vbn vcasc vsp vsn VDD VSS bias_reference
X1 ibias_1 vbn vcasc vsp vsn VDD VSS bias_reference
X2 ibias_2 vbn vcasc vsp vsn VDD VSS bias_reference
.ends
