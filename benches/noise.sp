* input_mirror noise at 1 nA, referred to the input current

* supply and cascode bias from a replica that holds pd at 0.35 V at 10 nA
vdd VDD 0 {vdd}
vpdref pdref 0 0.35
ireplica VDD vcref 10n
xreplica vcref vcref pdref 0 sky130_fd_pr__nfet_01v8 w=1 l=1
evcasc vcasc 0 vcref 0 1

* follower sink bias
iref VDD vbn 1.5u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4

* mirror, photodiode and photocurrent
* the photodiode is the drawn junction with its perimeter, which magic's extraction leaves out
* its dark current reaches 2.75 nA at 125 C, where its own shot noise then dominates
xdut pd a vcasc vbn VDD 0 input_mirror
xpd 0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=171.2 perim=53.4
iph pd 0 dc 1n ac 1

* output held at 1.0 V, its current sensed by a noiseless ccvs
vout a 0 1.0
hsense sense 0 vout 1

.control
noise v(sense) iph dec 10 10 100k
setplot noise1

* the decade sweep reaches 1 kHz only within rounding, so the point is searched for
* and nothing is printed if the sweep misses it
let k = 0
while k lt length(frequency) - 1 and abs(frequency[k] / 1k - 1) gt 1e-9
  let k = k + 1
end
if abs(frequency[k] / 1k - 1) lt 1e-9
  let mirror_fa = 1e15 * inoise_spectrum[k]
  let mirror_gain = onoise_spectrum[k] / inoise_spectrum[k]
  echo "mirror_fa = $&mirror_fa"
  echo "mirror_gain = $&mirror_gain"
end
.endc

.end
