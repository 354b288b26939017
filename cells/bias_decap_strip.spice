* bias_decap_strip: three abutted decoupling columns, for drc and lvs across the cell edges

.subckt bias_decap_strip vbn VSS
X0 vbn VSS bias_decap
X1 vbn VSS bias_decap
X2 vbn VSS bias_decap
.ends
