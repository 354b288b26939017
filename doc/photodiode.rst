Photodiode
==========

``photodiode`` is the light-sensitive junction at the top of each pixel
column. Its cathode ``pd`` is held near 0.35 V by the cascode of
``input_mirror``, and the junction sinks the photocurrent from it into the
p-substrate (``VSS``). It is an n-well photodiode in the sense of
*Hartmann-Shack sensor ASICs for real-time adaptive optics in biomedical
physics* (section III.B), an n-type well collecting into the p-substrate.

Magic's sky130A extraction has no device for a plain n-well over the
substrate, so the junction is drawn with the kit's photodiode layer (``photo``
in Magic, written to GDS as deep n-well 64/18 and the photodiode marker
81/81). Magic extracts that region as one
``sky130_fd_pr__model__parasitic__diode_ps2dn`` with the anode on the
substrate and the cathode on the well::

   X0 VSS pd sky130_fd_pr__model__parasitic__diode_ps2dn area=171.2

The schematic ``cells/photodiode.spice`` holds the same line. Magic writes the
area only. The model's sidewall terms then act on its default perimeter of
1 µm instead of the drawn 53.4 µm (see Limits of these results).

The photo region is covered by a solid n-well that reaches 0.4 µm past it on
every side, so the surface above the deep n-well is n-type and belongs to the
cathode. An n-well ring with an opening would satisfy the KLayout deck too
(nwell.6 asks 1.03 µm of deep n-well around the opening), but the opening
would leave an isolated p-well floating over the junction, which forward
biases under light and returns the carriers generated near the surface. The
n-well reaches down below the photo region to an n+ tap row (nsd, with li and
metal1), which is the cathode contact. A p+ tap row under the ground rail at
the top ties the substrate to ``VSS``. Every metal shape stays at least 1 µm
off the photo region.

Ports
-----

.. csv-table::
   :header-rows: 1

   "Port", "Layer", "Place", "Connection"
   "``pd``", "metal1", "bottom edge, x = 11.74 µm to 11.97 µm", "cathode tap, onto ``pd`` of ``input_mirror`` below"
   "``VSS``", "metal2", "rail, y = 18.85 µm to 19.85 µm", "anode (p-substrate) through the p+ tap row"

``pd`` lies directly above the ``pd`` pin of ``input_mirror``, so the two
cells connect where they abut. The ground rail runs across the full width and
is joined by abutment. No metal2 comes within 18.85 µm of the bottom edge, so
the ``vbn`` and ``vcasc`` rails at the top of ``input_mirror`` are clear.

Size
----

The size is held in one table in ``layout/photodiode.tcl``, and the
schematic's area repeats it.

.. csv-table::
   :header-rows: 1

   "Parameter", "Value", "Set by"
   "``photo_w``", "10.7 µm", "6.3 µm of deep n-well spacing between abutted columns (KLayout dnwell.2, review DR4)"
   "``photo_h``", "16 µm", "largest that keeps the cell under 20 µm (review DR9)"

The photo region spans x = 3.15 µm to 13.85 µm and y = 1.85 µm to 17.85 µm,
centred in the pitch, so the regions of neighbouring columns are exactly
6.3 µm apart. Below it lie 1 µm of clearance and the tap row, above it 1 µm of
clearance and the rail, which make the cell 17 µm by 19.85 µm. The deep
n-well lies 9.85 µm above the n-well of ``input_mirror``, where 4.5 µm is
needed. Signoff reports 337 µm² of drawn area and 26.3 fF of wiring
capacitance (``signoff run signoff/line_detector.toml``, 2026-12-19).

The height was chosen from the dark current of the kit's model. The table
gives a bare ps2dn junction 10.7 µm wide at tt, with its area and perimeter,
at 0.35 V of reverse bias. The share is the part of the 125 °C current that
the perimeter carries.

