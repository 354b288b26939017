Input mirror
============

``input_mirror`` turns the photocurrent that the photodiode sinks from ``pd``
into an equal current sourced into the WTA node ``a``. An ``nfet_01v8``
cascode with its gate on ``vcasc`` holds ``pd`` at a fixed bias, so the
photodiode capacitance stays off the mirror's input node ``x``. The mirror is
a pair of ``pfet_01v8`` stacks with a common gate ``g``. The gate is not tied
to ``x``. An ``nfet_01v8_lvt`` source follower drives it from ``x``, biased
by a sink from ``vbn``, so the charge that moves the gate comes from the
follower's bias and not from the photocurrent. This is the active feedback of
the HSSX (*Hartmann-Shack sensor ASICs for real-time adaptive optics in
biomedical physics*, section II.B). The loop through the input stack, ``x``
and the follower is compensated by an 80 fF MIM capacitor on ``x``.

The follower's gate-source voltage also sets the input stack's drain-source
voltage, which is the difference of the stack's and the follower's
gate-source voltages. An ``nfet_01v8_lvt`` of 4/0.5 µm leaves at least 0.19 V
across the stack at every corner and input current. A native
``nfet_03v3_nvt`` follower, tried first, has a negative gate-source voltage,
which lowers ``x`` and leaves the cascode less than 0.2 V at some corner,
where the lvt follower leaves it 0.80 V (``cascode_vds_min_v`` in the study
table).

Ports
-----

.. csv-table::
   :header-rows: 1

   "Port", "Layer", "Place", "Connection"
   "``pd``", "metal1", "top edge, x = 11.74 µm to 11.97 µm", "cascode source, to the photodiode cathode"
   "``a``", "metal1", "bottom edge, x = 9.63 µm to 9.86 µm", "mirrored current, onto ``a`` of ``wta_element`` below"
   "``vcasc``", "metal2", "rail, y = 17.3 µm to 17.7 µm", "cascode gate"
   "``vbn``", "metal2", "rail, y = 16.55 µm to 16.95 µm", "gate of the follower's sink"
   "``VDD``", "metal2", "rail, y = 0 µm to 1.0 µm", "pfet sources, n-well, follower drain, capacitor bottom plate"
   "``VSS``", "metal2", "rail, y = 10.6 µm to 11.6 µm", "substrate tap, sink source"

The four rails run across the full width and are joined by abutment. ``a``
lies directly above the ``a`` pin of ``wta_element``, so the two cells connect
where they abut.

Devices
-------

The sizes are held in one table in ``layout/input_mirror.tcl``. The schematic
``cells/input_mirror.spice`` repeats them, and LVS holds the two together.

.. csv-table::
   :header-rows: 1

   "Device", "Kind", "W/L (µm)", "Terminals", "Sized by"
   "cascode ``XC``", "nfet_01v8", "1/1", "d=x g=vcasc s=pd", "``pd`` between 0.2 V and 0.5 V"
   "input stack ``XMI0`` to ``XMI5``", "pfet_01v8", "six 0.42/10 in series", "VDD to ``x``, gate ``g``", "matching (row 3) against gate charge (row 4)"
   "output stack ``XMO0`` to ``XMO5``", "pfet_01v8", "six 0.42/10 in series", "VDD to ``a``, gate ``g``", "the same as the input stack"
   "follower ``XF``", "nfet_01v8_lvt", "4/0.5", "d=VDD g=x s=g", "headroom of the input stack"
   "follower sink ``XB``", "nfet_01v8", "1.26/4", "d=g g=vbn s=VSS", "follower bias, 0.15 µA to 0.21 µA"
   "compensation ``XCX``", "cap_mim_m3_1", "6.2 x 6.2", "top plate ``x``, bottom plate VDD", "phase margin at 100 nA"

Each stack is drawn as six horizontal rows joined end to end in li, so that
its 60 µm of channel fits the pitch. The twelve rows share one poly sheet,
which is the gate ``g``. The output stack takes the six lower rows, so ``a``
leaves at the bottom edge, and the input stack the six upper rows. The MIM
capacitor lies over the rows. Its bottom plate is returned to ``VDD`` and not
to ``VSS``, because ``x`` follows the supply through the stack and the
follower, and a plate on ``VSS`` draws the supply ripple through the mirror
(see Supply rejection). The three nfets stand in one row above the ``VSS``
rail, with the sink at x = 2 µm to 6 µm, the follower at x = 7 µm to 7.5 µm
and the cascode at x = 12 µm to 13 µm. The sink's drain diffusion ends
0.42 µm from the follower's source diffusion, and a longer sink is refused by
the layout script, because the follower would have to move. The cell is
17 µm by 18 µm. Signoff reports 306 µm² of drawn area and 40.2 fF of wiring
capacitance (``signoff run signoff/line_detector.toml``, 2026-12-19). ``input_mirror_strip`` holds three abutted
copies with their own ``a`` and ``pd`` and one label for each rail, and
signoff's DRC, LVS, extraction and LEF checks pass on it as on the lone cell
in that run.

