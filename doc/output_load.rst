Output mirror and load
======================

``output_load`` is the bottom cell of each pixel column, directly below
``wta_element``. A ``pfet_01v8_lvt`` mirror takes the current that M_F of the
WTA element draws from ``d`` and copies it 1:1 into ``out``, where a
``res_xhigh_po`` load to ``VSS`` turns it into a voltage. The winner's ``out``
rises to 1.5 V or more, and every loser's stays a few millivolts above ground.
``out`` carries no pad or probe. A current-starved Schmitt trigger reads it and
drives an inverter, which drives the output ``bit`` into a pad of 10 pF from
its own rails ``VDDD`` and ``VSSD``.

The buffer must tolerate ``out`` at any level, because two tied elements in
centroid mode park their ``out`` nodes at 0.73 V to 0.78 V at ff and 125 °C,
where a plain inverter draws about 6 µA (design review DR8). The Schmitt
trigger is the usual six-transistor form: the stack XPU0, XPU1, XNU, XNL with
``out`` on every gate, an nfet feedback device XNF from the node between XNU
and XNL back to the top of the stack, and a pfet feedback device XPF from the
node between XPU0 and XPU1 to ``VSS``. The top of the stack, ``vp``, is fed
by one starving ``pfet_01v8`` of 0.42/4 µm with its gate on ``vsp``, the
device that ``bias_reference`` biases at 0.1 µA. Every path from ``VDD``
passes through it, so the trigger never draws more than that, whatever the
level of ``out``. ``y``, the trigger's output, rests at ``VDD`` or at ``VSS``
except while it switches and while ``out`` rests near the upper threshold,
where ``y`` stays between the rails and the inverter draws current from
``VDDD``. Only ``vsp`` is used. ``vsn`` is not needed.

Two other forms were drawn and extracted first. With a second starving
device for the feedback path, the buffer drew up to 0.144 µA at rest just
below the upper threshold, where both paths conduct. With both paths starved
by pairs in series (0.05 µA each), ``y`` rose so slowly that ``bit`` took
1.04 µs (tt) to 1.40 µs (ss, -40 °C) to fall.

The inverter's nfet has its source on ``VSSD`` and its body on the substrate,
which is ``VSS``. ``VSSD`` has no substrate tap of its own, so extraction
never shorts it to ``VSS``. The inverter's pfet sits in its own n-well on
``VDDD``.

Ports
-----

.. csv-table::
   :header-rows: 1

   "Port", "Layer", "Place", "Connection"
   "``d``", "metal1", "top edge, x = 15.45 µm to 15.85 µm", "mirror diode, from ``d`` of ``wta_element`` above"
   "``out``", "metal1", "x = 0.3 µm to 0.6 µm, y = 13.64 µm to 22.94 µm", "mirror output, load, Schmitt trigger input"
   "``bit``", "metal1", "bottom edge, x = 10.74 µm to 10.97 µm", "inverter output"
   "``vsp``", "metal2", "rail, y = 14.19 µm to 14.59 µm", "gate of the starving device"
   "``VDD``", "metal2", "rail, y = 14.79 µm to 15.19 µm", "mirror and Schmitt trigger supply, n-well"
   "``VSS``", "metal2", "rail, y = 22.94 µm to 23.94 µm", "load, Schmitt trigger ground, substrate taps"
   "``VDDD``", "metal2", "rail, y = 0.6 µm to 1.0 µm", "inverter pfet and its n-well"
   "``VSSD``", "metal2", "rail, y = 0 µm to 0.4 µm", "inverter nfet source"

The six rails run across the full width and are joined by abutment. ``VSS``
lies on the top edge where the ground rail of ``wta_element`` lies on its
bottom edge, so the two coincide, and ``d`` meets the ``d`` pin of the element
at the same x.

Devices
-------

The sizes are held in one table in ``layout/output_load.tcl``. The schematic
``cells/output_load.spice`` repeats them, and LVS holds the two together.

