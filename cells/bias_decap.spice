* bias_decap: MIM decoupling capacitor on vbn

.subckt bias_decap vbn VSS
XC0 vbn VSS sky130_fd_pr__cap_mim_m3_1 w=15.52 l=25.54
XC1 vbn VSS sky130_fd_pr__cap_mim_m3_1 w=15.52 l=25.54
XC2 vbn VSS sky130_fd_pr__cap_mim_m3_1 w=15.52 l=25.54
.ends
