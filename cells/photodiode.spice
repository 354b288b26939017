* photodiode: deep n-well photodiode junction on the p-substrate

.subckt photodiode pd VSS
XD VSS pd sky130_fd_pr__model__parasitic__diode_ps2dn area=171.2
.ends
