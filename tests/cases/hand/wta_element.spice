* wta_element test input
.subckt wta_element a d sink vsp VDD VSS
XMS0 a sink VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10
XMS1 a sink VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10
XMF d a sink VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XCA VSS a VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=3.5
XCL VDD vcl a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
XCF VSS sink vcl VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
XCB vcl vsp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
.ends
