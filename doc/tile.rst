Line detector tile
==================

The tiler builds a whole detector from a dict of four keys. The default,
``config/line_detector.tcl``, is ``n 20 k 5 pitch 17.0 sink_current
1.5e-6``. ``layout/tile.tcl`` runs in Magic, draws every leaf with the
dict's sizes, places the columns and draws the wiring, the group tracks, the
light shield and the substrate ring. ``netlist/tile.tcl`` writes the
schematic from the same dict and never reads the layout. ``make`` runs both:

.. csv-table::
   :header-rows: 1

   "View", "Path", "Made by"
   "layout, one ``.mag`` per cell", "``build/tile/line_detector/``", "``layout/tile.tcl``"
   "GDS", "``build/gds/line_detector.gds``", "``layout/tile.tcl``"
   "LEF", "``build/lef/line_detector.lef``", "``layout/tile.tcl``"
   "schematic", "``build/spice/line_detector.spice``", "``netlist/tile.tcl``"

Another tile is built from its own dict with ``TILE_CONFIG=path/NAME.tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
layout/tile.tcl`` and ``tclsh netlist/tile.tcl path/NAME.tcl
build/spice/NAME.spice``. The cell takes the file's name.

Dict
----

``layout/tile_dict.tcl`` checks the dict for the tiler and the writer alike.
A refused dict gives one line that names the key and the reason, for example
``k: must be an integer from 2 to 8 and at most n (4), got 5``, and nothing
is written. The tiler draws into a scratch folder and moves it into place
only when every view is written, and the writer renames its output from a
temporary file, so that a failed run leaves no partial view.

.. csv-table::
   :header-rows: 1

   "Key", "Meaning", "Accepted", "Reason for the bounds"
   "``n``", "pixels", "integer, ``k`` to the span of ``k`` (table below)", "past the span the maximum-mode drop between group nets exceeds 0.3 mV at some corner (see Track drops)"
   "``k``", "groups", "integer, 2 to 8 and at most ``n``", "eight tracks fill the WTA row"
   "``pitch``", "column pitch", "17.0 µm", "the leaves are drawn at this pitch only"
   "``sink_current``", "reference and group-sink current", "1.49 µA to 1.65 µA", "``output_load::load_plan`` keeps 19 load strips, so the pixel column keeps its height"

``n`` need not be a multiple of ``k``. The tiler draws one merge switch on
each branch of the star, or more for long tiles, and the span of ``n`` is
set by the track budget (``tile_dict::spans``):

.. csv-table::
   :header-rows: 1

   "``k``", "Switches on each branch, by ``n``", "Largest ``n``"
   "2", "1 up to 400", "400"
   "3", "1 up to 192, 2 up to 273, 3 up to 300, 4 up to 312", "312"
   "4", "1 up to 68, 2 up to 127, 3 up to 144, 4 up to 153", "153"
   "5", "1 up to 20, 2 up to 65, 3 up to 78, 4 up to 84", "84"
   "6", "2 up to 30, 3 up to 42, 4 up to 48", "48"
   "7", "2 up to 14, 3 up to 21, 4 up to 28", "28"
   "8", "3 up to 8, 4 up to 15", "15"

The default tile keeps one switch on each branch, and ``n21_k5`` has two. 400 pixels
is the tiler's own cap, because its build time grows faster than the column
count (see Tiler run time). The load length follows
``sink_current`` within its span (l = 11.89 µm per strip at 1.5 µA). Only
1.5 µA is characterised.

The tile's name is taken from the file's name and must be a cell name of
letters, digits and underscores that does not begin with a digit. A name
that matches a leaf (``output_load``), a leaf's strip (``output_load_strip``)
or the tiler's tap cell ``sink_tap`` is refused as well, in any case, because
the tile would replace that cell's views in ``build/`` or clash with it in
its own GDS, and SPICE ignores case. A name that begins with ``sky130_`` is
refused too, because the kit's subcircuits lie there and a tile could shadow
one of them in LVS. The leaves and the tap cell are listed in
``layout/tile_dict.tcl``. The tiler checks the dict again itself and, before
it saves anything, refuses a tile that is named after a cell it drew or that
uses a cell missing from that list, so that a new cell of the tiler cannot
slip past the check.

