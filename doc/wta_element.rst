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
   "``VSS``", "metal2", "--", "ground rail across the full width, joined by abutment"

Devices
-------

The sizes are held in one table in ``layout/wta_element.tcl``. The schematic
``cells/wta_element.spice`` repeats them, and LVS holds the two together.

.. csv-table::
   :header-rows: 1

   "Device", "Kind", "W/L (µm)", "Terminals", "Sized by"
   "M_S", "nfet_01v8", "12/8", "d=a g=sink s=VSS", "group net at most 0.5 V at ss, -40 °C, and matching area"
   "M_F", "nfet_01v8", "2/0.5", "d=d g=a s=sink", "headroom in maximum mode and little gate charge on ``a``"

M_S is drawn as one finger with its 12 µm width along the column and its
8 µm length across it. M_F stands beside it. A substrate tap under the
ground rail ties the body of both devices to ``VSS``. The cell is 17 µm by
15 µm. Signoff reports 255 µm² of drawn area and 9.9 fF of wiring capacitance
(run ``signoff run signoff/line_detector.toml``, 2026-12-19).

``make layout`` also writes ``wta_element_strip``, three elements abutted at
the pitch, each with its own ``a``, ``d`` and ``sink`` pins and one ``VSS``
label. Signoff runs DRC and LVS on the strip as well as on the lone cell, so
spacing across the cell edges and the joining of the ground rail by abutment
are checked.

Operating points
----------------

``make wta_op`` places two extracted elements on one group net, feeds them
12 nA (winner) and 10 nA (loser) from long pfet mirrors, loads each ``d`` with
a 4/1 ``pfet_01v8_lvt`` diode (the output diode of ``output_load``) and sinks
7.5 µA (maximum mode, all five sinks through one winner) or 1.5 µA (centroid
mode) from the group net. The table gives the figures of that run on
2026-12-20, with the corner headers that follow signoff's resistor and
capacitor corners. The run of 2026-12-19 with the kit's typical resistors and
capacitors gave the same figures except the loser's ``a`` at ss, -40 °C,
which was 0.8 mV (maximum mode) and 0.5 mV (centroid mode) higher, so that
it rounded to 1 mV more.

.. csv-table::
   :header-rows: 1

   "Corner", "Mode", "Group net", "Winner ``a``", "Loser ``a``", "d - group", "VDD - ``a``"
   "tt", "maximum", "0.386 V", "1.204 V", "0.065 V", "0.702 V", "0.596 V"
   "tt", "centroid", "0.387 V", "1.108 V", "0.060 V", "0.870 V", "0.692 V"
   "ss_cold", "maximum", "0.479 V", "1.370 V", "0.136 V", "0.438 V", "0.430 V"
   "ss_cold", "centroid", "0.479 V", "1.286 V", "0.103 V", "0.577 V", "0.514 V"
   "ss_hot", "maximum", "0.288 V", "1.067 V", "0.060 V", "0.855 V", "0.733 V"
   "ss_hot", "centroid", "0.289 V", "0.951 V", "0.058 V", "1.045 V", "0.849 V"
   "ff_cold", "maximum", "0.449 V", "1.292 V", "0.106 V", "0.627 V", "0.508 V"
   "ff_cold", "centroid", "0.450 V", "1.211 V", "0.086 V", "0.775 V", "0.589 V"
   "ff_hot", "maximum", "0.259 V", "0.986 V", "0.059 V", "1.040 V", "0.814 V"
   "ff_hot", "centroid", "0.259 V", "0.873 V", "0.057 V", "1.240 V", "0.927 V"

The group net stays at or below 0.5 V at every corner, with 21 mV to spare
at ss, -40 °C, and M_F keeps at least 0.44 V of drain-source voltage where
0.15 V is needed. ``make wta_op`` exits non-zero when either bound is missed
in maximum mode. At schematic level, W/L of 10/10 gave 0.486 V and 5/20 gave
0.535 V at ss, -40 °C, which is why M_S is wider than it is long.

The headroom left to the input mirror is the last column. The smallest,
0.43 V at ss, -40 °C in maximum mode, is more than a long pfet in weak
inversion needs for saturation.

The group net moves 88.0 mV per decade of winner current at tt (1 nA to
10 nA). The weak-inversion slope ln 10 / (gm/ID), with gm/ID = 25.1 /V from
the mismatch study, gives 91.6 mV. The test ``test_wta_op.py`` holds the
two within 15 %.

Matching
--------

M_S is one of the three devices in each pixel's gain error, and its gate sits
on the group net rather than on the signal path, so it is made as large as
the pitch allows. With the measured ``nfet_01v8`` coefficient of
5.44 mV µm (pair convention) and gm/ID of 25.1 /V, its 96 µm² give a current
sigma of 0.99 %. The row 3 budget allows a total of 2.57 % per pixel (the
step of ln 1.2 less 0.75 % for a 0.3 mV group-net drop and 3 % for the WTA's
own resolution, over the 5.65 sigma range of 20 pixels), so 2.37 % is left
for the input mirror pair. These figures are printed by ``make hand``. The
coefficient comes from the pooled fit, which is 12 % to 16 % above the kit's
own value at areas of 25 µm² and more, so the M_S figure is conservative.

Light
-----

The drain of M_S on ``a`` is an n+ junction of 3.48 µm² (extracted), which
collects photocurrent out of ``a`` when light reaches it. The shield that
keeps light off every cell but the photodiode belongs to the tiler (see the
design review, second review case 2).
