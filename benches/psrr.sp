* input_mirror supply rejection at 1 kHz with 1 nA mirrored

* 1 V of ripple on the supply that feeds the cell and its bias alike
vdd VDD 0 dc {vdd} ac 1
vpdref pdref 0 0.35
ireplica VDD vcref 10n
xreplica vcref vcref pdref 0 sky130_fd_pr__nfet_01v8 w=1 l=1
evcasc vcasc 0 vcref 0 1

* follower sink bias
iref VDD vbn 1.5u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4

* mirror, photodiode and photocurrent
* the photodiode is the drawn junction with its perimeter, which magic's extraction leaves out
xdut pd a vcasc vbn VDD 0 input_mirror
xpd 0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=171.2 perim=53.4
iph pd 0 dc 1n

* output held at 1.0 V
vout a 0 1.0

.control
ac dec 10 10 100k

* the decade sweep reaches 1 kHz only within rounding, so the point is searched for
* and nothing is printed if the sweep misses it
let k = 0
while k lt length(frequency) - 1 and abs(frequency[k] / 1k - 1) gt 1e-9
  let k = k + 1
end
if abs(frequency[k] / 1k - 1) lt 1e-9
  let ripple_a = abs(i(vout)[k])
  let mirror_db = 20 * log10(1n / ripple_a)
  echo "mirror_db = $&mirror_db"
end
.endc

.end