Floorplan
---------

Coordinates in this chapter are measured from the lower left of the columns,
which lies at (2.3 µm, 2.3 µm) in the cell, its GDS and its LEF. The cell's
own origin is the outer lower-left corner of the substrate ring.

Every cell is one pitch wide, and the columns abut with no gap. From left to
right the tile holds ``bias_decap``, ``bias_reference``, the ``k`` group
sinks (``sink0`` to ``sink4``), the merge switches, a dummy column, the
``n`` pixel columns and a second dummy column. With ``m`` switches on each
branch there are ``m (k - 1)`` switch columns, placed in ``m`` rounds that
each hold one switch of every branch (``merge0_0``, ``merge1_0``,
``merge3_0``, ``merge4_0``, then ``merge0_1`` and so on), so that every
group has a switch within ``k - 1`` columns of the array. The default tile
has 33 columns and is 561 µm wide inside its ring.

A pixel column stacks four leaves. ``bias_decap`` fills the column's height,
and the other periphery cells stand on the WTA row, so that their ``VSS``
rail continues the pixel columns' ``VSS`` rail at the bottom of that row.

.. csv-table::
   :header-rows: 1

   "Row", "Leaf", "y (µm)"
   "output", "``output_load``", "0 to 23.94"
   "WTA", "``wta_element``, and ``group_sink``, ``merge_switch``, ``bias_reference`` in the periphery", "23.94 to 44.44"
   "mirror", "``input_mirror``", "44.44 to 62.44"
   "photodiode", "``photodiode``", "62.44 to 82.29"

.. csv-table::
   :header-rows: 1

   "Columns (default tile)", "x (µm)", "Contents"
   "0", "0 to 17", "``bias_decap``"
   "1", "17 to 34", "``bias_reference`` (y = 23.94 µm to 60.74 µm)"
   "2 to 6", "34 to 119", "``group_sink`` of groups 0 to 4"
   "7 to 10", "119 to 187", "``merge_switch`` of groups 0, 1, 3 and 4"
   "11", "187 to 204", "left dummy"
   "12 to 31", "204 to 544", "pixels 0 to 19"
   "32", "544 to 561", "right dummy"

Rails and straps
~~~~~~~~~~~~~~~~

The leaves' metal2 rails join by abutment along each row. The rails that the
pixel columns and the periphery share are carried over the periphery in
metal2 and joined by five vertical metal3 straps in the first group-sink
column (x = 34.8 µm, 36.4 µm, 38.0 µm, 39.6 µm and 41.2 µm), each with a via2
on every rail of its own net and on no other.

.. csv-table::
   :header-rows: 1

   "Net", "Rails (y, µm)", "Joined by"
   "``VSS``", "22.94 to 24.94 (output and WTA rows, and the periphery's rail), 55.04 to 56.04, 81.29 to 82.29", "abutment along the WTA row, strap at 41.2 µm, the shield's via stacks and the ring"
   "``VSS`` of ``bias_decap``", "0 to 1", "a strap of its own at x = 25.5 µm under ``bias_reference`` to that cell's ``VSS`` rail"
   "``VDD``", "14.79 to 15.19, 43.44 to 45.44 (the WTA row's rail and the mirror row's, abutted), ``bias_reference`` 44.14 to 45.14", "strap at 36.4 µm, one via where the mirror row's rail and the reference's overlap"
   "``vsp``", "14.19 to 14.59, ``bias_reference`` 40.34 to 40.74, a 4 µm stub in each element at 25.14 to 25.64", "strap at 34.8 µm, and a metal3 riser in every pixel and dummy column, 7 µm from the column's left edge, from the output row's rail to the element's stub"
   "``vbn``", "60.99 to 61.39, periphery 25.24 to 25.74, ``bias_decap`` 1.3 to 1.8", "strap at 38.0 µm"
   "``vcasc``", "61.74 to 62.14, ``bias_reference`` 59.94 to 60.44", "strap at 39.6 µm"
   "``VDDD``, ``VSSD``", "0.6 to 1.0, 0 to 0.4", "carried to column 2, where their pins are"

