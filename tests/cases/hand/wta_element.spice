* wta_element test input
.subckt wta_element a d sink VSS
XMS a sink VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
XMF d a sink VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
