* output_load: lvt output mirror, res_xhigh_po load and a starved schmitt trigger with its inverter

.subckt output_load d out bit vsp VDD VSS VDDD VSSD
XMD d d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMO out d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XR0 r1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR1 r2 r1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR2 r3 r2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR3 r4 r3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR4 r5 r4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR5 r6 r5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR6 r7 r6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR7 r8 r7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR8 r9 r8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR9 r10 r9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR10 r11 r10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR11 r12 r11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR12 r13 r12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR13 r14 r13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR14 r15 r14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR15 r16 r15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR16 r17 r16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR17 r18 r17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XR18 out r18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.89
XSM vp vsp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XPU0 px out vp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XPU1 y out px VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XPF VSS y px VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XNU y out nx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XNL nx out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XNF vp y nx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XIP bit y VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.5
XIN bit y VSSD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends
