WTA element
===========

``wta_element`` is one element of the Lazzaro winner-take-all circuit
(*Hartmann-Shack sensor ASICs for real-time adaptive optics in biomedical
physics*, section II.B, Figure 2). The pixel current is sourced into node
``a`` by the input mirror. M_S carries it to ground with its gate on the group
net, and M_F, with its gate on ``a`` and its source on the group net, takes
the group's sink current when its element holds the largest input. The
winner's ``a`` rises until M_F conducts the whole sink current, while every
loser's M_S falls into triode and pulls its ``a`` near ground.

Ports
-----

.. csv-table::
   :header-rows: 1

   "Port", "Layer", "Edge", "Connection"
   "``a``", "metal1", "top", "input node, from the input mirror"
   "``d``", "metal1", "bottom", "drain of M_F, to the output mirror diode in ``output_load``"
   "``sink``", "metal1", "--", "group net, a vertical strip that the tiler taps onto track ``sink(i mod k)``"
   "``vsp``", "metal2", "--", "bias of the clamp follower, a 4 µm stub that the tiler joins to the ``vsp`` rail of ``output_load`` in metal3"
   "``VDD``", "metal2", "top", "supply rail across the full width, joined to the input mirror's ``VDD`` rail by abutment"
   "``VSS``", "metal2", "bottom", "ground rail across the full width, joined by abutment"

Devices
-------

The sizes are held in one table in ``layout/wta_element.tcl``. The schematic
``cells/wta_element.spice`` repeats them, and LVS holds the two together.
They are the choice of the sizing study below.

.. csv-table::
   :header-rows: 1

   "Device", "Kind", "W/L (µm)", "Terminals", "Sized by"
   "M_S", "nfet_01v8", "2 x 12/2", "d=a g=sink s=VSS", "group net at most 0.5 V at ss, -40 °C, matching area, and its transcapacitance against the capacitor on ``a``"
   "M_F", "nfet_01v8", "2/0.5", "d=d g=a s=sink", "headroom in maximum mode and little gate charge on ``a``"
   "C_A", "nfet_01v8", "3.5/3.5", "g=a d=s=b=VSS", "phase margin of the element's loop"
   "M_CL", "nfet_01v8", "0.42/8", "d=VDD g=vcl s=a", "holds a loser's ``a`` a few hundred millivolts below the winner's"
   "M_CF", "pfet_01v8", "4/0.5", "d=VSS g=sink s=vcl b=VDD", "clamp level that follows the group net"
   "M_CB", "pfet_01v8", "0.42/4", "d=vcl g=vsp s=VDD", "about 0.1 µA of follower bias from ``vsp``"

M_S is drawn as two fingers with their 12 µm width along the column, on one
diffusion with the drain (``a``) between them and the sources on ``VSS``
at both ends. Their gates meet the ``sink`` strip in metal1 under the
fingers. C_A stands beside M_S at the bottom, with its gate joined to M_F's
by one strip of local interconnect under ``a``'s metal1 spine. M_CF sits in
an n-well above M_S, and its gate is the poly of M_S's left finger carried up
into the well, so the follower needs no wiring of its own to the group net.
M_CB stands beside it in the same well, under its n-well tap. M_CL runs
across the cell above M_F, from the ``a`` spine to a metal1 strap up to the
``VDD`` rail, and its gate takes ``vcl`` over local interconnect from the
well. The well ends 1.4 µm below the top edge, so that it keeps 1.27 µm from
the input mirror's well above it. A substrate tap under the ground rail ties
the body of every nfet to ``VSS``. The cell is 17 µm by 20.5 µm.
Signoff reports 348.5 µm² of drawn area (run ``signoff run
signoff/line_detector.toml --only drc,lvs``, 2026-12-20), and the extracted
cell carries 25.9 fF of wiring capacitance in 19 capacitors, 3.3 fF of it
between ``a`` and ``VSS``.

``make layout`` also writes ``wta_element_strip``, three elements abutted at
the pitch, each with its own ``a``, ``d``, ``sink`` and ``vsp`` pins and one
``VDD`` and one ``VSS`` label. Signoff runs DRC and LVS on the strip as well
as on the lone cell, so spacing across the cell edges and the joining of the
rails by abutment are checked.