The pixel rails stop 0.3 µm short of ``bias_reference``, whose own rails at
other heights reach its edge. ``bias_decap`` has its ``VSS`` rail at the
height of ``VSSD`` and ``VDDD``, so those two stop in column 2 and the
decap's rail is carried only into column 1. Every ``VSS`` rail is joined in
metal without the ring, which LVS showed to matter: with the ring removed
and only the straps of the other nets, the mirror row's ``VSS`` rail reached
the rest of ``VSS`` only through the substrate, and signoff's LVS failed
(2026-12-20, before the ``VSS`` straps were added). ``vsn`` of
``bias_reference`` is not used by any leaf and ends at the cell.

Group tracks and taps
~~~~~~~~~~~~~~~~~~~~~

Each group net is a metal3 track over the WTA row, labelled ``sink0`` to
``sink4``, with a metal4 track of the same outline above it. The band from
3.06 µm to 14.56 µm above the row's bottom is split into ``k`` tracks with
0.5 µm between them, so the default tracks are 1.8 µm wide, at y = 27.25 µm,
29.55 µm, 31.85 µm, 34.15 µm and 36.45 µm. A track runs from its first tap to
its last, 0.5 µm beyond each.

The element of pixel ``i`` is tapped onto track ``i mod k``: a via1 of up to
3 µm (nine cuts) on the element's ``sink`` pin, and above it a ``sink_tap``
cell, a via2 and a via3 of six cuts each that join metal2, metal3 and metal4.
Each group sink is tapped onto its own track, and each merge switch joins its
group's track (side ``sa``) to the centre track ``sink2`` (side ``sb``), so
the switches form a star on the centre group net. Where a pin ends below its
track, a metal2 jumper carries it up to the tap, and the 1 µm ``sb`` pin is
first lengthened upward by 2.8 µm in metal1 to take a via1 of seven cuts.

The vias and the metal4 twins were added after the first track analysis
(below), in which a via1 and a via2 of three and two cuts and metal3 tracks
alone gave a drop of 449 µV at ss, 125 °C in maximum mode.

Dummy columns
~~~~~~~~~~~~~

The dummy columns hold the same four leaves, so that the outer pixels see the
same neighbours as the inner ones. Their photodiode cathode is tied to
``VDD`` by a metal3 strap to the mirror's ``VDD`` rail, which holds the
mirror's cascode off, and ``a`` and ``sink`` of their element are tied to
``VSS`` by metal2 jumpers to the rail below. Their ``out`` and ``bit`` are
left open, and they have no tap.

Track drops
~~~~~~~~~~~

The winner's current flows along its track to the group sinks and, in
maximum mode, through the merge switches. Any drop between the winner's
source and the group net of another element acts as an offset between them,
and the matching budget allows at most 0.3 mV between group nets.
``make tracks`` (``analysis/tracks.py``) runs on every tile that ``make``
builds. It reads the tile's dict from the ``tile_dict`` property that the
tiler writes into the ``.mag``, so that another tile is analysed at its own
``n``, ``k`` and ``sink_current`` (``python -m analysis.tracks --layout
build/tile/NAME/NAME.mag``). It reads the tracks, their metal4 twins and the
taps from the layout, takes the metal3 and metal4 sheet resistances and the
via resistances with their temperature coefficients from the kit's models at
each corner, and each switch's on-resistance from
``analysis/merge_switch.csv`` with the vias of both its taps. That table
comes from signoff's extraction, which has no wire resistance, so the
analysis adds the 5.4 Ω that Magic's resistance extraction finds inside the
switch at ss, 125 °C (see Merge switch) at every corner, an upper estimate.
It solves the
network for a winner at every pixel. In centroid mode the winner's own group
sink takes ``sink_current``, and the figure is the largest difference to
another tap of its group (a pixel alone in its group has none). In maximum
mode all ``k`` sinks take ``sink_current`` each and the switches are closed,
and the figure is the largest difference to any other tap. The via3 between
a track and its twin is left out. The table ``analysis/tracks.csv`` holds
the run of ``make tracks`` of 2026-12-20.

