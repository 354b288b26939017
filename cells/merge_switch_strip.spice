* merge_switch_strip: three abutted merge switches, for drc and lvs across the cell edges

.subckt merge_switch_strip sa_0 sb_0 sa_1 sb_1 sa_2 sb_2 vr VSS
X0 sa_0 sb_0 vr VSS merge_switch
X1 sa_1 sb_1 vr VSS merge_switch
X2 sa_2 sb_2 vr VSS merge_switch
.ends