Operating points
----------------

``make wta_op`` places two extracted elements on one group net, feeds them
12 nA (winner) and 10 nA (loser) from long pfet mirrors, loads each ``d`` with
a 4/1 ``pfet_01v8_lvt`` diode (the output diode of ``output_load``), biases
the clamp followers from a 0.42/4 µm pfet diode at 0.1 µA on ``vsp`` (as
``bias_reference`` does in the tile) and sinks 7.5 µA (maximum mode, all five
sinks through one winner) or 1.5 µA (centroid mode) from the group net. The
elements take ``VDD`` from a source of their own, and the last column is the
current of one element from it. The table gives the figures of the run of
2026-12-20 on the drawn element, with the corner headers that follow
signoff's resistor and capacitor corners.

.. csv-table::
   :header-rows: 1

   "Corner", "Mode", "Group net", "Winner ``a``", "Loser ``a``", "d - group", "VDD - ``a``", "Element supply"
   "tt", "maximum", "0.328 V", "1.134 V", "0.699 V", "0.761 V", "0.666 V", "0.0998 µA"
   "tt", "centroid", "0.329 V", "1.039 V", "0.695 V", "0.928 V", "0.761 V", "0.0998 µA"
   "ss_cold", "maximum", "0.441 V", "1.325 V", "0.825 V", "0.476 V", "0.475 V", "0.0985 µA"
   "ss_cold", "centroid", "0.442 V", "1.241 V", "0.820 V", "0.615 V", "0.559 V", "0.0986 µA"
   "ss_hot", "maximum", "0.200 V", "0.960 V", "0.534 V", "0.943 V", "0.840 V", "0.1004 µA"
   "ss_hot", "centroid", "0.201 V", "0.844 V", "0.529 V", "1.133 V", "0.956 V", "0.1005 µA"
   "ff_cold", "maximum", "0.411 V", "1.247 V", "0.820 V", "0.665 V", "0.553 V", "0.0992 µA"
   "ff_cold", "centroid", "0.412 V", "1.165 V", "0.816 V", "0.813 V", "0.635 V", "0.0993 µA"
   "ff_hot", "maximum", "0.170 V", "0.879 V", "0.531 V", "1.129 V", "0.921 V", "0.1007 µA"
   "ff_hot", "centroid", "0.170 V", "0.765 V", "0.527 V", "1.330 V", "1.035 V", "0.1008 µA"

The group net stays at or below 0.5 V at every corner, with 59 mV to spare
at ss, -40 °C, and M_F keeps at least 0.47 V of drain-source voltage where
0.15 V is needed. ``make wta_op`` exits non-zero when either bound is missed
in maximum mode. The clamp holds the loser's ``a`` 0.35 V to 0.50 V below
the winner's, where the element before the clamp let it fall to 0.06 V to
0.14 V. The element's own supply is its follower's bias, which
``test_wta_op.py`` holds within 25 % of the 0.1 µA of the ``vsp`` diode at
tt.

The headroom left to the input mirror is the fifth column. The smallest,
0.475 V at ss, -40 °C in maximum mode, is more than a long pfet in weak
inversion needs for saturation.

The test ``test_wta_op.py`` also checks that the group net moves by
ln 10 / (gm/ID) per decade of winner current at tt (1 nA to 10 nA), with
gm/ID = 25.1 /V from the mismatch study, within 15 %.

Loop stability
--------------

The winner's element and its group net form a loop. ``a`` drives the group
net through M_F as a source follower, and the group net drives ``a`` back
through M_S, whose gate is on it. At low frequency this is negative feedback
with a gain of gm_S over the conductance at ``a``. In the kit's models the
drain charge of M_S also moves with its gate: the transcapacitance C_dg of
the 12/8 µm M_S is -57 fF at 1 nA and -110 fF at 36 nA at tt (loop table
of the drawn element), against about 10 fF on ``a``. As the gate rises,
this pushes current into ``a``, so the loop has a right-half-plane zero at
gm_S / (2π |C_dg|). Above the
pole on ``a`` the loop gain falls to a plateau of about
k |C_dg| / C_a, where k is the follower's gain (gm_F over gm_F + gmbs_F),
with a phase of -180°. A plateau above 1 is an unstable loop, and the
capacitance on ``a`` against |C_dg| sets it.

