* merge_switch: switch between two group nets, closed in maximum mode

.subckt merge_switch sa sb vr VSS
XM sa vr sb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20
.ends