Follower sink
-------------

The sink copies the ``vbn`` diode of ``bias_reference``, an ``nfet_01v8`` of
8/4 µm at 1.5 µA. The diode and the group sinks were 2/1 µm at first, and
both were made 8/4 µm, because the ratio of a group sink to the diode had a
sigma of 8.5 % over 40 Monte Carlo seeds. The longer diode puts ``vbn`` about
40 mV lower (0.600 V at tt), which halves the current of the first 0.42/3 µm
sink. The sink was therefore resized to keep the follower bias with which the
loop and the supply had first been measured. A wide sink of the diode's length
follows the diode over the corners better than a narrow one, since 0.42 µm
devices have a threshold of their own.

``.venv/bin/python -m analysis.mirror_study --sinks`` puts each sink into the
chosen mirror at schematic level, with its loop closed, and reads the
follower bias as the supply less the input and output currents. The run of
2026-12-19 gives, in nA, and the run of 2026-12-20, with the corner headers
that follow signoff's resistor and capacitor corners, gives the same figures:

.. csv-table::
   :header-rows: 1

   "Sink W/L (µm)", "Diode W/L (µm)", "tt", "ss, -40 °C", "ss, 125 °C", "ff, -40 °C", "ff, 125 °C", "Least, 0.1 nA to 100 nA", "Largest, 0.1 nA to 100 nA"
   "0.42/3", "2/1", "170", "148", "152", "206", "200", "134", "214"
   "0.42/3", "8/4", "86", "62", "78", "102", "113", "55", "115"
   "0.84/2.5", "8/4", "169", "127", "170", "170", "220", "118", "223"
   "1/3", "8/4", "171", "136", "169", "176", "212", "128", "214"
   "**1.26/4**", "8/4", "177", "154", "172", "187", "203", "147", "205"
   "1.26/4.5", "8/4", "165", "145", "157", "176", "185", "139", "187"
   "1.5/5", "8/4", "190", "172", "182", "200", "208", "165", "210"

The corner columns are taken at 10 nA. The 1.26/4 µm sink stays inside the
range of the first sink on the 2/1 µm diode at every corner and current, so
neither the least bias, which sets the follower's pole and the margin at
100 nA, nor the supply grows worse. 0.84/2.5 µm and 1/3 µm fall below that
range at ss, -40 °C. 1.26/4.5 µm and 1.5/5 µm stay inside it too, but
neither leaves room for the follower where it is drawn.
``test_input_mirror_cell.py`` holds the drawn sink inside the range of the
first one at every corner and current.

Sizing study
------------

``make mirror_study`` (``analysis/mirror_study.py``) compares plain
diode-connected mirrors and follower-driven mirrors of several sizes at
schematic level with the kit's models, and writes the table
``analysis/mirror_sizing.csv``. For every candidate it reports the row 3
matching yield and the row 4 settling together.