``make wta_loop`` (``analysis/wta_loop.py``) measures the loop gain of the
winner's element with Middlebrook's double injection, opened at M_S's gate,
as ``make mirror_loop`` does for the input mirror. The bench is built from
the extracted cells: each element has its extracted ``input_mirror`` with
the drawn photodiode junction on ``pd``, its ``d`` is loaded by the 4/1 µm
``pfet_01v8_lvt`` diode of ``output_load``, and each group net has its
extracted ``group_sink`` and 350 fF of wiring, the largest group net of the
tile (261 fF to 350 fF). Centroid mode holds the four elements of one group
and one sink. Maximum mode holds all twenty elements, five sinks and four
``merge_switch`` cells in the tile's star with ``vr`` at VDD. The winner
(pixel 10) takes 0.1 nA to 36 nA, three times the largest specified input,
and every other pixel a tenth of it. ``vbn`` comes from the 8/4 µm diode at
1.5 µA and ``vcasc`` from the replica of the mirror's benches.
Every operating point is refused when a node lies more than 0.1 V beyond a
rail.

The kick test adds 2 % of the winner's current to ``a`` for 1 µs, with a
maximum time step of 1 ns, and the element holds when ``a`` and the group
net come back within 10 mV. It runs at 0.1 nA, 1 nA and 36 nA in centroid
mode and at 1 nA and 36 nA in maximum mode, at every corner. The window is
20 µs after the kick, and ten times longer at 0.1 nA, where the loop is ten
times slower. The kick at 0.1 nA in maximum mode is not run: at 1 ns steps
its 200 µs on twenty mirrors would take about 2,400 s of one core.

The drawn element holds. The run of ``make wta_loop`` of 2026-12-20 on the
extracted cell (``analysis/wta_loops/wta_loop_drawn.csv``) gives a phase
margin of at least 49.1° (ff, -40 °C, maximum mode, 36 nA) over the whole
range, both modes and all five corners, and all 25 kicks hold, with ``a``
and the group net back within 0.007 mV of where they started. At ff,
125 °C and 0.1 nA the loop gain stays below 1 at every frequency in both
modes, so there is no crossing to judge (see Sizing study for why).
``test_wta_decision.py`` runs the drawn element again at its least-margin
point and holds it to 45° and to the table, and checks every kick in the
table. The bench's group nets carry 350 fF of track wiring on top of each
cell's own extracted wiring (about 9 fF on ``sink`` in every element), so
each holds about 390 fF, while the extracted tile's largest group net
carries 360 fF in all (see Line detector tile, Sign-off).

The element before this one had M_S of 12/8 µm and nothing else on ``a``.
The same run on it gave -79.2° to -61.7° over the whole range, and every
one of its 25 kicks ran away (``a`` or the group net ended 0.23 V to 2.0 V
from where it started). The study below chose the element that is now drawn.

Sizing study
------------

In this section the drawn element is the one before the redraw, with M_S of
12/8 µm and nothing else on ``a``. ``make wta_study`` (``analysis/wta_study.py``) compares it
with candidates built from the levers of the review: a capacitor on ``a``,
an M_S reshaped at the same or half the area, a clamp that holds the losers'
``a`` a few hundred millivolts below the winner's, and a current gain in the
input mirror. Every candidate is the extracted element with M_S resized and
its new devices added as kit devices, so the extracted wiring of ``a`` and
of the group net stays, and the input mirror is the extracted cell (with its
output stack repeated for a gain of 2). The capacitor on ``a`` is the gate of
an ``nfet_01v8`` with its source, drain and body on ``VSS``. With ``a``
near 1 V the 3.5/3.5 µm gate of the choice gives 92 fF at tt (7.5 fF/µm²,
from its loop table), and less below the threshold. A MIM
capacitor does not fit, because the group tracks take metal3 and metal4 over
the WTA row. The clamp is an ``nfet_01v8`` follower from VDD onto ``a``.
Its gate follows the group net through a ``pfet_01v8`` source follower,
biased from ``vsp`` through a 0.42/4 µm pfet (0.1 µA), so the clamp level
tracks the winner's ``a`` over the corners. A clamp gate at a fixed voltage
was not taken into the study, because the winner's ``a`` moves from 0.87 V
to 1.37 V over the corners and modes in that element's operating points, and a fixed
gate would have to hold the losers below the lowest of these everywhere.
The follower sits either once in each group, with its body on its source,
or in every element, with its body on VDD.

