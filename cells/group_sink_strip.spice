* group_sink_strip: three abutted group sinks, for drc and lvs across the cell edges

.subckt group_sink_strip sink_0 sink_1 sink_2 vbn VSS
X0 sink_0 vbn VSS group_sink
X1 sink_1 vbn VSS group_sink
X2 sink_2 vbn VSS group_sink
.ends
