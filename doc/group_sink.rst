Group sink
==========

``group_sink`` is the current sink of one WTA group. A single ``nfet_01v8``
has its drain on the group net, its gate on ``vbn`` and its source on
``VSS``. ``vbn`` is made by the 8/4 µm diode in ``bias_reference`` from the
1.5 µA reference, and the sink is drawn at the same size, so each group takes
the reference current 1:1 (the dict's ``sink_current``). The tile holds one
sink per group, each in its own periphery column, and the tiler joins its
``sink`` pin to track ``sink0`` to ``sink4``. In centroid mode each sink
carries the current of its own group's winner. In maximum mode the merge
switches join the group nets and all five sinks are fed through one winner.

Ports
-----

.. csv-table::
   :header-rows: 1

   "Port", "Layer", "Place", "Connection"
   "``sink``", "metal1", "top edge, x = 10.03 µm to 10.56 µm, from y = 2.36 µm", "drain, to the group track"
   "``vbn``", "metal2", "rail, y = 1.3 µm to 1.8 µm", "gate, from ``bias_reference``"
   "``VSS``", "metal2", "rail, y = 0 µm to 1.0 µm", "source and substrate tap"

Both rails run across the full width and are joined by abutment. They lie
where ``bias_reference`` and ``bias_decap`` have ``VSS`` and ``vbn``, so a
sink column placed next to either of them takes ``vbn`` without wiring. The
cell has no metal2 at y = 2.1 µm to 2.6 µm, where ``merge_switch`` has its
``vr`` rail.

Devices
-------

The size is held in ``layout/group_sink.tcl``. The schematic
``cells/group_sink.spice`` repeats it, and LVS holds the two together.

.. csv-table::
   :header-rows: 1

   "Device", "Kind", "W/L (µm)", "Terminals", "Sized by"
   "``XM``", "nfet_01v8", "8/4", "d=sink g=vbn s=VSS", "1:1 with the ``vbn`` diode in ``bias_reference``, area for mismatch"

The device is one finger with its width along the column, as the diode in
``bias_reference`` is. Two fingers of 4/4 µm would fit as well, but in the
kit's models two such fingers carry 8 % less than one 8/4 µm device at the
same bias (tt, schematic comparison, 2026-12-19). The sink must be drawn the
same way as the diode, and one finger keeps the ``vbn`` for which the input
mirrors' follower sinks were sized. The source is taken down in li to a
substrate tap under the ``VSS`` rail, and the gate poly runs down to a
contact under the ``vbn`` rail.

The cell is 17 µm by 10.9 µm. Signoff reports 185.3 µm² of drawn area and
5.5 fF of wiring capacitance, and DRC, LVS, extraction and the LEF check pass
on the cell and on ``group_sink_strip``, three sinks abutted with their own
``sink`` pins and one label for each rail (``signoff run
signoff/line_detector.toml``, 2026-12-19). ``make layout`` draws both, and
``make extracted`` writes the extracted netlist.

Size and mismatch
-----------------

The sink was first drawn at 2/1 µm, the size of the diode at the time. With
``.venv/bin/python -m analysis.group_sink`` on that extracted cell
(2026-12-19, 40 seeds) the ratio of sink to reference had a sigma of 8.5 %
and a range of 0.80 to 1.17. The lowest sample, at a group net of 0.25 V and
with the load at its least resistance of 1.0 MΩ (ff, 125 °C), would have
left the winner's ``out`` near 1.17 V, below the 1.2 V of a high output in
row 4 of the specification.

The diode and every sink were therefore enlarged to 8/4 µm, the same W/L on
16 times the area. A one-seed schematic trial had given 1.6 %, and the run
on the extracted 8/4 µm cell gives a sigma of 2.0 % and a range of 0.945 to
1.030 over the same 40 seeds. The same estimate with the lowest sample then
gives about 1.40 V (1.5 µA x 0.945, less 16 nA for the lower group net, into
1.0 MΩ). That mixes the tt mismatch with the ff, 125 °C load, so it is an
estimate, and row 4 on the tile will show it.

In the kit's models the longer device carries the same current at a lower
gate voltage, so ``vbn`` falls by 37 mV to 49 mV over the corners.

.. csv-table::
   :header-rows: 1

   "Corner", "``vbn`` with 2/1 µm", "``vbn`` with 8/4 µm"
   "tt", "0.642 V", "0.600 V"
   "ss, -40 °C", "0.702 V", "0.658 V"
   "ss, 125 °C", "0.609 V", "0.560 V"
   "ff, -40 °C", "0.665 V", "0.627 V"
   "ff, 125 °C", "0.571 V", "0.529 V"

The input mirrors' follower sinks also sit on ``vbn``. They were resized
together with this change so that their bias stays near the old one (see
Input mirror).

Characterisation
----------------

``.venv/bin/python -m analysis.group_sink`` runs the extracted cell
(``build/extracted/group_sink.spice``) at the five corners of
``signoff/line_detector.limits.toml``. ``vbn`` is made in the testbench by an
8/4 µm ``nfet_01v8`` diode fed by an ideal 1.5 µA source. One sink has its
drain held at ``vbn`` by a unity-gain controlled source, and a second sink
has its drain stepped over the group-net range of ``make wta_op``, 0.25 V to
0.5 V in 25 mV steps. The table ``analysis/group_sink.csv`` holds the run of
2026-12-19.

.. csv-table::
   :header-rows: 1

   "Corner", "``vbn``", "Sink at ``vbn``", "Sink at 0.25 V", "Sink at 0.5 V", "Slope", "gm/ID at 0.375 V"
   "tt", "0.600 V", "1.000", "1.458 µA", "1.490 µA", "126 nA/V", "18.8 /V"
   "ss, -40 °C", "0.658 V", "1.000", "1.446 µA", "1.481 µA", "142 nA/V", "22.2 /V"
   "ss, 125 °C", "0.560 V", "1.000", "1.465 µA", "1.495 µA", "119 nA/V", "15.0 /V"
   "ff, -40 °C", "0.627 V", "1.000", "1.449 µA", "1.485 µA", "143 nA/V", "22.3 /V"
   "ff, 125 °C", "0.529 V", "1.000", "1.468 µA", "1.498 µA", "120 nA/V", "15.1 /V"

The third column is the ratio of sink to reference with both drains at
``vbn``. The sink rises with its drain voltage at every corner, so its least
current is at 0.25 V, 96.4 % (ss, -40 °C) to 97.8 % (ff, 125 °C) of the
reference, and its greatest at 0.5 V, 98.7 % to 99.8 %. The slope is less
than half that of the 2/1 µm sink and corresponds to an Early voltage near
12 V. A group net at 0.25 V is found only at 125 °C (``make wta_op``), where
the sink is at 97.7 % or more, and at -40 °C the group net sits near 0.45 V,
where the sink is at about 98 %.

Mismatch was run at tt with the kit's ``tt_mm`` models and 40 fixed seeds
(1 to 40), one run per seed, with the sink drain at 0.375 V. The ratio of
sink to reference has a mean of 0.984, a sigma of 2.0 % and a range of
0.945 to 1.030. Because all sinks of a tile share the diode, the spread
between two sinks of one tile is of the same size.

Hand comparisons
----------------

``tests/cases/test_group_sink.py`` holds four comparisons, two on a tt run
of the extracted cell and two on the committed tables.

.. csv-table::
   :header-rows: 1

   "Figure", "Hand value", "Simulated", "Ratio", "Tolerance"
   "Sink at ``vbn``", "1 (the diode's own device and bias)", "1.00000", "1.00", "2 %"
   "Slope at tt", "127.1 nA/V (gds integrated by Simpson's rule)", "126.1 nA/V", "0.99", "20 %"
   "Mismatch sigma", "1.81 % (Pelgrom)", "1.99 %", "1.10", "0.7 to 1.4"
   "``vbn`` at every corner", "``bias_reference`` run, 0.5288 V to 0.6581 V", "the same to 0.1 mV", "1.00", "2 mV"

The slope is the chord of the sink current from 0.25 V to 0.5 V, and its hand
value is the extracted device's gds taken at 0.25 V, 0.375 V and 0.5 V and
integrated over that range. The mismatch estimate is gm/ID · A_VT / sqrt(W L)
with the pair coefficient of ``nfet_01v8`` measured in
``analysis/pelgrom.csv`` (5.44 mV µm), gm/ID from the tt run (18.8 /V) and the
drawn 8/4 µm read from the schematic. The test reads both sides from the
committed tables. For the 2/1 µm sink the same estimate gave 6.8 % against
8.5 % (ratio 1.25). The testbench's ``vbn`` is compared with that of the
extracted ``bias_reference``, whose diode is the same device at the same
current, which catches a bench diode of the wrong size.

Limits of these results
-----------------------

- The reference in the testbench is an ideal 1.5 µA source into a schematic
  diode, so the table does not include the mismatch or the filter of
  ``bias_reference``.
- The sink current is taken from an ideal source on the group net. In the
  tile it comes through the winner's M_F, and its small change with the
  group-net voltage acts as about 8 MΩ in parallel with the sink.
- Mismatch was run at tt only, as the specification's mismatch rows are. The
  effect of the mismatch on ``out`` was estimated, not simulated.
- The larger gates add about 0.9 pF on ``vbn`` for the five sinks
  (estimated at 2/3 of the gate area in saturation), which slows the filter
  of ``bias_reference`` (see Bias reference, Filter on vbn). This was not
  simulated.