.. csv-table::
   :header-rows: 1

   "Corner", "Metal3 sheet", "Pixel tap vias", "Switch with its wiring", "Switch, wiring and taps", "``line_detector`` centroid", "``line_detector`` maximum", "``n21_k5`` centroid", "``n21_k5`` maximum"
   "tt", "46.5 mΩ", "1.06 Ω", "18.08 Ω", "20.35 Ω", "6.5 µV", "199 µV", "8.2 µV", "129 µV"
   "ss, -40 °C", "40.3 mΩ", "2.08 Ω", "17.79 Ω", "22.30 Ω", "7.4 µV", "217 µV", "8.8 µV", "138 µV"
   "ss, 125 °C", "70.3 mΩ", "2.70 Ω", "23.10 Ω", "28.91 Ω", "11.5 µV", "296 µV", "14.0 µV", "196 µV"
   "ff, -40 °C", "30.8 mΩ", "0.46 Ω", "14.45 Ω", "15.45 Ω", "4.0 µV", "145 µV", "5.0 µV", "91 µV"
   "ff, 125 °C", "53.6 mΩ", "0.60 Ω", "22.52 Ω", "23.81 Ω", "6.6 µV", "228 µV", "8.5 µV", "145 µV"

``n21_k5`` holds two switches on each branch and ``line_detector`` one.
The worst centroid winner of ``line_detector`` is pixel 15 and its worst
maximum-mode winner is pixel 19, the pixel farthest from the switches (pixel
20 of ``n21_k5``). The switch of its group carries four sink currents, and
it, its wiring and its taps make up about 60 % of the maximum-mode drop.
Without the switch's wiring the same tile drops 255 µV at ss, 125 °C (the
first run of ``make tracks`` on 2026-12-20).
``tests/cases/test_tracks.py`` checks the solver against a hand calculation
of one winner on one track, with and without a twin, a two-track star with
one and with two switches, and checks that both built tiles hold 0.3 mV at
every corner and that the committed table is theirs.

Longer tiles
~~~~~~~~~~~~

With one switch on each branch the maximum-mode drop of a ``k = 5`` tile
passes 0.3 mV above 20 pixels once the switch's wiring is counted (above 35
without it, with 305 µV at n = 40 and 1.0 mV at n = 320, ss, 125 °C). The tracks cannot be widened, because the ``k`` tracks share
the 11.5 µm band of the WTA row, so the tiler scales the switches. Each
further switch on a branch takes part of the branch current, and the rounds
bring a switch of every group next to the array. The switch term then falls
away and the track itself sets the bound. The winner's whole current
``k sink_current`` runs along its own track, whose width falls as ``k``
grows, so the span narrows quickly with ``k``.

The spans were found on 2026-12-20, outside CI, by building tiles with one
to four switches on each branch and bisecting ``n`` for each ``k`` and
switch count on the worst maximum-mode drop of ``analysis/tracks.py`` over
the five corners, with the switch's wiring. Every bound is set at ss,
125 °C. ``k = 6`` and 7 need two switches from their smallest tile and
``k = 8`` three. ``k = 2`` holds the budget with one switch up to the cap.
Without the wiring, a fourth switch gave nothing more than a third for
``k = 6`` to 8, because the track then sets the drop (bounds of 48, 28 and
16 pixels in both cases), so no fifth switch was tried. The largest tile of
each step gives, at ss, 125 °C:

.. csv-table::
   :header-rows: 1

   "``k``", "``n``", "Switches", "Maximum-mode drop", "One pixel more, same switches"
   "2", "400", "1", "188.5 µV", "--"
   "3", "192", "1", "298.9 µV", "300.3 µV"
   "3", "273", "2", "299.4 µV", "300.7 µV"
   "3", "300", "3", "299.9 µV", "301.2 µV"
   "3", "312", "4", "299.1 µV", "300.5 µV"
   "4", "68", "1", "296.8 µV", "300.6 µV"
   "4", "127", "2", "298.8 µV", "301.0 µV"
   "4", "144", "3", "297.3 µV", "301.1 µV"
   "4", "153", "4", "299.9 µV", "300.2 µV"
   "5", "20", "1", "295.7 µV", "304.2 µV"
   "5", "65", "2", "299.8 µV", "308.2 µV"
   "5", "78", "3", "299.4 µV", "302.5 µV"
   "5", "84", "4", "299.6 µV", "300.2 µV"
   "6", "30", "2", "284.6 µV", "300.8 µV"
   "6", "42", "3", "290.8 µV", "307.0 µV"
   "6", "48", "4", "296.5 µV", "312.7 µV"
   "7", "14", "2", "282.6 µV", "311.1 µV"
   "7", "21", "3", "276.9 µV", "305.1 µV"
   "7", "28", "4", "297.2 µV", "325.4 µV"
   "8", "8", "3", "257.8 µV", "304.2 µV"
   "8", "15", "4", "299.2 µV", "300.6 µV"