.. csv-table::
   :header-rows: 1

   "Height", "Area", "Perimeter", "Capacitance at 0.35 V", "Dark current, 27 °C", "Dark current, 125 °C", "Perimeter share"
   "5 µm", "53.5 µm²", "31.4 µm", "26.4 fF", "18 fA", "1.55 nA", "0.95"
   "10 µm", "107 µm²", "41.4 µm", "37.0 fF", "26 fA", "2.10 nA", "0.92"
   "15 µm", "160.5 µm²", "51.4 µm", "47.7 fF", "33 fA", "2.64 nA", "0.91"
   "**16 µm**", "171.2 µm²", "53.4 µm", "49.8 fF", "34 fA", "2.75 nA", "0.90"
   "20 µm", "214 µm²", "61.4 µm", "58.3 fF", "40 fA", "3.19 nA", "0.90"

The ratio of the sidewall to the area saturation current density of ps2dn
(``jsw`` = 0.81 fA/µm over ``js`` = 0.061 fA/µm²) is 13.3 µm, while a region
10.7 µm wide has only about 5.35 µm of area per µm of perimeter. The sidewall
term also rises faster with temperature, so the perimeter carries about 90 %
of the dark current at 125 °C. Shrinking the
region from 20 µm to 5 µm cuts the light-collecting area by four and the dark
current only by half. The ratio of photocurrent to dark current therefore
grows with height, and the region is made as tall as the cell allows. The
chosen junction still leaks 2.75 nA at 125 °C, which is 28 times the 0.1 nA
background of row 4 and 5.5 times the 0.5 nA background of row 6. The dark
current is common to every pixel and no height within the cell removes it.

Characterisation
----------------

``.venv/bin/python -m analysis.photodiode`` runs one ngspice deck per corner
on ``build/extracted/photodiode.spice`` (written by ``signoff extract
signoff/line_detector.toml photodiode``) with the corner headers of
``analysis/kit.py``, and writes ``analysis/photodiode.csv``. The capacitance
of ``pd`` to ``VSS`` is taken from an AC run at 1 MHz at each bias, and the
dark current is the reverse current at 0.35 V less the header's gmin of 1e-15
S. The tables below are those of the run of 2026-12-19.

Each corner is simulated twice. "Extracted" is the netlist as signoff
simulates it, a ps2dn junction of 171.2 µm² with the model's default 1 µm of
perimeter, and 26.3 fF of linear wiring capacitance, almost all of it Magic's
n-well area capacitance (120 aF/µm²). "Drawn perimeter" is the same netlist
with ``perim=53.4`` added to the junction, which is the kit model of the drawn
region.

.. csv-table:: Capacitance of ``pd`` at three reverse biases
   :header-rows: 1

   "Corner", "Extracted, 0.2 V", "0.35 V", "0.5 V", "Drawn perimeter, 0.2 V", "0.35 V", "0.5 V"
   "tt", "38.4 fF", "37.4 fF", "36.6 fF", "78.6 fF", "76.1 fF", "74.1 fF"
   "ss, -40 °C", "39.6 fF", "38.7 fF", "38.0 fF", "85.3 fF", "82.9 fF", "81.0 fF"
   "ss, 125 °C", "41.4 fF", "39.6 fF", "38.4 fF", "91.8 fF", "87.8 fF", "84.7 fF"
   "ff, -40 °C", "35.4 fF", "34.7 fF", "34.2 fF", "66.3 fF", "64.7 fF", "63.4 fF"
   "ff, 125 °C", "36.6 fF", "35.4 fF", "34.5 fF", "70.7 fF", "68.0 fF", "65.9 fF"

.. csv-table:: Dark current at 0.35 V
   :header-rows: 1

   "Corner", "Extracted, at the corner", "Drawn perimeter, at the corner", "Extracted, 27 °C / 125 °C", "Drawn perimeter, 27 °C / 125 °C"
   "tt", "7.3 fA", "34 fA", "7.3 fA / 0.315 nA", "34 fA / 2.75 nA"
   "ss, -40 °C", "below 0.001 fA", "below 0.001 fA", "7.3 fA / 0.315 nA", "34 fA / 2.75 nA"
   "ss, 125 °C", "0.315 nA", "2.75 nA", "7.3 fA / 0.315 nA", "34 fA / 2.75 nA"
   "ff, -40 °C", "below 0.001 fA", "below 0.001 fA", "7.3 fA / 0.315 nA", "34 fA / 2.75 nA"
   "ff, 125 °C", "0.315 nA", "2.75 nA", "7.3 fA / 0.315 nA", "34 fA / 2.75 nA"