.. csv-table::
   :header-rows: 1

   "Device", "Kind", "W/L (µm)", "Terminals", "Sized by"
   "diode ``XMD``", "pfet_01v8_lvt", "4/1", "d=d g=d s=VDD", "headroom of M_F, loser level at ff and 125 °C"
   "copy ``XMO``", "pfet_01v8_lvt", "4/1", "d=out g=d s=VDD", "the same as the diode"
   "load ``XR0`` to ``XR18``", "res_xhigh_po_0p35", "19 strips, l = 11.89 each", "``out`` to ``VSS``", "``sink_current`` and the load's temperature coefficient, see below"
   "starve ``XSM``", "pfet_01v8", "0.42/4", "VDD to ``vp``, gate ``vsp``", "the bias device of ``bias_reference``, 0.1 µA"
   "upper stack ``XPU0``, ``XPU1``", "pfet_01v8", "1/0.5 each", "``vp`` to ``y``, gate ``out``", "lower threshold"
   "pfet feedback ``XPF``", "pfet_01v8", "0.42/4", "``px`` to VSS, gate ``y``", "lower threshold above 0.3 V at -40 °C"
   "lower stack ``XNU``", "nfet_01v8", "0.42/2", "``y`` to ``nx``, gate ``out``", "upper threshold"
   "lower stack ``XNL``", "nfet_01v8", "0.42/4", "``nx`` to VSS, gate ``out``", "upper threshold below 1.2 V at ss, -40 °C"
   "nfet feedback ``XNF``", "nfet_01v8", "0.42/1", "``vp`` to ``nx``, gate ``y``", "hysteresis"
   "inverter ``XIP``", "pfet_01v8", "3/0.5 (two fingers of 1.5)", "VDDD to ``bit``, gate ``y``", "rise into 10 pF"
   "inverter ``XIN``", "nfet_01v8", "1/0.5", "VSSD to ``bit``, gate ``y``, body VSS", "fall into 10 pF"

The load length follows ``sink_current`` (1.5e-6 A in the size table, the
dict's value). ``output_load::load_plan`` asks for 1.5 V / ``sink_current``
times a margin of 1.12, which is 1.12 MΩ, at the kit's low resistance corner
and the hottest corner together. The body then has 1700 Ω/sq over an
effective width of 0.2712 µm (6268 Ω/µm at 25 °C), times its temperature
factor at 125 °C of 1 + tc1 × 100 K + tc2 × (100 K)² = 0.795, which leaves
4983 Ω/µm. The coefficients are held in the size table beside the sheet
resistance (``load_hot``, ``body_tc1``, ``body_tc1_sheet``, ``body_tc2`` and
``body_tnom``, see Temperature coefficient of the load), and a test holds
them to the kit's model. The plan
takes the least odd number of straight 0.35 µm strips whose bodies fit the
pitch. An odd number puts the two ends on opposite sides, ``VSS`` at the
bottom right and ``out`` at the top left. Nineteen strips of 11.73 µm body
(11.89 µm as extracted) are joined at alternate ends in li, so no strip is
bent and the extracted length is that of the drawn body. Without the
temperature factor the same rule gave fifteen strips. The margin covers the
copy's loss. On the corrected load at ff and 125 °C the copy carries
1.41 µA, 94 % of the diode current, and ``out`` reaches 1.581 V.

The mirror is 4/1 µm and not the 8/0.5 µm of the operating-point bench in
``wta_element``. A device run made while sizing (schematic level, a diode fed
with 1 nA and its copy into 1.05 MΩ, and a diode alone at 7.5 µA for maximum
mode) gave:

.. csv-table::
   :header-rows: 1

   "Mirror (W/L in µm)", "Loser ``out`` at ff, 125 °C", "Diode at 7.5 µA, ss, -40 °C"
   "pfet_01v8_lvt 8/0.5", "430 mV", "1.077 V"
   "pfet_01v8_lvt 8/1", "47 mV", "0.978 V"
   "pfet_01v8_lvt 4/1", "37 mV", "0.917 V"
   "pfet_01v8_lvt 4/2", "12 mV", "0.813 V"
   "pfet_01v8 8/0.5", "1.3 mV", "0.607 V"

The 8/0.5 lvt copy leaks about 0.4 µA at ff and 125 °C with its gate a few
tens of millivolts below ``VDD``, which lifts a loser to 0.43 V, above the
0.3 V of rows 4 and 7. At L = 1 µm the leakage falls tenfold. 4/1 leaves
``d`` at 0.917 V at ss, -40 °C in maximum mode, 0.44 V above the 0.479 V group
net, where M_F needs 0.15 V.

Layout
------

The cell is 17 µm by 23.94 µm, which makes the pixel column 76.84 µm tall
with the present photodiode (19.85 µm), input mirror and WTA element. From
the bottom it holds the ``VSSD`` and ``VDDD`` rails, the inverter with its
pfet in a small n-well on the left, the load's nineteen strips across the
full width, the ``vsp`` and ``VDD`` rails, the full-width ``VDD`` n-well with
the pfets, the three nfets of the Schmitt trigger and the ``VSS`` rail on the
top edge. Everything above the load is placed from the ``vsp`` rail, 0.26 µm
above the last strip, so a change in the strip count moves the upper rows
and the top edge together. The four strips added for the temperature
coefficient made the cell 2.24 µm taller than the 21.7 µm of the fifteen-strip
cell. The starving device and XPF are drawn with their 4 µm channels along
the column, so they sit beside the 4 µm wide mirror devices in one row. ``y``
runs down over the load on metal1 to the inverter, and ``VSS`` reaches the
load's bottom end and a second substrate tap beside the inverter on a metal1
line along the right edge. Signoff reports 406.98 µm² of drawn area and
50.6 fF of wiring capacitance. ``output_load_strip`` holds three abutted
copies with their own ``d``, ``out`` and ``bit`` and one label for each rail.
DRC, LVS, extraction and LEF pass on the cell and on the strip (``signoff run
signoff/wip_output_load.toml --only drc,lvs,pex,lef``, 2026-12-19). A
scratch stack of two columns with ``wta_element`` abutted above the
21.7 µm cell passed Magic's full rules and the KLayout deck that signoff
runs. The top edge is unchanged, but the stack was not repeated for the
23.94 µm cell and is not part of signoff.

Temperature coefficient of the load
-----------------------------------

The kit's ``res_xhigh_po`` model splits each strip into a body (model
``resbody``) and two heads (model ``reshead``), with coefficients about
tnom = 25 °C. The body has tc1 = -1.47e-3 - 5e-7 times the sheet resistance
and tc2 = 2.7e-6 /K², the heads tc1 = -4.3e-4 /K and tc2 = -1.3e-5 /K². At
the five corners the factors 1 + tc1 (T - 25) + tc2 (T - 25)² are:

.. csv-table::
   :header-rows: 1

   "Corner", "Sheet resistance", "Body tc1", "Body factor", "Head factor"
   "tt, 27 °C", "2000 Ω/sq", "-2.47e-3 /K", "0.995", "0.999"
   "ss, -40 °C", "2300 Ω/sq", "-2.62e-3 /K", "1.182", "0.973"
   "ss, 125 °C", "2300 Ω/sq", "-2.62e-3 /K", "0.765", "0.827"
   "ff, -40 °C", "1700 Ω/sq", "-2.32e-3 /K", "1.162", "0.973"
   "ff, 125 °C", "1700 Ω/sq", "-2.32e-3 /K", "0.795", "0.827"

ngspice applies the heads' coefficients but drops the body's, because the
body is a voltage-dependent expression resistor, so the simulated load is
nearly the same at -40 °C, 27 °C and 125 °C. Silicon will follow the
coefficients, and the load must reach 1.0 MΩ at ff and 125 °C with them
applied. The fifteen-strip load simulated as 1.123 MΩ at ff and would have
been 0.89 MΩ in silicon at 125 °C.

The corrected load takes the simulated load apart with the model's own
equations. The heads are the kit's ``rhead`` equation (188.2 Ω µm over the
effective width plus 1.41 µm, times the head factor of the resistor corner)
at their temperature, as ngspice already applies them, and the rest of the
simulated load is the body. The body is then scaled by 1 + tc1 (T - 25) +
tc2 (T - 25)² and the heads by their own factor. The analysis reads the
coefficients, the sheet resistance that tc1 depends on and the head equation
from the kit's SPICE models (the ``res_xhigh_po`` subcircuit, its 0.35 µm
wrapper and the corner's parameter files), and stops if any of them is
missing or can't be read. It also stops when the simulated body differs by
more than 2 % from the kit's ``rbody`` equation for the extracted strips. A
test runs one strip at ff, -40 °C and 125 °C and checks that the simulated
resistance moves by the heads' change alone. If a later ngspice applies the
body's coefficients, that test fails, because the correction would then count
them twice.