Within one switch count a longer tile only adds a tap at the far end of one
track, past which no current flows, so no drop of a shorter tile changes and
the largest tile of the step is its worst. ``tests/cases/test_span.py``
builds the largest tile of every step and holds it to 0.3 mV at every
corner in both modes, and ``tests/cases/tile_dict.test`` refuses one pixel
more. In centroid mode each open switch leaks up to 0.41 nA between group
nets at 125 °C (see Merge switch), so a branch of four switches leaks about
1.6 nA, 0.1 % of the sink current.

The largest tiles of ``k = 5`` and ``k = 8``, n = 84 and n = 15 with four
switches on each branch, passed signoff's DRC with density, LVS (4254 and
888 devices match) and LEF in a run outside CI with their own configuration
on 2026-12-20, and the rule script reports both clean. So did n = 88,
k = 5 with four switches and n = 16, k = 8 with three (4450 and 930
devices), built on the same day before the switch's wiring entered the
spans.

Light shield and substrate ring
-------------------------------

A metal5 plate tied to ``VSS`` covers the mirror and WTA rows of every pixel
and dummy column, from y = 22.94 µm to 62.44 µm and from x = 187 µm to
561 µm, so that the nanoampere junctions of the mirror and the element (the
n+ drain of M_S on ``a`` among them) see no light. Each column has two via
stacks (via2 to via4) on the ``VSS`` rail at the bottom of the WTA row. The
photodiode row, the output row and the periphery stay open. The shield ends
1.85 µm below the photo regions, and no metal of the tile lies within 1 µm of
a photo region.

A closed ring of p+ tap, local interconnect and metal1, 0.8 µm wide and
1.5 µm outside the columns, surrounds the whole tile. The three ``VSS`` rails
of the right dummy column, and the rails of ``bias_decap`` and of the
periphery at the left, end on via1 landings on the ring.

Pins
----

.. csv-table::
   :header-rows: 1

   "Pin", "Direction", "Layer", "Place"
   "``bit0`` to ``bit19``", "output", "metal1", "bottom of each pixel column's ``output_load``"
   "``out0`` to ``out19``", "output", "metal1", "left side of each ``output_load``"
   "``ibias``", "input", "metal1", "``bias_reference``, column 1"
   "``vr``", "input", "metal2", "the merge switches' rail"
   "``VDD``", "inout, power", "metal2", "mirror-row ``VDD`` rail in column 2"
   "``VSS``", "inout, ground", "metal2", "WTA-row ``VSS`` rail in column 2"
   "``VDDD``, ``VSSD``", "inout, power and ground", "metal2", "their rails in column 2"

Macro
-----

The LEF describes the tile as a block for a chip's place and route. Its
origin is the cell's own, so that a router that reads the LEF and a GDS merge
that places the GDS at the instance point put the tile in the same place. The
LEF is written with ``lef write -pinonly``: each pin is the rectangle that
the tiler draws for it, and every other shape, the rest of the pin nets
included, is an obstruction. With the whole nets as pins, OpenROAD's router
was still looking for access to ``VDD`` and ``VSS`` after 15 minutes in the
run described below. Routing blockages on li1 and metal1 to metal5 cover the
areas below, given for the default tile.

.. csv-table::
   :header-rows: 1

   "Area", "x (µm)", "y (µm)", "Reason"
   "array (both dummy columns included) above the output row", "187 to 561", "23.94 to 82.29", "the photo regions with at least 1 µm around them, and the nanoampere nodes of the mirror and WTA rows"
   "``bias_decap``", "0 to 17", "0 to 82.29", "the ``vbn`` decoupling capacitor"
   "``bias_reference`` and the column above it", "17 to 34", "23.94 to 82.29", "the reference's bias nodes"
   "window onto ``ibias`` (left open)", "32.49 to 34", "23.94 to 39.64", "access to the ``ibias`` pin from below and from column 2"
   "band over the carried ``vbn`` and ``vcasc`` rails", "34 to 187", "59.44 to 62.64", "``vbn`` sets every mirror and group sink, ``vcasc`` every cascode"

