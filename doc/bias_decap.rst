Bias decoupling capacitor
=========================

``bias_decap`` holds the capacitance on ``vbn``, the gate bias of the group
sinks and of the input mirrors' follower sinks. ``bias_reference`` feeds
``vbn`` through a series resistor, and this capacitor forms the filter with
it and takes up the charge that the gates couple onto the bias. The cell is
one periphery column, 17 µm wide and as tall as the pixel column, and is
filled with ``sky130_fd_pr__cap_mim_m3_1``. The top plate (capm, contacted by
via3 and metal4) is ``vbn``, and the metal3 bottom plate is ``VSS``. A p+
substrate tap under the ground rail ties the cell's substrate to ``VSS``. The
cell draws no supply current. The kit models the MIM capacitor without
leakage, and the operating point at 0.66 V reads 0 A from ``vbn`` at every
corner.

Ports
-----

.. csv-table::
   :header-rows: 1

   "Port", "Layer", "Place", "Connection"
   "``vbn``", "metal2", "rail, y = 1.3 µm to 1.8 µm", "top plate, through a metal3 landing at x = 12.4 µm to 16.4 µm"
   "``VSS``", "metal2", "rail, y = 0 µm to 1.0 µm", "bottom plate and substrate tap"

Both rails run across the full width and are joined by abutment. They lie at
the bottom edge at every height, so a taller or shorter column keeps them in
place. Metal3 and metal4 of the capacitor are also ``vbn`` and ``VSS`` and are
covered by the LEF pins.

Size
----

.. csv-table::
   :header-rows: 1

   "Entry", "Default", "Meaning"
   "``height``", "82.29 µm", "cell height, the pixel column's"

The default is the height of the drawn pixel column, the sum of the LEF
heights of ``photodiode`` (19.85 µm), ``input_mirror`` (18 µm),
``wta_element`` (20.5 µm) and ``output_load`` (23.94 µm). The layout procedure
``bias_decap::plan`` fills the height with as few capacitors as the kit
allows. The model file (``models_capacitors.spice``) gives ``cap_mim_m3_1``
no size range, and the kit's layout generator in Magic bounds each side from
2 µm to 30 µm, so the column holds a stack of capacitors, each at most 30 µm
long. At 82.29 µm there are three, each 15.52 µm by 25.54 µm, on one bottom
plate under one top plate. The stack ends 0.74 µm below the top edge, the
same margin as at the sides. The schematic ``cells/bias_decap.spice``
repeats the three devices, and LVS holds it to the layout. Any other height
needs the schematic's ``l`` (and count) taken from ``bias_decap::plan``.

The spacings below are taken from Magic's sky130A tech file and the kit's
KLayout deck, the two decks that signoff runs. They set every margin of the
drawing.

.. csv-table::
   :header-rows: 1

   "Rule", "Value", "Where it applies"
   "capm.2a", "0.84 µm capm to capm", "gap between the stacked capacitors"
   "capm.3", "0.14 µm metal3 around capm", "bottom plate edge"
   "capm.2b", "1.2 µm between bottom plates", "0.6 µm from each side edge to the plate, so capm is 0.74 µm from the edge"
   "capm.2b_a and Magic's capm.11", "1.2 µm from the bottom plate, 1.34 µm from capm, to other metal3", "the ``vbn`` landing below the stack"
   "capm.4 and via3.4", "mimcc 0.2 µm inside capm", "via3 cuts 0.26 µm inside capm"
   "m4.3", "0.065 µm of metal4 around via3", "top plate 0.14 µm inside capm, 0.12 µm around the cuts"

The drawn capm covers 1189 µm² of the 1399 µm² cell (85 %). The side
margin of 0.74 µm is the least that keeps a copy abutted on either side
clean. With 0.735 µm, DRC of the three-column strip fails capm.2b in
KLayout and capm.11 in Magic while the lone cell still passes.

Metal3 covers about 91 % of the cell and metal4 about 85 %. The kit's
density rules (at most 60 % of metal1 to metal4 on a finished tile) are
judged over the whole tile, where this column is about 3 % of the area.

Sign-off
--------

