* old winner output discharged through the load into an external 30 pF
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" hh
.temp 125

* the architecture's load: 175 um of 0.35 um res_xhigh_po
xload out 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=175
cpad out 0 30p ic=1.75

* the same load fed with the 1.5 uA copy, with and without a 1 MOhm instrument
xload2 held 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=175
icopy 0 held dc 1.5u
xload3 probed 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=175
icopy3 0 probed dc 1.5u
rprobe probed 0 1meg

.control
set num_threads=1
op
let load_mohm = v(held) / 1.5u / 1e6
echo "load_mohm = $&load_mohm"
echo "winner_open_v = $&v(held)"
echo "winner_probed_v = $&v(probed)"
tran 0.5u 300u uic
meas tran fall_us when v(out)=0.3 fall=1
let fall = fall_us * 1e6
echo "fall_to_0v3_us = $&fall"
.endc
.end