Over-the-cell routing is open in the output row from column 1 to the right
end, where every ``bit`` and ``out`` pin lies, and in the group-sink and
merge-switch columns below and above the band, where ``VDD``, ``VSS``,
``VDDD``, ``VSSD`` and ``vr`` lie. The group tracks over these columns are
metal3 and metal4 obstructions themselves. ``vbn`` also runs along the foot of
the group sinks (y = 25.24 µm to 25.74 µm), down the strap at x = 38.0 µm
and along the foot of columns 1 and 2 (y = 1.3 µm to 1.8 µm). These stay
open, because the ``VSS`` and ``VDDD`` pins lie 0.3 µm from them, with
``VSSD`` just below ``VDDD``, and a blockage there would close those pins.
How much a route over the open areas couples into the output row or into
``vbn`` was not measured.

Magic writes its obstruction layers into the GDS as fill-blocking layers
(62/24 for metal1, 105/52 for metal2 and so on), so the tiler paints the blockages only after
the GDS and the ``.mag`` files are written, and they reach the LEF alone. The
GDS carries no fill blockage, and a chip's metal fill must be kept off the
photo regions by the chip's own fill rules. ``tests/cases/test_tile_lef.py``
reads both built LEFs and checks the origin, the size against the layout,
every pin's place and direction, and that the obstructions alone cover every
photo region with 1 µm around it and every mirror and WTA leaf on li1 and
metal1 to metal5, with every pin left clear on its own layer.

The default tile's LEF, before the WTA element was redrawn (81.39 µm tall),
was read into OpenROAD 26Q2 with the
``sky130_fd_sc_hd`` technology LEF on 2026-12-20, outside CI, and placed in a
660 µm by 140 µm die. Every pin, the supplies taken as signals, was routed to
a pin on the die edge on metal1 to metal5, and detailed routing ended with no
violation and with no routed metal over a photo region or over a mirror or
WTA leaf. The LEF that the tiler wrote before the blockages (origin at
(2.3 µm, 2.3 µm)), placed and routed in the same way with its signal pins
only, had 1.6 µm², 80.2 µm² and 10.2 µm² of metal2, metal3 and metal4 routed
over the photo regions.

Schematic
---------

``netlist/tile.tcl`` writes ``.subckt line_detector`` with the pins in the
order ``bit0`` to ``bit19``, ``out0`` to ``out19``, ``ibias``, ``vr``,
``VDD``, ``VSS``, ``VDDD``, ``VSSD``, and an instance of each leaf: four per
pixel and dummy column, ``k`` group sinks, ``k - 1`` merge switches on the
centre net, ``bias_reference`` and ``bias_decap``. The leaves are taken from
``cells/`` by name, so that LVS compares the tile down to every device.
Away from 1.5 µA the writer puts its own ``output_load`` with the new strip
length ahead of the tile.

Rule script
-----------

``tclsh rules/check_tile.tcl build/tile/line_detector/line_detector.mag``
reads the built ``.mag`` files and checks what LVS cannot see. It prints one
line per violation with the rule, the instances and the place in cell
coordinates, and exits with 1 on a violation and with 2 on a file it cannot
read or parse.

.. csv-table::
   :header-rows: 1

   "Rule", "Checks"
   "interleave", "every pixel column holds one tap, on track ``i mod k`` for the pixel in place ``i``, and each track is one labelled, unbroken metal3 shape"
   "ring", "the p+ tap, local-interconnect and metal1 rings each close around every leaf"
   "dummy", "a dummy column at both ends of the array, with no tap"
   "abutment", "every leaf one pitch wide, on the pitch grid, no column missing, no overlap, each array column holding the four pixel leaves, and the leaves of a column meeting exactly"
   "shield", "metal5 over every ``input_mirror`` and ``wta_element``"
   "photo", "no metal over a photo region or within 1 µm of it"

Sign-off
--------

