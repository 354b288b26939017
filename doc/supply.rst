Supply current budget
=====================

Specification row 2 allows 30 µA for the detector, the larger of centroid
and maximum mode with a spot, ``ibias`` included. Every line of the table
below is now a measurement on an extracted leaf cell, taken at the corner
where that line is largest, and the lines are added as if all of them peaked
together. The sum bounds the detector's current only while no ``out`` rests
near a Schmitt threshold. The ``supply`` bench of row 2 on the tile will
replace it.

.. csv-table::
   :header-rows: 1

   "Branch", "Centroid mode", "Maximum mode", "Source (runs of 2026-12-19 unless dated)"
   "Group sinks, 5 x 1.498 µA", "7.49 µA", "7.49 µA, all through one winner", "``make group_sink``, ff, 125 °C, group net at 0.5 V"
   "Output copies of the winners", "5 x 1.41 µA = 7.04 µA", "one clipped copy, 1.41 µA", "``make output_load``, ff, 125 °C, on the load with the model's temperature coefficient"
   "Output copies of the losers", "15 x 0.036 µA = 0.54 µA", "19 x 0.036 µA = 0.68 µA", "``make output_load``, ff, 125 °C"
   "Bias reference, 1.5 µA reference and 0.329 µA of its own", "1.83 µA", "1.83 µA", "``make bias_reference``, ff, 125 °C"
   "Input mirrors at 10 nA, 20 x 0.229 µA", "4.58 µA", "4.58 µA", "``make mirror_loop``, ff, 125 °C"
   "Output buffers at rest, 20 x 0.0995 µA", "1.99 µA", "1.99 µA", "``make output_load``, on a ramp of ``out``, not while ``out`` rests near the upper threshold"
   "Clamp followers of the WTA elements, 22 x 0.101 µA", "2.22 µA", "2.22 µA", "``make wta_op`` (2026-12-20), ff, 125 °C, dummy columns included"
   "Total", "25.7 µA", "20.2 µA", ""

The group sink line carries the winners' output diodes too, because each
diode passes its group's sink current. A winner's copy drives its ``out``
into the load until it clips near VDD, so it carries ``out`` over the load
and not the full 1.5 µA (1.03 µA at tt, 1.41 µA at ff and 125 °C). The
losers' copies leak most at ff and 125 °C, where each lifts its ``out`` to
50 mV.

The input-mirror line holds the follower's bias and both mirrored copies of
the pixel current. Per cell it lies between 0.174 µA (ss, -40 °C) and
0.229 µA (ff, 125 °C) at 10 nA. At 125 °C the drawn photodiode's dark
current of 2.75 nA is mirrored too and is included in that figure.

Every element, the two dummies' included, has a clamp follower biased from
``vsp`` by a 0.42/4 µm pfet, 1:1 with the ``vsp`` diode of
``bias_reference``. Its line is the element's own supply in ``make wta_op``,
which stays within 1 % of the 0.1 µA bias at every corner, so the clamp
itself adds little. The
sizing study had estimated 2.0 µA for this line on its maximum-mode bench.

The tile itself was first measured in the row 4 case at tt without
mismatch (``make tile_settle``, 2026-12-20, see Tile testbench): with five
pixels at 1 nA over 0.1 nA in centroid mode, ``VDD`` and ``VDDD`` carry
21.14 µA and ``ibias`` 1.5 µA more, 22.6 µA in all, against the table's
bound of 25.7 µA, which takes every line at its worst corner. The ``supply``
bench of row 2 covers both modes and all corners.

The table holds operating points only. While a buffer's Schmitt trigger
switches on a slowly moving ``out``, its inverter draws up to 11.7 µA from
``VDDD`` for 2.4 µs to 4.1 µs (``make output_load``). The supply bench must
therefore place the spot that parks one ``out`` at a threshold (design review
DR8) and show that the operating point it finds leaves the inverter's input
at a rail. It does not: a spot that brings one ``out`` to rest at its upper
threshold leaves the inverter's input between the rails, and the detector
then fails row 2 at ff and 125 °C in centroid mode. With no spot, the tied
outputs can rest there too, and the dark detector draws more than 30 µA at
ss and 125 °C.