The project's sign-off run, ``signoff run signoff/line_detector.toml``,
includes DRC (Magic's full rules and the KLayout deck), LVS, PEX and LEF on
``bias_decap`` and on ``bias_decap_strip``, three abutted copies that share
both rails. The strip was first checked on 2026-12-19 with a temporary
configuration, where all four checks passed on both cells. LVS matched three
devices and two ports on the cell and nine devices and two ports on the
strip. At the cell's present height of 82.29 µm the run of 2026-12-20
reported 1399 µm² of drawn area and 114.9 fF of wiring capacitance on the
cell, all of it between ``vbn`` and ``VSS``.

Characterisation
----------------

``.venv/bin/python -m analysis.bias_decap`` runs one small-signal deck per
corner on the extracted netlist ``build/extracted/bias_decap.spice``, with
the corner headers of ``analysis/kit.py``. ``vbn`` is held at 0.66 V with
1 V of AC at 100 kHz, and the capacitance is the imaginary part of the
source current over 2πf. The device-line column is the kit's own formula
ca (w + dw)(l + dw) over the three extracted device lines (3 x 15.52/25.54,
m = 1), with ``sw_cap_mim_ca`` and ``sw_cap_mim_dw`` read from
``libs.tech/combined/continuous/parameters_cap_{nom,high,low}.spice``. The
filter figures are for a series resistor of 100 kΩ. The table is
``analysis/bias_decap.csv`` from the run of 2026-12-20, after the column grew
with the WTA element to 82.29 µm.

.. csv-table::
   :header-rows: 1

   "Corner", "Capacitance", "Device lines", "Per cell area", "Time constant", "Corner frequency"
   "tt", "2.530 pF", "2.415 pF", "1.81 fF/µm²", "253 ns", "629 kHz"
   "ss, -40 °C", "2.834 pF", "2.720 pF", "2.03 fF/µm²", "283 ns", "562 kHz"
   "ss, 125 °C", "2.834 pF", "2.720 pF", "2.03 fF/µm²", "283 ns", "562 kHz"
   "ff, -40 °C", "2.244 pF", "2.129 pF", "1.60 fF/µm²", "224 ns", "709 kHz"
   "ff, 125 °C", "2.244 pF", "2.129 pF", "1.60 fF/µm²", "224 ns", "709 kHz"

The capacitance follows the capacitor corner only (high at ss, low at ff),
because the kit's MIM model has no temperature or voltage term. The least
value, 2.244 pF at ff, sets the highest corner frequency of the ``vbn``
filter, 709 kHz with 100 kΩ. The filter resistor drawn in ``bias_reference``
is 258 kΩ at tt and 219 kΩ at low resistance, which puts the corner at
244 kHz at tt (2.530 pF) and 324 kHz at ff (2.244 pF), from the run of
2026-12-20. The gates on ``vbn`` (five group sinks of 8/4 µm and 20 follower
sinks of 1.26/4 µm) add an estimated 1.4 pF, which lowers it further and was
not simulated. Every simulated value equals the device lines plus the
114.9 fF wiring capacitor to 0.01 %, and the script exits non-zero beyond
1 % or above 1 pA of DC current.

The test ``test_bias_decap.py`` compares the simulated capacitance with a
hand value from area and perimeter. The hand value is camimc·w·l +
cpmimc·2(w + l) per device line, with camimc and cpmimc read from
``libs.tech/combined/rescap/res_typical__cap_typical__lin.spice``
(2.00 fF/µm² and 0.19 fF/µm) for tt and from ``res_low__cap_low__lin.spice``
(1.778 fF/µm² and 0.03 fF/µm) for ff at -40 °C. The test holds the two
within 10 % and requires ff below tt. The figures are from the run of
2026-12-20.

.. csv-table::
   :header-rows: 1

   "Corner", "Hand value", "Simulated", "Ratio", "Simulated less wiring, ratio"
   "tt", "2.425 pF", "2.530 pF", "1.043", "0.996"
   "ff, -40 °C", "2.122 pF", "2.244 pF", "1.058", "1.003"

Limits of these results
-----------------------

- The 114.9 fF of wiring capacitance is mostly an artefact of the
  extraction. Magic counts metal4 over the capm as metal4 over metal3 (about
  84 aF/µm²), but capm lies between the two and is at the potential of
  metal4. Two test cells, one with metal4 over 94 µm² of capm and one with
  metal4 over 19 µm², differed by 5.7 fF in extracted wiring capacitance.
  The figures above, taken on the extracted netlist as signoff takes them,
  are therefore about 5 % high, and the device lines alone are the better
  estimate of the capacitor.
- The extraction has no resistance (signoff's default ``c`` parasitics), so
  the series resistance of the capm sheet and the via3 array is not in the
  table. The whole capm is contacted, as the kit's generator draws it.
- The ``vbn`` rail sits at y = 1.3 µm to 1.8 µm. The periphery cells must
  agree on the rail heights before the tiler can join them by abutment.
- A neighbour column must keep its metal3 at least 0.6 µm from the shared
  edge, which is more than the usual metal3 spacing asks.
