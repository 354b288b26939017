Bias reference
==============

``bias_reference`` is the periphery column that turns the 1.5 µA reference
current at ``ibias`` into the biases of the detector. The current flows into
a diode-connected ``nfet_01v8`` of 8/4 µm, the device that ``group_sink``
copies 1:1. Its gate voltage reaches ``vbn`` through a series
``res_xhigh_po`` resistor of about 260 kΩ, which carries no DC current and
forms a low-pass filter with the MIM capacitor of ``bias_decap`` on ``vbn``.

A stack of three ``nfet_01v8`` of 2/4 µm on the reference diode's gate
sinks about 0.1 µA from a diode-connected ``pfet_01v8`` of 0.42/4 µm, whose
gate is ``vsp``. Each device of the stack is a quarter of the diode (2/4
against 8/4 µm), so by W/L the stack would take 1/12 of the reference,
125 nA. It carries 0.79 of that at tt. A ``pfet_01v8`` copy of 0.42/4 µm on
``vsp`` feeds a diode-connected ``nfet_01v8`` of 0.42/4 µm, whose gate is
``vsn``. A starving device of the same size on ``vsp`` or ``vsn`` in
``output_load`` therefore carries the same 0.1 µA.

The stack was three 0.42/1 µm devices while the diode was 2/1 µm. With the
8/4 µm diode ``vbn`` and the diode's gate are about 40 mV lower, and that
stack would carry only 48 nA at tt. The new stack was chosen from a
schematic sweep of the branch at the five corners (2026-12-19), whose script
is not part of the project. Devices of the diode's own length and width
follow the diode best over the corners.

.. csv-table::
   :header-rows: 1

   "vsp branch with the 8/4 µm diode", "pfet on vsp at tt", "Over the five corners"
   "three 0.42/1 µm (old)", "48 nA", "30 nA to 71 nA"
   "one 0.42/2.5 µm", "100 nA", "73 nA to 133 nA"
   "one 1/6 µm", "100 nA", "88 nA to 113 nA"
   "three 2/4 µm (drawn)", "99 nA", "90 nA to 109 nA"

With the old diode and stack the same branch carried 76 nA to 125 nA.

A second ``pfet_01v8`` copy on ``vsp`` feeds the cascode replica. The
replica is a diode-connected copy of the input mirror's cascode, of the same
length (1 µm) and 80 µm wide (eight fingers of 10 µm), so that at 0.1 µA it
runs at 1.2 nA/µm, near the geometric middle of the 0.1 nA to 10 nA signal
range on the 1 µm cascode. Its source, the replica's ``pd`` (net ``rp``),
stands on a foot of three ``nfet_01v8`` of 0.42/11 µm in series with their
gates on ``vcasc``. The foot runs in strong inversion and sets ``vcasc`` to
its own gate-source voltage at the replica current, and the replica's pd is
``vcasc`` less the replica's weak-inversion gate-source voltage. The
difference rises with temperature, by about 0.17 V between -40 °C and 125 °C,
which is what the cascode needs. At 125 °C the subthreshold slope is larger,
but the photodiode's dark current of about 3 nA then flows through the
cascode as well and narrows the range of current it must take. The foot's
length was chosen so that the lowest and the highest ``pd`` over the signal
range keep about the same distance to the 0.2 V and 0.5 V bounds.

The cell's own branches are the vsp, vsn and replica branches, each about
0.1 µA. They draw 0.27 µA to 0.33 µA from ``VDD`` over the corners, within
the 0.5 µA allowed beside the reference current.

Filter on vbn
-------------

The resistor is four strips of 0.35 µm ``xhigh_po``, each 8.6 µm between its
end contacts (8.76 µm as extracted), in series. The kit models them as
257 kΩ at tt, 219 kΩ at low and 296 kΩ at high resistance. The 2 pF of
``bias_decap`` and the gates on ``vbn`` form the pole. With the 8/4 µm group
sinks and the 1.26/4 µm follower sinks the gates add an estimated 1.4 pF
(2/3 of 261 µm² of gate at 8.3 fF/µm²), so the pole lies near 180 kHz, a
little lower with the diode's own 1/gm of about 35 kΩ added to the resistor.
Without the resistor the diode's 1/gm alone would set the pole near 1.3 MHz.
The resistor keeps the charge that the 25 gates on ``vbn`` (20 follower sinks
and 5 group sinks) kick onto the rail in the capacitor and away from
``ibias``, where the bench's source and later the PTAT source sit, and it
filters the reference's noise above the pole. A larger value gains little,
because the resistor's own thermal noise (65 nV/√Hz at 257 kΩ) is already
larger than the diode's white noise on the rail, about 27 nV/√Hz for a gm/ID
near 19 /V. The time constant of about 0.9 µs is short against the 100 µs of
row 4.

