* photodiode_strip: three abutted photodiodes, for drc and lvs across the cell edges

.subckt photodiode_strip pd_0 pd_1 pd_2 VSS
X0 pd_0 VSS photodiode
X1 pd_1 VSS photodiode
X2 pd_2 VSS photodiode
.ends