``make`` also builds ``n21_k5`` from ``config/n21_k5.tcl`` (``n 21 k 5``,
the 21-input case of the source paper, with two switches on each branch),
and both tiles are in signoff's cell list with ``density = true``. The run
of ``signoff run signoff/line_detector.toml`` on 2026-12-20, after the chosen
WTA element was drawn, gave:

.. csv-table::
   :header-rows: 1

   "Figure", "``line_detector``", "``n21_k5``"
   "size in the LEF", "565.6 µm by 86.89 µm", "650.6 µm by 86.89 µm"
   "LVS", "1216 devices and 46 pins match", "1274 devices and 48 pins match"
   "wiring capacitance", "4578 fF", "5006 fF"
   "DRC (Magic full rules and KLayout with density)", "no violation", "no violation"
   "LEF", "46 pins, no metal outside a pin or obstruction", "48 pins, the same"

The GDS of ``line_detector`` has 4.7 % of its area in li1, 6.8 % in metal1,
9.9 % in metal2, 13.7 % in metal3, 11.9 % in metal4 and 30.0 % in metal5
(measured with KLayout's Python module on the same day), against limits of
60 % (li1 to metal4) and 76 % (metal5). In the same run's extraction each
group net carries 270 fF to 360 fF of wiring (``sink2`` the most, with the
switches' ``sb`` sides), the follower's gate node of a mirror carries
9.4 fF, and ``a`` and ``pd`` of a pixel carry 9.4 fF and 28.0 fF.

Tiles of n = 2, k = 2, of n = 9, k = 8, of n = 6, k = 3 at 1.49 µA and of
n = 7, k = 4 at 1.65 µA passed signoff's DRC with density and LVS in a run
outside CI with their own configuration on 2026-12-20, when every tile had
one switch on each branch (``n = 9, k = 8`` now takes four). The writer puts its
own ``output_load`` in the last two, and LVS does not compare resistor
bodies, so their strip length was not checked by LVS.

Faults
------

.. csv-table::
   :header-rows: 1

   "Fault", "Patch", "Caught by"
   "two group tracks shorted (``sink1`` and ``sink2`` over pixel 10)", "``tests/faults/sink_short.patch``", "``lvs``"
   "substrate ring deleted", "``tests/faults/ring_deleted.patch``", "the rule script (ring)"
   "pixels 3 and 4 swapped with their taps", "``tests/faults/interleave_swap.patch``", "the rule script (interleave)"

The rule script also reports the shorted tracks, as a metal3 shape with two
labels. The swap keeps every net's devices, so LVS passes it: ``signoff run
--only lvs`` on a copy with the patch applied matched 1106 devices and 46
ports (2026-12-20, before the WTA element was redrawn). Only the rule
script sees that the column in place 3 is
tapped onto ``sink4``. The shorted tracks also leave four winners in
centroid mode, which the sweep bench of row 6 will show. With the ring
deleted, DRC and LVS still pass (run of 2026-12-20 on a patched copy), so
only the rule script sees it.

Tiler run time
--------------

``make bench-tiler`` builds tiles of n = 20 to 320 with k = 2, the only
group count whose span reaches 320, in ``build/bench-tiler`` and times each
Magic run, leaves included. It is not run in CI. The second run of
2026-12-20 on the 8-core build machine, one tile at a time, after the origin
move, the blockages and the pin-only LEF were added, ran beside a signoff
DRC run of two other tiles:

.. csv-table::
   :header-rows: 1

   "n", "Columns", "Seconds", "Milliseconds per column"
   "20", "27", "1.27", "47.1"
   "40", "47", "2.55", "54.3"
   "80", "87", "3.92", "45.0"
   "160", "167", "13.53", "81.0"
   "320", "327", "36.13", "110.5"

The first run of the same day, with k = 5 and before those changes, gave
1.81 s for 20 pixels and 30.06 s for 320 on an idle machine. About 1.5 s is
the fixed cost of drawing the leaves. Beyond n = 80 the time per column
grows with n, so the build is worse than linear in the column count. A
profiling run of the old n = 320 tile spent 3.9 s on drawing, 7.7 s in
``gds write`` and 16.1 s in ``lef write``, so the growth comes from Magic's
writers rather than from the tiler's own steps.
