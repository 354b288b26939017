* wta_element_strip: three abutted elements, for drc and lvs across the cell edges

.subckt wta_element_strip a_0 d_0 sink_0 a_1 d_1 sink_1 a_2 d_2 sink_2 VSS
X0 a_0 d_0 sink_0 VSS wta_element
X1 a_1 d_1 sink_1 VSS wta_element
X2 a_2 d_2 sink_2 VSS wta_element
.ends
