* output_load_strip: three abutted output loads, for drc and lvs across the cell edges

.subckt output_load_strip d_0 out_0 bit_0 d_1 out_1 bit_1 d_2 out_2 bit_2 VDD VSS VDDD VSSD vsp
X0 d_0 out_0 bit_0 vsp VDD VSS VDDD VSSD output_load
X1 d_1 out_1 bit_1 vsp VDD VSS VDDD VSSD output_load
X2 d_2 out_2 bit_2 vsp VDD VSS VDDD VSSD output_load
.ends