Matching is computed from the measured Pelgrom coefficient of ``pfet_01v8``
(8.25 mV µm, see Threshold mismatch) and the gm/ID of the input stack at
10 nA, taken from the gate voltage at 10 nA ± 1 %. A 40-seed ``tt_mm`` run
of the same candidates at 10 nA gives a second value. Its sampling error is
about 11 %, so the two differ by that much. The per-pixel sigma adds M_S
(0.99 %) in quadrature, and the yield follows from the row 3 margin of
14.48 % (the step of ln 1.2 less 0.75 % for a 0.3 mV group-net drop and 3 %
for the WTA's own resolution) over the range of 20 pixels, as in
``make hand``. The table takes the larger of the two sigmas. The target is
99 % per sample.

Settling is the row 4 winner's step. The photocurrent steps from 0.1 nA to
1 nA and back after 400 µs, with ``a`` held at 1.0 V, the junction of the
drawn ``photodiode`` (ps2dn, 171.2 µm² and 53.4 µm of perimeter, 10.7 µm by
16 µm) on ``pd``, ``vbn`` from an 8/4 µm diode at 1.5 µA, and ``vcasc`` from
a replica cascode that puts ``pd`` at 0.35 V at 10 nA. Every follower
candidate has the drawn 1.26/4 µm sink. Rise is the time to 90 % of the
step, and fall the time back to 0.2 nA, both the worst of the five corners. Node ``a`` adds its
own slew of about 20 µs in the detector, which this bench does not include.
The phase margin of follower candidates is the least at 100 nA over tt,
ss, -40 °C and ff, 125 °C, and the supply is that of the cell at 12 nA and
tt, with the mirrored current included.

The rows below are those of the run of ``.venv/bin/python -m
analysis.mirror_study --jobs 3`` (the recipe of ``make mirror_study`` on
three jobs) of 2026-12-20, after the corner headers followed signoff's
resistor and capacitor corners. The table is the same, digit for digit, as
that of the run of 2026-12-19 with the kit's typical resistors and
capacitors at every corner, because the candidates hold no kit resistor and
their capacitor on ``x`` is an ideal capacitor, not the MIM device. "p" is a
plain mirror, "f" a follower-driven one, "n" a native follower, and "c" the
capacitor on ``x``.

.. csv-table::
   :header-rows: 1

   "Candidate", "pfet W/L (µm)", "Pair sigma, hand / MC", "Pixel sigma", "Run pass (38 of 40)", "Rise", "Fall", "Margin at 100 nA", "Supply"
   "p10x10", "10/10", "1.43 % / 1.54 %", "1.83 %", "1.000", "81 µs", "100 µs", "--", "0.02 µA"
   "p4x18", "4/18", "1.67 % / 1.52 %", "1.94 %", "1.000", "76 µs", "94 µs", "--", "0.02 µA"
   "p2s1x20", "two 1/20", "1.67 % / 1.47 %", "1.94 %", "1.000", "69 µs", "89 µs", "--", "0.02 µA"
   "p4s042x10", "four 0.42/10", "1.93 % / 2.48 %", "2.67 %", "0.965", "36 µs", "48 µs", "--", "0.02 µA"
   "p6s042x10", "six 0.42/10", "1.35 % / 1.10 %", "1.67 %", "1.000", "56 µs", "73 µs", "--", "0.02 µA"
   "f4x18c250n", "4/18, 250 fF", "1.67 % / 1.40 %", "1.94 %", "1.000", "66 µs", "86 µs", "38.7°", "0.20 µA"
   "f2x18c150n", "2/18, 150 fF", "2.30 % / 2.07 %", "2.50 %", "0.997", "43 µs", "59 µs", "47.2°", "0.20 µA"
   "f4x18c250", "4/18, 250 fF", "1.67 % / 1.62 %", "1.94 %", "1.000", "66 µs", "86 µs", "38.8°", "0.20 µA"
   "f4s042x10c60", "four 0.42/10, 60 fF", "1.93 % / 1.78 %", "2.17 %", "1.000", "19 µs", "31 µs", "57.4°", "0.20 µA"
   "f6s042x10c0", "six 0.42/10, none", "1.35 % / 1.54 %", "1.83 %", "1.000", "unsettled", "unsettled", "-54.2°", "0.20 µA"
   "f6s042x10c60", "six 0.42/10, 60 fF", "1.35 % / 1.69 %", "1.95 %", "1.000", "19 µs", "30 µs", "46.8°", "0.20 µA"
   "**f6s042x10c80**", "six 0.42/10, 80 fF", "1.35 % / 1.28 %", "1.67 %", "1.000", "24 µs", "38 µs", "55.1°", "0.20 µA"
   "f6s042x10c100", "six 0.42/10, 100 fF", "1.35 % / 1.15 %", "1.67 %", "1.000", "30 µs", "46 µs", "60.9°", "0.20 µA"

Long, wide devices match well, but their gate charge comes from the
photocurrent in a plain mirror, which then takes 70 µs to 100 µs to settle.
Narrow stacked devices run in moderate to strong inversion at these currents,
where gm/ID is about 8 /V to 10 /V instead of 17 /V, so the same threshold
mismatch gives less current mismatch from a smaller area. The kit models
threshold mismatch only, so this advantage is the model's, and silicon adds
a current-factor term that these narrow devices would show first. The
follower moves the gate charge with its own bias and removes the gate
capacitance from the settling of small currents. Its loop then needs a
capacitor on ``x`` for its margin at 100 nA, and that capacitor sets the
settling at 1 nA, since ``x`` must move with the gate.

The chosen size is **f6s042x10c80**: the follower-driven mirror with six
0.42/10 µm ``pfet_01v8`` in series on each side and 80 fF on ``x``. It has
the pixel sigma of the largest plain mirror with a third of its settling
time, keeps a margin of 55.1° at 100 nA, and costs about 0.2 µA of supply per
pixel. ``make hand`` reads the row marked ``chosen`` in the table and prints
the per-pixel sigma of the drawn mirror with M_S, 1.67 %, which passes 38 of
40 samples with a probability that rounds to 1.000000. The drawn cell uses a
6.2 µm by 6.2 µm MIM capacitor, which the kit
models as 80.6 fF at the typical corner (2 fF/µm² over the drawn side plus
0.15 µm). By the same rule with the kit's low and high ``sw_cap_mim_ca`` and
``sw_cap_mim_dw`` it is about 70 fF at the low and 93 fF at the high
capacitor corner, which ff and ss take in signoff's corners.

Loop stability
--------------

``make mirror_loop`` (``analysis/mirror.py``) measures the loop gain of the
extracted cell with Middlebrook's double injection. The loop is opened at the
follower's gate by a voltage source and a current source in two AC runs, and
the loop gain is formed from both, so the result does not depend on the
impedances on either side of the break. The phase margin is taken at every
unity crossing and the least is reported. A step of 10 % of the input current
gives the overshoot and the time to settle within 2 %. The bench conditions
are those of the sizing study, and the table ``analysis/mirror_loop.csv``
holds the run of ``.venv/bin/python -m analysis.mirror --netlist
build/extracted/input_mirror.spice --csv analysis/mirror_loop.csv --jobs 3``
(the recipe of ``make mirror_loop`` on three jobs) of 2026-12-20, after the
corner headers followed signoff's resistor and capacitor corners, on the
netlist written by ``signoff extract signoff/line_detector.toml
input_mirror``. The MIM capacitor on ``x`` therefore moves with the corner,
as in signoff's benches.

.. csv-table::
   :header-rows: 1

   "Corner", "Input", "Phase margin", "Unity gain", "Overshoot", "Settling (2 %)"
   "tt", "0.1 nA", "78.4°", "2.6 kHz", "0.0 %", "190 µs"
   "tt", "1 nA", "69.9°", "21 kHz", "0.4 %", "17.2 µs"
   "tt", "10 nA", "64.7°", "119 kHz", "3.3 %", "4.4 µs"
   "tt", "100 nA", "58.4°", "408 kHz", "9.8 %", "1.5 µs"
   "ss, -40 °C", "0.1 nA", "75.8°", "2.7 kHz", "0.0 %", "169 µs"
   "ss, -40 °C", "1 nA", "68.8°", "23 kHz", "0.7 %", "16.2 µs"
   "ss, -40 °C", "10 nA", "66.1°", "112 kHz", "2.3 %", "4.3 µs"
   "ss, -40 °C", "100 nA", "60.6°", "390 kHz", "7.6 %", "1.5 µs"
   "ss, 125 °C", "0.1 nA", "71.8°", "38 kHz", "0.6 %", "7.7 µs"
   "ss, 125 °C", "1 nA", "71.2°", "46 kHz", "0.1 %", "8.8 µs"
   "ss, 125 °C", "10 nA", "68.4°", "102 kHz", "0.9 %", "3.4 µs"
   "ss, 125 °C", "100 nA", "62.0°", "302 kHz", "6.1 %", "1.9 µs"
   "ff, -40 °C", "0.1 nA", "74.3°", "3.4 kHz", "0.0 %", "127 µs"
   "ff, -40 °C", "1 nA", "64.3°", "30 kHz", "3.6 %", "17.6 µs"
   "ff, -40 °C", "10 nA", "60.1°", "165 kHz", "7.3 %", "3.5 µs"
   "ff, -40 °C", "100 nA", "54.5°", "556 kHz", "14.1 %", "1.1 µs"
   "ff, 125 °C", "0.1 nA", "67.6°", "48 kHz", "4.8 %", "11.2 µs"
   "ff, 125 °C", "1 nA", "66.7°", "60 kHz", "1.8 %", "5.7 µs"
   "ff, 125 °C", "10 nA", "63.1°", "138 kHz", "4.6 %", "4.0 µs"
   "ff, 125 °C", "100 nA", "55.6°", "418 kHz", "12.8 %", "1.5 µs"

The least margin is 54.5° at ff, -40 °C and 100 nA, against the 45° required
from 0.1 nA to 100 nA, and the largest overshoot is 14.1 % at the same point.
With the kit's typical capacitors at every corner (run of 2026-12-19) the
least margin was 57.3° at ss, -40 °C, with 58.1° at ff, -40 °C. The smaller
MIM capacitance at ff takes 1.8° to 3.6° off every ff margin, and the larger
one at ss adds 1.8° to 3.3°. tt does not move.
The overshoot agrees with a second-order loop of that margin (the test
``test_mirror.py`` holds the two within 5° at tt).
``make mirror_loop`` exits non-zero below 45°, and ``make test`` runs the
100 nA point of the extracted cell at all five corners and fails below 45°.
At 125 °C the photodiode's dark current, 2.75 nA, adds to the input, so the
0.1 nA points there behave like 3 nA.

Current gain
------------

The input mirror and the WTA element were chosen together in the sizing
study of the element (see WTA element, Sizing study), because a current
gain G in the mirror speeds the winner's node ``a`` by G. The study tried
G = 2, with the output stack drawn twice in parallel, beside the element
with a 24/2 µm M_S, 80 fF on ``a`` and the clamp. The table gives the run of
``make wta_study`` of 2026-12-20 (``analysis/wta_sizing.csv``).

.. csv-table::
   :header-rows: 1

   "Mirror gain", "Mirror margin", "Element margin", "Row 4, tt / ss, -40 °C", "Group net, ss, -40 °C", "Pixel sigma"
   "1 (s24c80k)", "54.5°", "45.7°", "67 µs / 78 µs", "0.441 V", "1.99 %"
   "2 (s24c80kg2)", "51.5°", "33.5°", "47 µs / 52 µs", "0.461 V", "1.86 %"

The gain leaves the mirror's own loop above 45° and the group net under
0.5 V, but the element then carries twice the current, and its loop at the
top of the range falls to 33.5°. The element chosen by the study (s24c90kp)
settles the row 4 case in 83.0 µs at the slowest corner with the mirror at
gain 1, so the mirror stays as drawn, and its margins, noise and supply
figures above stand.

Noise
-----

The ``noise`` bench (``benches/noise.sp``) runs ``.noise`` on the extracted
cell at 1 nA with ``a`` held at 1.0 V and its current sensed by a noiseless
CCVS, and prints the input-referred current noise at 1 kHz as ``mirror_fa``.
This is specification row 5. The runs of ``signoff sim
signoff/line_detector.toml noise --corner C`` of 2026-12-19, one for each
corner, read:

.. csv-table::
   :header-rows: 1

   "Corner", "``mirror_fa`` (fA/√Hz)", "Limit"
   "tt", "16.0", "60"
   "ss, -40 °C", "15.5", "60"
   "ss, 125 °C", "43.6", "60"
   "ff, -40 °C", "15.5", "60"
   "ff, 125 °C", "43.4", "60"

At 125 °C the photodiode leaks 2.75 nA at ``pd``, so the mirror carries
about 3.8 nA and the diode's own shot noise (30 fA/√Hz) dominates.

The cross-check of review finding DR6 is ``analysis/noise.py``, run by
``make test`` through ``test_mirror_noise.py``. The figures below are those
of ``make noise`` of 2026-12-19 on the schematic. One stack of six 0.42/10 µm
devices at 1 nA, alone and diode-connected, gives 11.2 fA/√Hz of white drain
noise at tt, which is 0.391 times 2qI. The hand value 4kT γ gm, with gm/ID of
14.5 /V from the operating point and γ = 0.574 from the inversion level that
gm/ID gives, is 0.430 times 2qI, 1.10 times the simulated value. Two such
stacks predict 15.8 fA/√Hz for the mirror, and ``.noise`` of the whole mirror
gives 16.0 fA/√Hz (ratio 1.01). That is 0.632 times sqrt(4qI) = 25.3 fA/√Hz.
Both comparisons are held within 30 % by the test. Note that the kit's
``tnoimod = 1`` puts the white noise a factor of about n below the
source-referred long-channel form 4kT γ n gm, which would be 63 % high, so the
agreement supports the gate-referred form used here and not long-channel
theory in general.

Supply rejection
----------------

The ``psrr`` bench (``benches/psrr.sp``) puts 1 V of AC on the supply that
feeds the cell and its bench bias, mirrors 1 nA into ``a`` held at 1.0 V, and
prints ``mirror_db`` = 20 log10(1 nA / |output current at 1 kHz per volt|).
The stretch row asks for 40 dB. It is **not met**. The runs of ``signoff sim
signoff/line_detector.toml psrr --corner C`` of 2026-12-19 read:

.. csv-table::
   :header-rows: 1

   "Corner", "``mirror_db``", "Limit"
   "tt", "19.1", "40"
   "ss, -40 °C", "18.4", "40"
   "ss, 125 °C", "17.7", "40"
   "ff, -40 °C", "19.9", "40"
   "ff, 125 °C", "19.4", "40"

Three versions were measured at tt with ``ngspice`` on the deck that signoff
wrote for the ``psrr`` bench on 2026-12-19, the first and the last with one
line of the extracted netlist edited. These runs are not kept.

.. csv-table::
   :header-rows: 1

   "Version", "Output current per volt at 1 kHz", "``mirror_db``"
   "capacitor on ``VSS``, as first drawn (extracted netlist edited)", "618 pA", "4.2 dB"
   "capacitor on ``VDD`` (drawn cell, extracted)", "111 pA", "19.1 dB"
   "capacitor on ``VDD``, follower body on its source (extracted netlist edited)", "29 pA", "30.6 dB"

Any current that the ripple drives into ``x`` from outside the input stack is
supplied by the loop through the input stack and copied to ``a``. ``x`` moves
by 1.12 V per volt of supply, because the follower's body effect adds to the
gate's own motion. With the capacitor on ``VSS`` its whole 80 fF carries the
ripple, and with the capacitor on ``VDD`` it still sees 0.12 V per volt
(63 pA). The third line removes the body effect, which would need the
follower in an isolated p-well inside a deep n-well. What remains there is
the output stack's output conductance, 10.0 pA per volt at 10 Hz (40.0 dB
alone, against 11.7 pA in the drawn cell), and the capacitance from ``x`` to
``VSS``, 2.1 fF of extracted wiring and the cascode's drain junction. 40 dB
needs less than 10 pA per volt in all, so it is out of reach for this
topology without a cascoded output and a follower in its own well. Neither
was drawn, and the row stays unmet.