For each candidate the study reports:

- the element's least phase margin from 0.1 nA to 36 nA, in both modes, at
  all five corners, on the loop bench of ``make wta_loop``;
- the input mirror's least margin from 0.1 nA to 100 nA at all five corners,
  on the bench of ``make mirror_loop``;
- the group net at ss, -40 °C in maximum mode with a 12 nA winner over
  10 nA (at most 0.5 V), and M_F's drain-source voltage there (at least
  0.15 V), as ``make wta_op`` measures them;
- the row 4 case on one group: the four elements with their extracted
  mirrors, photodiode junctions and ``output_load`` cells, each ``bit``
  loaded with 10 pF, and the 1 nA winner (over 0.1 nA) moved from pixel 10
  to pixel 15. The settling time is the time after the move until every
  ``out`` stays in its band (the winner at 1.2 V or more, the others at
  0.3 V or less), at tt and at the slowest corner, with the lowest winner
  and the highest loser at the end of the 400 µs window over the corners;
- the lag of the row 6 spot (Gaussian, sigma 1.5 pixels, 10 nA over
  0.5 nA) moving at 10 pixels per ms across the group at tt: the time from
  the spot's passing the midpoint between pixels 5 and 10 until pixel 10's
  ``out`` is high and pixel 5's low;
- the highest loser ``out`` at ff, 125 °C, from the row 4 case and from
  maximum mode with a 12 nA winner;
- the per-pixel current sigma of M_S and the input mirror pair, from the
  measured Pelgrom coefficients and M_S's gm/ID at 10 nA, and the
  probability that 38 of 40 samples pass row 3, as in ``make hand``;
- the supply current of the maximum-mode bench with output loads at tt
  (twenty pixels, five sinks, the bias and the buffers at rest);
- the gate area per pixel of M_S, M_F, the capacitor, the clamp, its
  follower and bias, and the mirror's extra output stack.

The table is ``analysis/wta_sizing.csv``, from the run of
``.venv/bin/python -m analysis.wta_study --jobs 6`` of 2026-12-20.

.. csv-table::
   :header-rows: 1

   "Candidate", "Element", "Element margin", "Mirror margin", "Group net, ss, -40 °C", "Row 4, tt / slowest", "Motion lag", "Highest loser", "Pixel sigma", "Supply", "Gate area", "Misses"
   "drawn", "M_S 12/8", "-79.2°", "54.5°", "0.479 V", "unsettled", "16.6 µs", "0.079 V", "1.68 %", "14.0 µA", "97 µm²", "element margin, row 4, output levels"
   "c200", "M_S 12/8, 5.2/5.2 on ``a``", "48.7°", "54.5°", "0.479 V", "221 / 256 µs", "83.3 µs", "0.048 V", "1.68 %", "14.0 µA", "124 µm²", "row 4"
   "s48c120", "M_S 48/2, 4/4 on ``a``", "44.8°", "54.5°", "0.420 V", "161 / 196 µs", "68.0 µs", "0.048 V", "1.70 %", "14.0 µA", "113 µm²", "element margin, row 4"
   "s48c120k", "as s48c120, clamp in each group", "41.8°", "54.5°", "0.420 V", "87 / 103 µs", "48.4 µs", "0.141 V", "1.70 %", "14.5 µA", "116 µm²", "element margin, row 4"
   "s24c80k", "M_S 24/2, 3.3/3.3 on ``a``, clamp in each group", "45.7°", "54.5°", "0.441 V", "67 / 78 µs", "40.2 µs", "0.118 V", "1.99 %", "14.5 µA", "62 µm²", "--"
   "s24c90k", "M_S 24/2, 3.5/3.5 on ``a``, clamp in each group", "49.4°", "54.5°", "0.441 V", "71 / 83 µs", "41.9 µs", "0.118 V", "1.99 %", "14.5 µA", "64 µm²", "--"
   "**s24c90kp**", "M_S 24/2, 3.5/3.5 on ``a``, clamp in each element", "49.3°", "54.5°", "0.441 V", "70 / 83 µs", "41.8 µs", "0.183 V", "1.99 %", "16.0 µA", "68 µm²", "--"
   "s24c80kg2", "as s24c80k, mirror gain 2", "33.5°", "51.5°", "0.461 V", "47 / 52 µs", "29.9 µs", "0.079 V", "1.86 %", "14.8 µA", "88 µm²", "element margin"