Ports
-----

.. csv-table::
   :header-rows: 1

   "Port", "Layer", "Place", "Connection"
   "``ibias``", "metal1", "bottom edge, x = 15.99 µm to 16.30 µm, up to y = 15.2 µm", "reference current in; diode drain and gate, filter input"
   "``VSS``", "metal2", "rail, y = 0 µm to 1.0 µm", "substrate taps, nfet sources"
   "``vbn``", "metal2", "rail, y = 1.3 µm to 1.8 µm", "filter output, to ``group_sink``, the input mirrors' follower sinks and ``bias_decap``"
   "``vsn``", "metal2", "rail, y = 15.7 µm to 16.1 µm", "gate of the nfet starving devices"
   "``vsp``", "metal2", "rail, y = 16.4 µm to 16.8 µm", "gate of the pfet starving devices"
   "``VDD``", "metal2", "rail, y = 20.2 µm to 21.2 µm", "pfet sources, n-well tap"
   "``vcasc``", "metal2", "rail, y = 36.0 µm to 36.5 µm", "gate of the input mirrors' cascodes"

The six rails run across the full width and are joined by abutment. ``VSS``
and ``vbn`` lie where ``bias_decap`` and ``group_sink`` have them. The other
four rails moved up by 6.2 µm with the larger diode, and no other cell
abuts them yet.

Devices
-------

The sizes are held in one table in ``layout/bias_reference.tcl``. The
schematic ``cells/bias_reference.spice`` repeats them, and LVS holds the two
together.

.. csv-table::
   :header-rows: 1

   "Device", "Kind", "W/L (µm)", "Terminals", "Sized by"
   "reference diode ``XMD``", "nfet_01v8", "8/4", "d=g=ibias s=VSS", "1:1 with ``group_sink``, area for the sinks' mismatch"
   "filter ``XRF0`` to ``XRF3``", "res_xhigh_po_0p35", "four of 0.35 x 8.76", "ibias to vbn", "pole near 180 kHz on ``vbn``"
   "vsp sink ``XMS0`` to ``XMS2``", "nfet_01v8", "three 2/4 in series", "VSS to vsp, gate ibias", "0.1 µA, 1/12 of the reference by W/L"
   "vsp diode ``XMP``", "pfet_01v8", "0.42/4", "d=g=vsp s=VDD", "the starving pfet, 1:1"
   "vsn feed ``XMPN``", "pfet_01v8", "0.42/4", "d=vsn g=vsp s=VDD", "1:1 with ``XMP``"
   "vsn diode ``XMN``", "nfet_01v8", "0.42/4", "d=g=vsn s=VSS", "the starving nfet, 1:1"
   "replica feed ``XMPR``", "pfet_01v8", "0.42/4", "d=vcasc g=vsp s=VDD", "1:1 with ``XMP``"
   "replica ``XMR``", "nfet_01v8", "eight 10/1 in parallel", "d=g=vcasc s=rp", "1.2 nA/µm at 0.1 µA"
   "foot ``XMF0`` to ``XMF2``", "nfet_01v8", "three 0.42/11 in series", "VSS to rp, gate vcasc", "``pd`` centred in 0.2 V to 0.5 V"

From the bottom up, the cell holds the ground tap, the four filter strips,
the row with the vsn diode, the sink stack and the reference diode, the three
pfets under one gate sheet in an n-well with its tap under ``VDD``, the foot
as three rows under one gate sheet, and the replica's fingers. The sink stack
is three rows of 2/4 µm under one gate sheet beside the diode, which is one
8/4 µm finger drawn as the group sink is. A poly bar below the row joins the
stack's sheet to the diode's gate and carries the gate contact to ``ibias``.
The bar sits 0.77 µm above the top filter strip, because Magic derives the
``xhigh_po`` implant with a margin around the strips and that implant must
clear unrelated poly (rpm.3 and rpm.7). At 0.57 µm DRC failed. The first
replica finger's poly runs down onto the foot's sheet, so the two gates join
without a contact. A substrate tap runs beside the replica and the foot.

.. csv-table::
   :header-rows: 1

   "Figure", "Value"
   "Width", "17.0 µm"
   "Height", "36.8 µm"
   "Drawn area (signoff)", "625.6 µm²"
   "Wiring capacitance (signoff)", "45.0 fF"

