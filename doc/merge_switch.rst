Merge switch
============

``merge_switch`` joins two group nets through an ``nfet_01v8`` with its gate
on ``vr``. With ``vr`` at VDD the detector is in maximum mode: the k group
nets are one net, the winner's group net feeds the other k - 1 sinks through
the switches, and one output is high. With ``vr`` at ``VSS`` the switches are
open and each group keeps its own sink (centroid mode).

The tiler connects the k - 1 = 4 switches as a star whose hub is the middle
group net, ``sink2``. A winner in any other group drives 6 µA through its own
switch into the hub, and the hub feeds 1.5 µA through each of the other
three, so the largest drop between two group nets is 7.5 µA times the
on-resistance. A winner in the hub group sees 1.5 µA times the
on-resistance. The plan allows 0.3 mV for every drop between two group nets
at ss and 125 °C, switches and tracks together (design review DR2), and the
switches are sized to use at most about 0.2 mV of it, which leaves the rest
to the tracks. In tiles longer than the tracks allow with one switch (20
pixels with k = 5, counting this cell's own wiring of about 5.4 Ω), the tiler
puts two to four switches in parallel on each branch of the star (see Line
detector tile, Longer tiles).

Ports
-----

.. csv-table::
   :header-rows: 1

   "Port", "Layer", "Place", "Connection"
   "``sa``", "metal1", "top edge, x = 1.0 µm to 1.6 µm, from y = 1.1 µm", "one group net, to a leaf track (``sink0``, ``sink1``, ``sink3`` or ``sink4``)"
   "``sb``", "metal1", "top edge, x = 6.645 µm to 7.245 µm, from y = 8.0 µm", "the other group net, to the hub track ``sink2``"
   "``vr``", "metal2", "rail, y = 2.1 µm to 2.6 µm", "gate, high in maximum mode"
   "``VSS``", "metal2", "rail, y = 0 µm to 1.0 µm", "substrate tap"

The device is symmetric, so ``sa`` and ``sb`` may be taken either way round.
Both rails run across the full width and are joined by abutment. ``VSS`` lies
where every periphery cell has it. The cell has no metal2 at y = 1.3 µm to
1.8 µm, where ``group_sink``, ``bias_reference`` and ``bias_decap`` have
``vbn``, so the two gate nets never touch where these columns abut. Note
that ``vbn`` does not cross a merge-switch column, so the group sinks must
sit on the ``bias_reference`` side of the switches or the tiler must carry
``vbn`` over them.

Devices
-------

The sizes are held in ``layout/merge_switch.tcl``. The schematic
``cells/merge_switch.spice`` repeats them, and LVS holds the two together.

.. csv-table::
   :header-rows: 1

   "Device", "Kind", "W/L (µm)", "Terminals", "Sized by"
   "``XM``", "nfet_01v8", "20 fingers of 5/0.15 (100 µm in all)", "d=sa g=vr s=sb", "drop between group nets in maximum mode"

A 20/0.15 µm device has 87 Ω at ss and 125 °C with both sides at 0.5 V
(64 Ω at 0.25 V), so 0.2 mV at 7.5 µA, which is 26.7 Ω, needs 65 µm or more.
The cell is drawn with 100 µm, because the extraction that signoff uses
carries no wire resistance and Magic's resistance extraction adds about
5.4 Ω inside the cell (see below).

The fingers share one diffusion. Their gates are joined by a poly bar under
the diffusion, which is contacted at its right end directly under the ``vr``
rail. The 21 contact columns alternate between ``sa`` (the even columns,
both outer ones included) and ``sb``. The ``sa`` columns run down in metal1
to a bus that leaves at the left side up to the top edge, and the ``sb``
columns run up to a bus along the top. A substrate tap lies under the
``VSS`` rail. The cell is 17 µm by 9.0 µm. Signoff reports 153 µm² of drawn
area and 28.5 fF of wiring capacitance (``signoff run
signoff/line_detector.toml``, 2026-12-19), and DRC, LVS, extraction and the
LEF check pass on the cell and on
``merge_switch_strip``, three switches abutted with their own ``sa`` and
``sb`` pins and one label for each rail.

Characterisation
----------------

``python -m analysis.merge_switch`` runs the extracted cell
(``build/extracted/merge_switch.spice``) at the five corners of
``signoff/line_detector.limits.toml``. The on-resistance is measured with
``vr`` at 1.8 V and both sides at the group-net level, 0.5 mV apart, at
0.25 V to 0.5 V in 50 mV steps, and the largest is kept. The drops follow
from it by a nodal solution of the five-group star, with every switch at
that resistance and the track resistance left out. The leakage is the
largest current drawn from either group net with ``vr`` at 0 V and the two
nets at 0.25 V and 0.5 V, both ways round. The table
``analysis/merge_switch.csv`` holds the run of 2026-12-19.

.. csv-table::
   :header-rows: 1

   "Corner", "On-resistance (at 0.5 V)", "Worst drop, winner in a leaf group", "Drop, winner in the hub group", "Leakage, ``vr`` low"
   "tt", "12.7 Ω", "0.095 mV", "0.019 mV", "0.05 pA"
   "ss, -40 °C", "12.4 Ω", "0.093 mV", "0.019 mV", "0.01 pA"
   "ss, 125 °C", "17.7 Ω", "0.133 mV", "0.027 mV", "0.41 nA"
   "ff, -40 °C", "9.1 Ω", "0.068 mV", "0.014 mV", "0.01 pA"
   "ff, 125 °C", "17.1 Ω", "0.128 mV", "0.026 mV", "0.41 nA"

The on-resistance is largest at the top of the group-net range at every
corner, where the gate drive is least and the body effect largest. The worst
drop, 0.133 mV at ss and 125 °C, is within the 0.2 mV that the switches may
use. ``python -m analysis.merge_switch`` exits non-zero at 0.2 mV or more.

The leakage at ff and 125 °C is 0.41 nA against a limit of 15 nA (1 % of
the sink current). Both group nets lose current into the open switch (0.41
nA from the net at 0.5 V, 0.32 nA from the net at 0.25 V), so it is junction
leakage to the substrate, and the current from one group to the other is
smaller still. The channel is held off by a gate 0.25 V or more below both
sides. ``python -m analysis.merge_switch`` exits non-zero at 15 nA or more.

The same study was run on a netlist from Magic's resistance extraction
(``parasitics = "rc"`` for this cell in a configuration of its own), with
``python -m analysis.merge_switch --netlist`` on that netlist, which prints
and leaves the committed table alone. It gives 23.1 Ω and a worst drop of
0.173 mV at ss and 125 °C. About 3.4 Ω of the added resistance is on the
``sa`` side and 1.9 Ω on the ``sb`` side. That run is not part of signoff,
and a rough hand estimate of the metal and the contacts inside the cell
gives about 2 Ω, so the figure is taken as an upper estimate.

Hand comparisons
----------------

``tests/cases/test_merge_switch.py`` runs one deck at ss and 125 °C with the
extracted cell beside one ``nfet_01v8`` of 100/0.15 µm that carries the
extracted junction areas and perimeters of both sides.

- On-resistance with both sides at 0.375 V: 14.72 Ω for the cell, 14.49 Ω
  for the single device (ratio 1.016). The test allows 25 %.
- Leakage with ``vr`` low and the nets at 0.5 V and 0.25 V, current from the
  higher net: 0.408 nA for the cell, 0.406 nA for the single device. The
  test allows 30 %.
- The nodal solution is checked against the star by hand: 4 I R + I R for a
  winner in a leaf group, and I R for a winner in the hub group, with
  I = 1.5 µA. Unequal switches are checked both ways round.

Limits of these results
-----------------------

- The drops leave out the group tracks and the wiring inside the cell. They
  share the remaining 0.167 mV of the 0.3 mV at ss and 125 °C.
- The sink currents are ideal in the nodal solution. Their change with the
  group-net voltage is a few percent per volt and does not move a drop of
  a fraction of a millivolt.
- The switching of ``vr`` (charge injection and the time to settle after a
  mode change) was not simulated.
