* wta_element: Lazzaro winner-take-all element

.subckt wta_element a d sink VSS
XMS a sink VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8
XMF d a sink VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