Every least element margin falls at ff, -40 °C in maximum mode at 36 nA,
except the drawn element's (-79.2° at the same corner in centroid mode at
10 nA). The slowest corner for row 4 is ss, -40 °C for every candidate that
settles. The row 3 run pass is 1.0000 for all, so matching decides nothing
here. The clamp in each group and the one in each element give the same
margins, and the followers of the groups draw 1.5 µA less than those of the
elements.

The table shows the trade. The capacitor needed for the loop is set by
M_S's transcapacitance at the largest current, which grows with M_S's area
and, less, with its length. At tt and 36 nA the loop tables give -110 fF
for the drawn 12/8 µm M_S (1.15 fF/µm²) and -38.9 fF for 24/2 µm
(0.81 fF/µm²). A 200 fF
capacitor on the drawn M_S holds 48.7°, and then the winner takes 221 µs
to move, since the capacitor swings from the loser's ``a`` near ground to
the winner's near 1 V at 1 nA. Halving M_S's area halves the capacitor, and
the clamp cuts the swing to about 0.3 V, and the two together bring row 4
under 100 µs at every corner. A mirror gain of 2 settles faster, but the
element then carries twice the current, so its transcapacitance at the top
of the range is larger and 80 fF leaves 33.5°.

The chosen candidate is **s24c90kp**:

.. csv-table::
   :header-rows: 1

   "Device", "Kind", "W/L (µm)", "Terminals"
   "M_S", "nfet_01v8", "24/2", "d=a g=sink s=VSS"
   "M_F", "nfet_01v8", "2/0.5", "d=d g=a s=sink"
   "capacitor on ``a``", "nfet_01v8", "3.5/3.5", "g=a d=s=b=VSS"
   "clamp", "nfet_01v8", "0.42/8", "d=VDD g=vcl s=a"
   "clamp follower", "pfet_01v8", "4/0.5", "d=VSS g=sink s=vcl b=VDD"
   "follower bias", "pfet_01v8", "0.42/4", "d=vcl g=vsp s=VDD"

It keeps 49.3° or more over the whole range, both modes and all five
corners, and settles the row 4 case in 69.7 µs at tt and 83.0 µs at ss,
-40 °C. Its clamp sits in every element, because a follower in each group
would need a ``vclamp`` track for each group beside the group tracks, and
the WTA row's band is full. The element then needs ``VDD`` and ``vsp``,
which the drawn element does not have, and its follower's bias adds about
0.1 µA per pixel (2.0 µA on the maximum-mode bench against the drawn
element). The clamp leaves the losers' M_F slightly on, so the highest
loser ``out`` rises to 0.183 V at ff, 125 °C (0.3 V allowed). The input
mirror is kept as drawn (gain 1), so its own margin stays 54.5°.
M_S of 48 µm² gives a current sigma of 1.46 % with gm/ID of 26.2 /V at
10 nA, and the pixel sigma with the mirror pair (1.35 %) is 1.99 %, within
the row 3 budget of 2.57 %.

