* group_sink: sink current of one group, 1:1 with the vbn diode

.subckt group_sink sink vbn VSS
XM sink vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
.ends