``bias_reference_strip`` holds three abutted copies, each with its own
``ibias`` and one label for each rail. The layout was built with
``LEAVES=bias_reference magic -dnull -noconsole -rcfile
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl``, which
writes the strip's GDS in a Magic session of its own, because Magic drops
the ``xhigh_po`` implant (URPM, GDS 79/20) from a cell the second time it
writes that cell's GDS in one session. ``signoff run
signoff/line_detector.toml`` passed DRC, LVS, PEX and LEF on the cell and on
the strip (2026-12-19), and ``make extracted`` wrote the extracted netlist.

Characterisation
----------------

``.venv/bin/python -m analysis.bias_reference`` runs the extracted cell
(``build/extracted/bias_reference.spice``) at the five corners, fed from an
ideal 1.5 µA source into ``ibias``, and writes
``analysis/bias_reference.csv``. The same deck loads ``vbn`` with an 8/4 µm
``nfet_01v8`` whose drain is held at 0.4 V (as ``group_sink``), ``vsp`` with a
0.42/4 µm ``pfet_01v8`` and ``vsn`` with a 0.42/4 µm ``nfet_01v8``, both with
their drains at 0.9 V, and drives four extracted ``input_mirror`` cells from
``vcasc`` and ``vbn``. The run used the extracted input mirror with its
follower sink at 1.26/4 µm. Each mirror has ``a`` held at 1.0 V, the
photodiode estimate ``sky130_fd_pr__model__parasitic__diode_ps2dn area=214
perim=61.4`` on ``pd`` and a photocurrent of 0.1 nA, 1 nA, 10 nA or 100 nA. The supply is
the current of the cell's own ``VDD``. The filter resistance comes from a
second copy of the cell with ``ibias`` at 0.7 V and ``vbn`` at 0.6 V. The
table is that of the run of 2026-12-19.

.. csv-table::
   :header-rows: 1

   "Corner", "``vbn``", "``vcasc``", "``vsp``", "``vsn``", "Replica pd", "Supply", "Sink on vbn", "pfet on vsp", "nfet on vsn", "Filter"
   "tt", "0.600 V", "0.824 V", "0.750 V", "0.623 V", "0.371 V", "0.297 µA", "1.479 µA", "98.9 nA", "102.0 nA", "258 kΩ"
   "ss, -40 °C", "0.658 V", "0.857 V", "0.659 V", "0.689 V", "0.318 V", "0.271 µA", "1.468 µA", "90.0 nA", "92.7 nA", "296 kΩ"
   "ss, 125 °C", "0.560 V", "0.860 V", "0.848 V", "0.598 V", "0.488 V", "0.301 µA", "1.485 µA", "100.3 nA", "103.3 nA", "296 kΩ"
   "ff, -40 °C", "0.627 V", "0.800 V", "0.689 V", "0.638 V", "0.295 V", "0.301 µA", "1.472 µA", "100.0 nA", "103.3 nA", "219 kΩ"
   "ff, 125 °C", "0.529 V", "0.792 V", "0.879 V", "0.547 V", "0.455 V", "0.329 µA", "1.488 µA", "109.3 nA", "112.8 nA", "219 kΩ"

.. csv-table::
   :header-rows: 1

   "Corner", "``pd`` at 0.1 nA", "1 nA", "10 nA", "100 nA"
   "tt", "0.446 V", "0.382 V", "0.312 V", "0.229 V"
   "ss, -40 °C", "0.374 V", "0.322 V", "0.263 V", "0.188 V"
   "ss, 125 °C", "0.452 V", "0.441 V", "0.393 V", "0.300 V"
   "ff, -40 °C", "0.363 V", "0.311 V", "0.252 V", "0.179 V"
   "ff, 125 °C", "0.432 V", "0.422 V", "0.374 V", "0.282 V"

Over the signal range ``pd`` stays between 0.252 V (ff, -40 °C, 10 nA) and
0.452 V (ss, 125 °C, 0.1 nA), inside 0.2 V to 0.5 V at every corner. The
ideal replica of the earlier benches gave 0.487 V at 0.1 nA and tt, where
this cell gives 0.446 V. At 100 nA, the top of the mirror's loop-stability
range, ``pd`` falls to 0.179 V at ff, -40 °C and 0.188 V at ss, -40 °C, and
the cascode's source then sits below the 0.2 V bound. That point is outside
the signal range and is reported only. The module exits non-zero when ``pd``
leaves 0.2 V to 0.5 V between 0.1 nA and 10 nA, when the cell draws more than
0.5 µA, or when the pfet on ``vsp`` or the nfet on ``vsn`` carries less than
75 nA or more than 130 nA.

