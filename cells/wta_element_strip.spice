* wta_element_strip: three abutted elements, for drc and lvs across the cell edges

.subckt wta_element_strip a_0 d_0 sink_0 vsp_0 a_1 d_1 sink_1 vsp_1 a_2 d_2 sink_2 vsp_2 VDD VSS
X0 a_0 d_0 sink_0 vsp_0 VDD VSS wta_element
X1 a_1 d_1 sink_1 vsp_1 VDD VSS wta_element
X2 a_2 d_2 sink_2 vsp_2 VDD VSS wta_element
.ends
