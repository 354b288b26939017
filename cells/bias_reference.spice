* bias_reference: vbn, vcasc and the starving biases from the reference current at ibias

.subckt bias_reference ibias vbn vcasc vsp vsn VDD VSS
XMD ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
XRF0 vbn f1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.76
XRF1 f1 f2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.76
XRF2 f2 f3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.76
XRF3 f3 ibias VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.76
XMS0 s1 ibias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XMS1 s2 ibias s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XMS2 vsp ibias s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XMP vsp vsp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XMPN vsn vsp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XMN vsn vsn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
XMPR vcasc vsp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XMR vcasc vcasc rp VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=8
XMF0 f4 vcasc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=11
XMF1 f5 vcasc f4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=11
XMF2 rp vcasc f5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=11
.ends