The kit varies the junction capacitance with the process (``sw_dnw_sub_cj``
is 19 % higher at ss and 19 % lower at ff) but not the saturation current, so
the dark current depends on temperature alone. At -40 °C it is about
0.03 aA to 0.08 aA.

The cell draws no supply current of its own. Its dark current flows from
``VDD`` through the input stack of ``input_mirror`` and is copied by the
output stack, so each pixel adds twice its dark current to the supply, at most
5.5 nA at 125 °C with the drawn perimeter (0.11 µA for 20 pixels).

Hand comparisons
----------------

``tests/cases/test_photodiode.py`` runs the tt deck once and holds its figures
within 10 % of hand values built from the ps2dn model card in
``models_diodes.spice`` and ``sw_dnw_sub_cj`` in ``parameters_fet_tt.spice``
(``cj`` = 0.0774 fF/µm², ``mj`` = 0.49, ``pb`` = 0.5348 V, ``cjsw`` =
0.817 fF/µm, ``mjsw`` = 0.200, ``php`` = 0.5348 V, with the linear
temperature terms of ``tlevc = 1`` from ``tref`` = 30 °C). The capacitance is
cj A (1 + V/pb)^-mj + cjsw P (1 + V/php)^-mjsw plus the extracted wiring. The
dark current is js A + jsw P, scaled from 30 °C with ``eg`` = 1.17 eV, ``xti``
= 1 and ``n`` = 1.079. The card gives no sidewall emission coefficient, so
ngspice's default of 1 applies to the sidewall term.

.. csv-table::
   :header-rows: 1

   "Figure at tt", "Simulated", "Hand"
   "capacitance at 0.35 V, extracted", "37.42 fF", "37.39 fF"
   "capacitance at 0.35 V, drawn perimeter", "76.11 fF", "76.02 fF"
   "dark current at 27 °C, extracted", "7.348 fA", "7.353 fA"
   "dark current at 27 °C, drawn perimeter", "34.23 fA", "34.25 fA"
   "dark current at 125 °C, drawn perimeter", "2.754 nA", "2.758 nA"

Every bias and both temperatures agree within 0.2 %, as do the 5 µm and
20 µm rows of the height study and their perimeter shares.

Limits of these results
-----------------------

- Magic's extraction writes the ps2dn area and no perimeter, so the netlist
  that signoff simulates carries 11 % of the dark current of the drawn junction
  (0.315 nA against 2.75 nA at 125 °C) and 22 % of its junction capacitance.
  Signoff's rows that run the extracted tile will see this optimistic
  photodiode. The test that the extracted junction carries the drawn perimeter
  is kept as a listed miss. A project extraction that adds ``perim=53.4``
  to the junction line would mend it.
- Magic adds 120 aF/µm² of n-well area capacitance as wiring. The tech file
  notes that this value is not from the kit's PEX data, and over the photo
  region it counts the junction a second time. The drawn-perimeter figures
  are therefore an upper bound. The kit model of the drawn region alone gives
  49.8 fF at 0.35 V and tt, and the n-well beyond the region and the wiring add
  a few femtofarads to that.
- The wiring capacitance of these runs does not follow the corners.
- Signoff's LVS passes this cell with any schematic area (a trial with 200 µm²
  passed), because netgen compares no property of ps2dn. The test
  ``test_extracted_area_is_the_schematic_area`` holds the two within 1 %.
- The photocurrent itself is not modelled. The benches inject it as a current
  source on ``pd``, and the responsivity of the junction is not estimated here.
