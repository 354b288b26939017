* input_mirror: cascode, follower-driven pfet mirror and its compensation capacitor

.subckt input_mirror pd a vcasc vbn VDD VSS
XC x vcasc pd VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XMI0 mi1 g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMI1 mi2 g mi1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMI2 mi3 g mi2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMI3 mi4 g mi3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMI4 mi5 g mi4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMI5 x g mi5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMO0 mo1 g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMO1 mo2 g mo1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMO2 mo3 g mo2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMO3 mo4 g mo3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMO4 mo5 g mo4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XMO5 a g mo5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10
XF VDD x g VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XB g vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=4
XCX x VDD sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
.ends