Characterisation
----------------

``.venv/bin/python -m analysis.output_load`` runs one deck per corner on the
extracted netlist ``build/extracted/output_load.spice`` with the corner
headers of ``analysis/kit.py``, and writes ``analysis/output_load.csv``. Each
``vsp`` comes from a ``pfet_01v8`` 0.42/4 µm diode fed with 0.1 µA from an
ideal source on a supply of its own. The deck holds seven copies of the cell:

- the load, with ``out`` forced to 1.5 V and ``VDD`` and ``d`` at 1.5 V, so
  that the mirror carries nothing (the modelled resistance is 1.5 V over the
  forced current);
- a winner, with 1.5 µA drawn from ``d``;
- a winner on the corrected load, the same with an ideal conductance from
  ``out`` to ground that brings the load to the corrected value. The
  conductance is set after a first operating point from the simulated load,
  and it is negative at the cold corners;
- a loser, with 1 nA drawn from ``d``, a generous figure for the leakage of
  an M_F whose gate sits below its source;
- a sweep, with ``d`` on ``VDD``, ``bit`` unloaded and ``out`` ramped from
  0 V to 1.8 V in 200 µs and back. The buffer current is the sum of the
  ``VDD`` and ``VDDD`` currents, less the ``VDD`` current of a further copy
  whose ``vsp`` is held at ``VDD``, which carries the same off-state leakage
  of the mirror. The thresholds are the values of ``out`` where ``y`` crosses
  0.9 V;
- an edge test, with ``out`` stepped from 0 V to 1.8 V and back in 10 ns and
  ``bit`` loaded with 10 pF. An edge starts when ``out`` crosses 0.9 V and has
  settled once ``bit`` stays within 0.1 V of ``VDDD`` or of 0 V.

"At rest" excludes the samples where ``y`` is between 10 % and 90 % of the
supply and the 0.5 µs after each such transition. The peak includes them. The
transient uses gear integration, because the trapezoidal rule rings on ``y``
after each switch and the ringing shows as supply current. Both tables are
the run of 2026-12-19 on the nineteen-strip cell. "Simulated" is the load as
ngspice gives it and "corrected" the same with the body's temperature
coefficients applied.

.. csv-table::
   :header-rows: 1

   "Corner", "Load, simulated", "Load, corrected", "Winner ``out``, simulated load", "Winner ``out``, corrected load", "Winner ``d``", "Loser ``out``"
   "tt", "1.662 MΩ", "1.653 MΩ", "1.698 V", "1.697 V", "1.257 V", "3.4 mV"
   "ss, -40 °C", "1.911 MΩ", "2.257 MΩ", "1.721 V", "1.739 V", "1.056 V", "3.5 mV"
   "ss, 125 °C", "1.910 MΩ", "1.462 MΩ", "1.714 V", "1.666 V", "1.334 V", "6.0 mV"
   "ff, -40 °C", "1.412 MΩ", "1.641 MΩ", "1.660 V", "1.699 V", "1.225 V", "3.0 mV"
   "ff, 125 °C", "1.412 MΩ", "1.123 MΩ", "1.665 V", "1.581 V", "1.499 V", "49.6 mV"

.. csv-table::
   :header-rows: 1

   "Corner", "Upper threshold", "Lower threshold", "Buffer at rest", "Buffer peak", "``bit`` rise", "``bit`` fall"
   "tt", "0.641 V", "0.425 V", "0.099 µA", "4.0 µA", "0.20 µs", "0.60 µs"
   "ss, -40 °C", "0.712 V", "0.380 V", "0.099 µA", "0.8 µA", "0.21 µs", "0.63 µs"
   "ss, 125 °C", "0.615 V", "0.456 V", "0.099 µA", "7.8 µA", "0.21 µs", "0.67 µs"
   "ff, -40 °C", "0.655 V", "0.377 V", "0.099 µA", "1.9 µA", "0.18 µs", "0.54 µs"
   "ff, 125 °C", "0.557 V", "0.433 V", "0.099 µA", "11.7 µA", "0.19 µs", "0.60 µs"

