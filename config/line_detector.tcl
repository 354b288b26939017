n 20 k 5 pitch 17.0 sink_current 1.5e-6
