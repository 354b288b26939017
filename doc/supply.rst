Supply current budget
=====================

Specification row 2 allows 30 µA for the detector, the larger of centroid
and maximum mode with a spot, ``ibias`` included. The table gives the budget
of the architecture with the lines that have been measured replaced by the
measurement. A measured line names its run, and every other line is still
the architecture's estimate.

.. csv-table::
   :header-rows: 1

   "Branch", "Centroid mode", "Maximum mode", "Source"
   "Group sinks, 5 x 1.5 µA", "7.5 µA", "7.5 µA, all through one winner", "estimate"
   "Output copies", "5 x 1.5 µA = 7.5 µA", "one clipped output, at most VDD / R = 1.8 µA", "estimate"
   "Bias reference and cascode bias", "2.0 µA", "2.0 µA", "estimate"
   "Input mirrors at 10 nA, 20 x 0.226 µA", "4.5 µA", "4.5 µA", "``make mirror_loop`` on the extracted ``input_mirror``, worst corner (ff, 125 °C), 2026-12-19"
   "Output buffers, first stages starved at 0.1 µA each, 20 x 0.1 µA", "2.0 µA", "2.0 µA", "estimate"
   "Total", "23.5 µA", "17.8 µA", ""

The input-mirror line holds the follower's bias and both mirrored copies of
the pixel current, which the architecture counted apart (4.0 µA and 0.4 µA).
Per cell it lies between 0.168 µA (ss, -40 °C) and 0.226 µA (ff, 125 °C) at
10 nA. At 125 °C the photodiode estimate's dark current of about 3 nA is
mirrored too and is included in that figure. The supply bench of row 2 will
replace this table once the tile exists.