Supply current
--------------

The cell draws the mirrored current twice (input and output stacks) and the
follower's bias. The operating points of the loop run of 2026-12-20 (see
Loop stability) on the extracted cell give, at 10 nA, the same figures as
the run of 2026-12-19:

.. csv-table::
   :header-rows: 1

   "Corner", "Supply per cell"
   "tt", "0.197 µA"
   "ss, -40 °C", "0.174 µA"
   "ss, 125 °C", "0.197 µA"
   "ff, -40 °C", "0.207 µA"
   "ff, 125 °C", "0.229 µA"

Of this, 20 nA is the mirrored current at -40 °C and 27 °C, and about 26 nA
at 125 °C, where the dark current is mirrored too. The rest is the follower
bias of the 1.26/4 µm sink against the 8/4 µm diode of ``vbn`` at 1.5 µA
(see Follower sink). The supply budget is kept in Supply current budget.

Limits of these results
-----------------------

- The bench bias is ideal. ``vcasc`` comes from a replica cascode through a
  voltage-controlled source, and ``vbn`` from a diode fed by an ideal
  source. ``bias_reference`` will replace both.
- The photodiode on ``pd`` is the drawn junction, given to the bench as a kit
  diode of 171.2 µm² area and 53.4 µm perimeter, because Magic's extraction
  leaves the perimeter out. Its dark current at 125 °C, 2.75 nA, is 27 times
  the 0.1 nA background of row 4 and five times the 0.5 nA background of
  row 6.
- The sizing study and the sink comparison run at schematic level, and the
  sink comparison has no mismatch. The study's capacitor on ``x`` is an
  ideal capacitor, so its margins at 100 nA are those of 80 fF at every
  corner, and the loop run of the extracted cell is the one that follows the
  MIM capacitor over the corners. The loop and the noise and supply
  rejection figures are those of the extracted cell, but the extracted
  wiring capacitances of ``make mirror_loop`` do not follow the corners,
  while signoff's runs do.
- The follower is found in a netlist as the only nfet with its gate on ``x``.
  A follower drawn as two fingers would be refused by ``analysis/mirror.py``.