The full loop table of the choice, with its kicks, is
``analysis/wta_loops/wta_loop_chosen.csv`` (``.venv/bin/python -m
analysis.wta_loop --candidate chosen``, the second step of
``make wta_study``). Its least margin is 49.3° at ff, -40 °C, maximum mode,
36 nA, and all 25 kicks hold. At ff, 125 °C and 0.1 nA the loop gain stays
below 1 at every frequency, in both modes, so the loop has no crossing
there. The photodiode's dark current at 125 °C leaves the winner only 3 %
above the losers, and its ``a`` sits 30 mV to 36 mV above theirs, where the
DC loop gain is 0.19 to 0.95.
``test_wta_decision.py`` runs the choice at its least-margin point and holds
it to 45° and to the table, and checks every kick in the table.

Hand model
----------

``make hand`` prints a model of the loop beside the loop table of the drawn
element at tt, centroid mode, 36 nA. The loop gain is

T(s) = k(s) (gm_S - s |C_dg|) / (g_a + s C_a), with
k(s) = gm_F / (gm_F + gmbs_F + s C_g),

where C_a is C_A's gate capacitance, M_F's gate and 7.1 fF of extracted
wiring, and C_g is the group net's 350 fF of wiring with four M_S gates
(both fingers) and 9.0 fF of cell wiring each. The small-signal values come
from the operating point of the loop run, with M_S's summed over its two
fingers. g_a is taken from the simulated DC gain, because the input
mirror's output conductance is not modelled. The run of 2026-12-20 gives
C_a = 104.4 fF, C_g = 1015 fF, a right-half-plane zero at 3.77 MHz, a
group-net pole at 5.52 MHz and a plateau of 0.314, a unity-gain frequency of
1.21 MHz against 1.09 MHz simulated, and a phase margin of 60.2° against
59.3°. ``test_wta_decision.py`` holds the two within 8° and the unity
frequencies within a factor of 1.3, and checks that half or twice C_dg, gm_S
or the capacitor breaks that agreement.

Limits of the study
-------------------

- The candidates were schematics with the extracted wiring of the element
  before the redraw. The chosen cell is now drawn, and its loop is measured
  again on its own extraction (see Loop stability): 49.1° least against the
  study's 49.3°. ``make wta_study`` now builds its candidates on the drawn
  cell's wiring, so a new run of the study would differ slightly from the
  table above, which was not run again.
- The loser's ``a`` under the clamp, the group net and the row 4 settling
  come from one group without the tracks' resistance. The tile bench with
  the extracted tile decides row 4.
- Operating points with output loads failed ngspice's gmin and source
  stepping, or fell back to its transient operating point, at ss, -40 °C
  and for some candidates. The transient operating point left a loser's
  mirror 0.87 nA out of balance with every node inside the rails, so the
  study refuses it. Each bench with output loads takes the first of four
  ways that converges to a physical state: nodesets on ``out``, a 1 TΩ
  shunt on every node (1 pA at 1 V), both, or neither.
- The kick at 0.1 nA in maximum mode is not run (see Loop stability).
- Supply and area are those of the study's benches and gate areas, not of a
  drawn cell.

Matching
--------

M_S is one of the three devices in each pixel's gain error. Its gate sits on
the group net rather than on the signal path, but its area is bounded by
the capacitor that its transcapacitance asks for (see Sizing study). With
the measured ``nfet_01v8`` coefficient of 5.44 mV µm (pair convention) and
gm/ID of 25.1 /V, its 48 µm² in two fingers give a current sigma of 1.40 %,
and at least 36.3 µm² are needed to leave 2 % for the input mirror pair. The
row 3 budget allows a total of 2.57 % per pixel (the step of ln 1.2 less
0.75 % for a 0.3 mV group-net drop and 3 % for the WTA's own resolution,
over the 5.65 sigma range of 20 pixels), so 2.15 % is left for the mirror
pair, which has 1.35 % by hand and 1.28 % in its Monte Carlo run (see
Input mirror), for a pixel sigma of 1.94 %. These figures are printed by
``make hand``. The coefficient comes from the pooled fit, which is 12 % to
16 % above the kit's own value at areas of 25 µm² and more, so the M_S
figure is conservative.

Light
-----

The drain of M_S on ``a`` is an n+ junction of 3.48 µm² (extracted), which
collects photocurrent out of ``a`` when light reaches it. The shield that
keeps light off every cell but the photodiode belongs to the tiler (see the
design review, second review case 2).
