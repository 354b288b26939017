* bias_decap, extracted by Magic
.subckt bias_decap vbn VSS
X0 vbn VSS sky130_fd_pr__cap_mim_m3_1 l=21.44 w=15.52
X1 vbn VSS sky130_fd_pr__cap_mim_m3_1 l=21.44 w=15.52
X2 vbn VSS sky130_fd_pr__cap_mim_m3_1 l=21.44 w=15.52
Cw0 VSS vbn 9.78066e-14
.ends bias_decap