``analysis/output_load.py`` exits non-zero when either load falls below
1.0 MΩ, the winner on either load below 1.5 V, a loser above 0.3 V (10 mV at
tt), a threshold leaves 0.3 V to 1.2 V or the two cross, the buffer at rest
exceeds 0.1 µA, or an edge takes more than 1 µs. The 1.5 V for the winner is
the cell's own target, above the 1.2 V that the specification asks of a
winner's output. Every corner passes. The least corrected load is 1.123 MΩ
and the lowest winner 1.581 V, both at ff and 125 °C. The tied elements of
DR8 at 0.73 V to 0.78 V lie above the upper threshold at every corner, so
their ``bit`` is high and their buffers draw about 0.1 µA each.

The cell's supply from ``VDD`` is 2.40 µA to 2.68 µA for a winner on the
simulated load, which is the diode's 1.5 µA (the group's sink current), the
copy (0.90 µA to 1.18 µA, below 1.5 µA at every corner because ``out`` clips)
and the buffer. A loser draws 3 nA to 36 nA. ``VDDD`` carries only the charge
of the pad edges.

The load against the kit's equations: each strip is 2000 Ω/sq (2300 at ss,
1700 at ff) times (l - 0.0592 µm) over 0.2712 µm, plus two heads of
188.2 Ω µm / 1.68 µm, so the nineteen extracted strips of 11.89 µm give
1.662 MΩ at tt and 1.413 MΩ at ff against 1.662 MΩ and 1.412 MΩ simulated.
The winner against 1.5 µA times the load, clipped at ``VDD``: on the
simulated load the product is 2.1 V to 2.9 V, so ``out`` clips at every
corner, at 1.660 V to 1.721 V. On the corrected load it clips at every corner
but ff and 125 °C, where 1.5 µA times 1.123 MΩ gives 1.685 V by hand against
1.581 V simulated, the difference being the copy's error near the edge of
saturation. ``tests/cases/test_output_load.py`` holds the load within 3 % of
the equations at every corner and the corrected winner at ff and 125 °C
within 12 % of the hand figure, checks the corrected column against the kit's
factors, and runs the tt deck on the extracted cell against the table.

Limits of these results
-----------------------

- While ``out`` passes a threshold slowly, ``y`` takes 2.4 µs to 4.1 µs to
  cross from rail to rail at 9 mV/µs, and the inverter draws up to 11.7 µA in
  that time. ``out`` can rest there, for example in a near tie, and ``y``
  then stays between the rails while the inverter draws current from
  ``VDDD``. Near the upper threshold ``y`` also sags before it switches, to
  1.62 V with ``out`` 17 mV to 24 mV below the threshold, which the at-rest
  figure includes.
- The corrected load is the simulated load with the model's coefficients
  applied after the fact. The coefficients are the kit's, and the kit's notes
  on the model say that it was fitted to 1.4 kΩ/sq silicon. The winner on the
  corrected load uses an ideal conductance in the testbench. The loser on the
  corrected load was not simulated. By hand (its simulated ``out`` times the
  ratio of the loads) it is 39.5 mV at ff and 125 °C and 4.2 mV at ss and
  -40 °C.
- The review's figures for 175 µm of ``res_xhigh_po_0p35`` are 1.00 MΩ at tt
  and 0.88 MΩ at ff and 125 °C. The same headers give 1.29 MΩ and 1.10 MΩ
  simulated and 1.28 MΩ and 0.87 MΩ corrected, so the second is close to
  the corrected value and the first was not reproduced.
- A loser at ff, 125 °C sits at 50 mV on the simulated load, set by the
  copy's own leakage with ``d`` close to ``VDD``, not by the 1 nA in ``d``.
- The mirror sizing table is a schematic-level device run, not part of the
  committed analysis. The bench bias of ``vsp`` is ideal, and
  ``bias_reference`` replaces it in the tile.
- Supply and ground bounce from the 10 pF edges are not simulated, because the
  extraction carries no rail resistance.