The starved currents follow the sink stack, 90 nA to 113 nA. The replica
current moves with them, so ``vcasc`` differs from the run with the old stack
by up to 25 mV, most at the ff corners, where the current fell from about
123 nA to 100 nA and 109 nA. The bias reference and cascode bias line of the
supply budget is 1.5 µA plus at most 0.33 µA, 1.83 µA against the 2.0 µA
allowed.

Hand comparisons
----------------

``tests/cases/test_bias_reference.py`` runs the deck once at tt on the
extracted cell and holds each figure against a hand value.

.. csv-table::
   :header-rows: 1

   "Figure", "Hand value", "Simulated", "Ratio", "Tolerance"
   "pfet on vsp", "1.5 µA x (2/12) / (8/4) = 125 nA", "98.9 nA", "0.79", "30 %"
   "nfet on vsn", "125 nA (two 1:1 steps)", "102.0 nA", "0.82", "30 %"
   "sink on vbn", "1.5 µA (1:1)", "1.479 µA", "0.99", "10 %"
   "supply", "3 x 125 nA", "0.297 µA", "0.79", "30 %"
   "supply", "3 x 98.9 nA (copies of the vsp diode)", "0.297 µA", "1.00", "5 %"
   "filter", "4 x 2 kΩ/□ x 8.70 µm / 0.271 µm = 256.7 kΩ", "257.5 kΩ", "1.00", "10 %"

The stack carries 0.79 of its W/L share, where the old stack of 0.42/1 µm
devices carried 0.92. In the schematic sweep a single 2/12 µm device carried
1.02 of the same share, so the loss comes with the series connection of
the 4 µm devices and not with the W/L. The 30 % tolerance still catches a
factor of 2 or an inverted ratio. The filter's hand value takes the kit's
sheet resistance over the effective body of its model (0.059 µm shorter, and
0.079 µm narrower for etch and for current crowding below 0.69 µm).

The bias voltages are checked against a second simulation of lone
schematic devices at tt: the 8/4 µm diode fed 1.5 µA for ``vbn``, and for the
other three a diode-connected 0.42/4 µm ``pfet_01v8``, a diode-connected
0.42/4 µm ``nfet_01v8`` and the replica on its foot, each fed a third of the
cell's supply current (99.1 nA).

.. csv-table::
   :header-rows: 1

   "Figure", "Lone devices", "Cell", "Tolerance"
   "``vbn``", "0.6004 V", "0.6004 V", "5 mV"
   "``vsp``", "0.7497 V", "0.7498 V", "10 mV"
   "``vsn``", "0.6233 V", "0.6234 V", "10 mV"
   "``vcasc``", "0.8245 V", "0.8243 V", "10 mV"
   "Replica pd", "0.3712 V", "0.3711 V", "10 mV"

Half or twice the branch current moves each of the last four by 39 mV or
more, and the 2/1 µm diode gave a ``vbn`` 41 mV higher.

The replica is checked against weak inversion. With the gate and the body
held, the source of a device in weak inversion moves by kT/q per e-fold of
current density, so ``pd`` = ``rp`` + (kT/q) ln(J_replica / J_cascode). At tt,
with J_replica = 98.9 nA / 80 µm, this gives 0.436 V at 0.1 nA (simulated
0.446 V) and 0.317 V at 10 nA (simulated 0.312 V). The test allows 25 mV.
A factor of 2 in the slope or a swapped sense would miss by 60 mV or more.
Above the bounds of weak inversion, at 100 nA, the estimate is not used.

Limits of these results
-----------------------

- The reference is an ideal source, and the runs are operating points. The
  filter's pole, the gate capacitance on ``vbn`` and the charge that the
  gates kick onto ``vbn`` and ``vcasc`` were estimated and not simulated.
  ``vcasc`` has no capacitor of its own, and its source impedance is about
  the foot's 1/gm, an estimated 1.4 MΩ at 0.1 µA.
- No mismatch run was made on this cell. The starved currents rest on the
  2/4 µm stack and the 0.42/4 µm pfets, whose threshold spread moves them by
  a few percent.
- The ``pd`` figures depend on the extracted input mirror, whose follower
  sink was resized at the same time as this cell. A later change to that
  cell needs this run repeated.
- The photodiode on ``pd`` is the estimate of the input mirror's benches until
  ``photodiode`` is drawn, and its dark current sets ``pd`` at 125 °C.
- The kit's ``xhigh_po`` model gives the filter no temperature coefficient in
  ngspice, so its value follows the resistance corner alone.
