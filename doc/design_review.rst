Design review
=============

This table follows the findings of the review of the line detector
architecture (DR1 to DR7), of the review of the output buffer and the light
shield (DR8 and DR9), the cases of its second review (SR1 and SR2) and the
review of the tile and the WTA loop (DR10 to DR17).
Each row gives the failing case, the fix taken into the design, and the run
or test that covers it. Where the part is not built yet, the row names the
step of the order of work in which it will be, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - In maximum mode at ss, -40 °C a ``pfet_01v8`` output diode leaves the
       winner's ``d`` at or below the group net, M_F leaves saturation and
       three outputs read high.
     - M_S of ``wta_element`` is two fingers of 12/2 µm (24/2 µm, the
       WTA loop's choice, see DR10), which hold the group net at 0.441 V at
       ss, -40 °C (at most 0.5 V). The output mirror of
       ``output_load`` is ``pfet_01v8_lvt`` 4/1 µm, which leaves M_F
       (2/0.5 µm) at least 0.47 V. An 8/0.5 µm lvt copy was dropped because
       it leaks enough at ff and 125 °C to lift a loser to 0.43 V. Row 7
       counts losers above 0.3 V (``max_mode.loser_v``).
     - Done: ``make wta_op`` on the extracted element with the 4/1 µm diode
       at all five corners (see WTA element), run of 2026-12-20, and
       ``make output_load`` (see Output mirror and load), run of
       2026-12-19. Open: the ``max_mode`` bench (step 4).
   * - DR2
     - high
     - Row 3 sized for 95 % per sample passes 38 of 40 with probability 0.68,
       and the merge-switch chain and the group tracks add drops of
       1 mV or more between group nets.
     - Sizing for 99 % per sample: ``analysis/hand.py`` takes the budget to
       2.57 % per pixel with a 0.3 mV drop and 3 % resolution. The Pelgrom
       coefficients are measured first (nfet_01v8 5.44 mV µm, pfet_01v8
       8.25 mV µm, pfet_01v8_lvt 14.2 mV µm). M_S of 48 µm² (24/2 µm, set
       by the WTA loop, see DR10) takes 1.40 %, and the pixel 1.94 % with
       the input mirror pair.
       Each ``merge_switch`` is 100/0.15 µm, connected as a star on the
       middle group net, so the switches alone drop at most 0.133 mV at ss,
       125 °C. The tiler draws each group net as a 1.8 µm metal3 track
       with a metal4 twin, tapped through nine via1 and six via2 cuts.
     - Done: ``make mismatch`` (see Threshold mismatch), ``make hand`` with
       its tests, and ``make merge_switch`` on the extracted switch, run of
       2026-12-19 (0.173 mV with the switch's own wire resistance, from a
       resistance extraction outside signoff). ``make tracks`` on the built
       tile, with that wiring added to every switch, run of 2026-12-20 (see
       Line detector tile), gives at most 11.5 µV in centroid mode and
       145 µV to 296 µV in maximum mode between the winner and any other
       element, switches, tracks and vias together. Open: the ``resolution`` bench (step 4).
   * - DR3
     - high
     - A plain diode-connected input mirror large enough for row 3 settles
       too slowly for row 4.
     - ``input_mirror`` is a follower-driven mirror: two stacks of six
       0.42/10 µm ``pfet_01v8`` (pair sigma 1.35 % from the measured
       coefficient, 1.67 % per pixel with M_S), an ``nfet_01v8_lvt``
       follower of 4/0.5 µm biased from ``vbn``, and 80 fF on the input
       node. The sizing study gives it a rise of 24 µs and a fall of 38 µs at
       a 1 nA winner, against 56 µs to 100 µs for plain mirrors that match as
       well.
     - Done: ``make mirror_study`` (sizing table) and ``make mirror_loop`` on
       the extracted cell, whose least phase margin is 54.5° (ff, -40 °C,
       100 nA) from 0.1 nA to 100 nA at all five corners, runs of
       2026-12-20 with the corner headers that follow signoff's resistor
       and capacitor corners (see Input mirror). ``test_mirror.py`` checks the
       loop-gain method against a closed form. The WTA loop added a
       capacitor on the element's node ``a``, whose slew adds to the
       mirror's settling. The sizing study of the element and the mirror
       (``make wta_study``, 2026-12-20, see WTA element) keeps the mirror at
       gain 1 and settles the row 4 case of one group, mirror and element
       together with the outputs loaded, in 69.7 µs at tt and 83.0 µs at ss,
       -40 °C with the chosen element, which is now drawn. On the extracted
       tile at tt without mismatch, ``make tile_settle`` (2026-12-20)
       settles the row 4 case in 74.4 µs with the winners' ``out`` at
       1.692 V and the losers' at 5.6 mV (see Tile testbench).
       Open: row 4 over 40 samples at five corners, with the ``settle``
       bench (step 4).
   * - DR4
     - high
     - 12 µm photo regions at the 17 µm pitch leave 5.0 µm between deep
       n-wells, and the KLayout deck's dnwell.2 needs 6.3 µm. A lone leaf
       hides it.
     - Photo region at most 10.7 µm wide, DRC on a strip of three abutted
       columns.
     - Done: ``photodiode`` has a photo region of 10.7 µm by 16 µm, and
       signoff's DRC and LVS run on ``photodiode_strip`` and
       ``wta_element_strip``, three abutted columns each, and on the tile
       ``line_detector`` with its 22 abutted pixel and dummy columns
       (``signoff run signoff/line_detector.toml``, 2026-12-20, see Line
       detector tile). Tiles of n = 21, k = 5, of n = 2, k = 2 and of
       n = 9, k = 8 passed the same DRC and LVS in a run outside CI on the
       same day.
   * - DR5
     - high
     - About 290 mismatch, corner and fault runs with long transients would
       take hours of CI.
     - Row 6 quasi-static over 40 samples, the moving spot without
       mismatch, stepped stimuli as operating points, a run-time table.
     - Open: the run-time table (step 4). The CI time of each landing is
       printed by ``.ci/run``.
   * - DR6
     - medium
     - The kit gives a pfet in weak inversion about 0.41 x 2qI of white
       noise, so a 30 % check against sqrt(4qI) fails a correct circuit.
     - The hand value takes the coefficient from a single-device ``.noise``
       run at the drawn size and states the ratio to 2qI. One stack of the
       drawn mirror gives 0.391 x 2qI against 0.430 from 4kT γ gm, and the
       mirror reads 16.0 fA/√Hz at tt, 0.632 times sqrt(4qI).
     - Done: ``analysis/noise.py`` and ``test_mirror_noise.py`` in
       ``make test`` (both comparisons within 30 %), and the ``noise`` bench
       of row 5 on the extracted cell, 15.5 fA/√Hz to 43.6 fA/√Hz over the
       five corners against 60 (``signoff sim`` of each corner, 2026-12-19).
   * - DR7
     - medium
     - A limit of 0.0156 lies below equation 4's exact 0.015625, and 256
       backgrounds resolve only steps of 1/256.
     - 1024 fixed-seed backgrounds and a limit of 0.0273 (in the locked
       limits). The hand analysis prints equation 4 beside an exact
       enumeration of the winner patterns (16/1024 for n = 20, k = 5).
     - Done: equation 4 and its enumeration in ``make hand`` and its
       tests. Open: the ``background`` bench (step 5).
   * - DR8
     - high
     - A plain two-inverter buffer on ``out``. A spot centred at 10.5 ties
       two elements of group 3 at 0.75 µA each, so both ``out`` nodes sit at
       0.73 V to 0.78 V at ff and 125 °C, on the first inverter's threshold,
       where it draws about 6 µA, and two such buffers bring the detector
       above 30 µA.
     - The first stage of the buffer in ``output_load`` is a Schmitt trigger
       fed through one ``pfet_01v8`` 0.42/4 µm starving device on ``vsp``
       (0.1 µA). The inverter after it runs from ``VDDD`` and ``VSSD``.
     - Done: ``.venv/bin/python -m analysis.output_load`` on the extracted
       cell at all five corners, run of 2026-12-19, with ``out`` ramped from
       0 V to 1.8 V and back: thresholds of 0.557 V to 0.712 V (up) and
       0.377 V to 0.456 V (down). While ``y`` switches during a slow ramp
       the inverter draws up to 11.7 µA for 2.4 µs to 4.1 µs. Fails: with
       ``out`` resting at the upper threshold, ``y`` stays between the
       rails, and a spot placed so fails row 2 at ff, 125 °C. Open: the
       ``supply`` bench with the three spot positions (step 4).
   * - DR9
     - high
     - A full metal5 shield with openings over the photodiodes covers about
       91 % of a 70 µm tall, 561 µm wide tile, and the kit's m5.pd.1d allows
       at most 76 % on a finished tile (metal1 to metal4 at most 60 %).
     - The shield covers only the mirror and WTA rows of the pixel and dummy
       columns. The periphery and the output row stay open, and DRC of the
       tile runs the density rules.
     - Done: signoff's DRC of ``line_detector`` with ``density = true``
       (``signoff run signoff/line_detector.toml``, 2026-12-20) passes with
       densities of 4.5 % (li1), 6.6 % (metal1), 9.4 % (metal2), 14.2 %
       (metal3), 12.6 % (metal4) and 27.6 % (metal5), read from the density
       deck's log. Small tiles have less periphery around the same shield
       (metal5 at 16 % to 28 % for n = 2 to 21 in a run outside CI on the
       same day). The rule script checks the shield over every mirror and
       element (see Line detector tile).
   * - SR1
     - --
     - The outputs have no stated load. A pad or probe of 30 pF on an old
       winner's ``out`` takes 78.5 µs to fall to 0.3 V through the load at
       high resistance and 125 °C, so row 4 fails, and a 1 MΩ instrument
       holds a winner at 0.90 V, which never reads high. Benches with open
       outputs pass.
     - Each output is buffered inside ``output_load``: ``out`` carries the
       load and the buffer's gates alone, and a starved Schmitt trigger and
       an inverter on ``VDDD`` and ``VSSD`` drive ``bit`` into 10 pF. Every
       ``line_detector`` bench loads each ``bit`` with 10 pF.
     - Shown: ``make review`` (``analysis/review/output_load_fall.sp``, hh
       models at 125 °C) gives a load of 1.48 MΩ, the 78.5 µs fall and the
       0.90 V winner. Done: ``.venv/bin/python -m analysis.output_load`` on
       the extracted cell at all five corners, run of 2026-12-19 (see Output
       mirror and load): a load of 1.412 MΩ to 1.911 MΩ as ngspice
       simulates it, and 1.123 MΩ to 2.257 MΩ with the model's temperature
       coefficient of the body applied (ngspice drops it), a winner's
       ``out`` of 1.581 V to 1.739 V at 1.5 µA on the corrected load, and
       ``bit`` settled within 0.1 V of its rail 0.18 µs to 0.21 µs (rise)
       and 0.54 µs to 0.67 µs (fall) after ``out`` crosses 0.9 V, into
       10 pF. Open: the ``settle`` bench on the
       tile (pending row ``settle_time``).
   * - SR2
     - --
     - Nothing shields the nanoampere circuits from the spot. The n+ drain
       of M_S on ``a`` (3.48 µm² extracted) collects photocurrent, about
       2 % of a 10.7 µm by 17 µm photodiode's under equal light, and the
       benches inject current electrically.
     - The tiler covers the mirror and WTA rows of every pixel and dummy
       column with metal5 tied to ``VSS`` and keeps all metal at least 1 µm
       off the photo regions. The rule script checks both.
     - Done: the tile ``line_detector`` (``make``, 2026-12-20) has its
       shield from y = 22.94 µm to 56.94 µm over x = 187 µm to 561 µm, 1.85 µm
       below the photo regions, and ``tclsh rules/check_tile.tcl`` reports
       it clean. Its tests cover a shield missing over one element and metal
       at 1 µm less one grid unit from a photo region. The shield adds about
       4 fF from the mirror's MIM plate to ``VSS`` (10.9 fF against 6.9 fF of
       wiring on the follower's gate node in signoff's extraction).
   * - DR10
     - high
     - Four elements on one group net with a 1 nA winner: a 20 pA, 1 µs
       kick on the winner's ``a`` drives the operating point away, and the
       extracted tile's settle case collapsed 7.6 µs after the move. M_S's
       drain transcapacitance (about -57 fF at 1 nA) puts a
       right-half-plane zero in the loop of ``a`` and the group net, and the
       first review had checked only the input mirror's loop.
     - The element and the input mirror are chosen together by one sizing
       study judged on the loop gain. The choice (s24c90kp) has M_S of
       24/2 µm, a 3.5/3.5 µm ``nfet_01v8`` gate capacitor on ``a``, and a
       0.42/8 µm clamp on ``a`` whose gate follows the group net through a
       4/0.5 µm pfet follower in every element. The mirror is kept.
     - Done: ``make wta_loop`` on the drawn, extracted choice (``wta_element``
       redrawn on 2026-12-20, run of the same day,
       ``analysis/wta_loops/wta_loop_drawn.csv``): at least 49.1° (ff,
       -40 °C, maximum mode, 36 nA) from 0.1 nA to 36 nA in both modes at
       all five corners, and all 25 kicks held. ``test_wta_decision.py``
       reruns the drawn element at that point and holds it to 45° and to the
       table. The element before the redraw gave -79.2° to -61.7° and lost
       all 25 kicks in the same run. ``make hand`` models the loop within
       0.9° and a factor of 1.11 of the simulation at tt, 36 nA (see WTA
       element, Hand model). The row 4 case on the extracted tile at tt,
       which had collapsed, settles in 74.4 µs (``make tile_settle``,
       2026-12-20, see Tile testbench). Open: row 4 over 40 samples at all
       five corners, with the ``settle`` bench (step 4).
   * - DR11
     - high
     - The run-time plan counted about 180 tile runs where the benches need
       about 290, the measured settle transients would take 17,000 s to
       24,000 s of one core, and the operating points with five bright
       pixels failed gmin stepping.
     - About 6,000 s of one core for every tile bench, settled states as DC
       sweeps with continuation, transients well under a minute, every bench
       timed before it enters CI.
     - Done at tt on the extracted tile with the drawn element
       (``make tile_op``, 2026-12-20, see Tile testbench): every operating
       point is found by Newton's method from the nodesets of a 150 µs
       power-up, with gmin stepping, source stepping and the transient
       operating point shut off. One operating point from scratch takes
       76.5 s of one core, a DC continuation step 7.9 s and a 200 µs
       transient 84.0 s. Why ngspice's stepping failed (a zero-area
       perimeter junction, the Schmitt triggers' folds under the header's
       gmin of 1e-15 S, and false solutions past the ``res_xhigh_po``
       body's limit) is written there. Open: the run-time table of every
       bench at its slowest corner (step 4). The from-scratch state is
       about four times the 20 s a run that the budget allows, and the
       transient is longer than a minute, so neither fits the budget yet.
   * - DR12
     - high
     - A capacitor on ``a`` sized for the margin at 36 nA makes a 1 nA winner
       take about 250 µs to move, and a mirror gain of 10 breaks the
       mirror's margin and the group net's ceiling.
     - One study of the element and the mirror with the mirror's margin, the
       group net at ss, -40 °C, row 4, the row 6 motion lag and row 3 as its
       criteria. Halving M_S's area halves the capacitor, and the clamp cuts
       the winner's swing to about 0.3 V.
     - Done: ``make wta_study``, run of 2026-12-20
       (``analysis/wta_sizing.csv``, eight candidates). The choice keeps the
       mirror at 54.5°, the group net at 0.441 V, row 4 at 69.7 µs (tt) and
       83.0 µs (ss, -40 °C), a motion lag of 41.8 µs and a pixel sigma of
       1.99 %. 200 fF on the drawn M_S takes 221 µs and 256 µs, and a
       mirror gain of 2 leaves the element 33.5°.
   * - DR13
     - medium
     - A filtered M_S gate (-32° with 100 MΩ, a 272 µs lag with 1 GΩ) and a
       smaller M_S alone (-30° at 36 nA, 3.1 % per pixel) cannot fix the
       loop.
     - Dropped as candidates on their own. The study reshapes M_S with the
       capacitor: 24/2 µm has a third of the drawn M_S's transcapacitance
       at 36 nA and keeps the pixel sigma at 1.99 % against 2.57 %.
     - The sizing table (see WTA element, Sizing study). The filtered gate
       was not run again.
   * - DR14
     - medium
     - The kick test's verdict depended on the time step: the same element
       left its operating point after 0.11 µs at a 2 ns maximum step and
       held until about 5 µs at 0.5 µs.
     - Stability is judged by the loop gain, and every kick test runs with a
       maximum step of 1 ns.
     - Done: ``make wta_loop`` on the element before the redraw, the
       choice's loop table and ``make wta_loop`` on the drawn choice, runs of
       2026-12-20 (1 ns steps, 25 kicks each). Not run: the kick at 0.1 nA
       in maximum mode, which would take about 2,400 s of one core.
   * - DR15
     - high
     - A tile dict named ``output_load.tcl`` (or ``sink_tap.tcl``) built
       with exit 0, replaced the leaf's GDS and LEF that signoff reads, and
       its schematic instantiated itself.
     - The dict check refuses every leaf, strip and tap-cell name, in any
       case, every name in the kit's ``sky130_`` names, and any name that is
       not a plain identifier, on one line that
       names the key ``name``. The tiler checks the dict again and, before
       it saves anything, refuses a tile named after a cell it drew or one
       that uses a cell the check does not know (see Line detector tile).
     - Done: ``tests/cases/tile_dict.test`` (every leaf, strip and tap name
       refused, the list held to the Makefile's leaves),
       ``tests/cases/tile.test`` (the tiler run on ``output_load.tcl`` and
       on ``sink_tap.tcl`` exits 1 on one line and writes nothing, its own
       guard refuses with the dict check's lists emptied, and the cells that
       a tile writes beside itself are exactly the known ones) and
       ``tests/cases/netlist.test`` (the writer refuses the same names).
   * - DR16
     - medium
     - The dict accepted n up to 400, but the maximum-mode drop between group
       nets was 305 µV at n = 40, k = 5 and 1.0 mV at n = 320 (ss, 125 °C)
       against 300 µV, and k = 8 failed at n = 20 (523 µV). The track
       analysis read only the default dict.
     - The tiler draws one to four merge switches on each branch of the star,
       placed in rounds, and bounds n for each k where the drop, with the
       switches' own wiring, passes the budget (k = 5 up to 84 pixels, k = 2
       up to the tiler's cap of 400, k = 8 up to 15). The tiler writes the
       dict into the layout, and ``make tracks`` reads it from every tile it
       is given.
     - Done: ``make tracks`` on ``line_detector`` (one switch on each branch)
       and ``n21_k5`` (two), run of 2026-12-20, at most 296 µV and 196 µV,
       ``tests/cases/test_span.py``
       (the largest tile of every switch count holds 0.3 mV at every corner)
       and ``tests/cases/tile_dict.test`` (one pixel more is refused). The
       spans themselves come from a bisection outside CI on the same day
       (see Line detector tile, Longer tiles).
   * - DR17
     - medium
     - The tile's LEF had ORIGIN 2.3 2.3: OpenROAD applied it and a GDS merge
       in the flow's style did not, so the merged tile landed 2.3 µm off,
       with routed metal over its own (shorts). Nothing blocked routing over
       the photodiodes (19 µm² of metal4 routed over them), and every pin
       was INOUT.
     - The tiler moves the finished cell so that its lower left is at (0, 0)
       before it writes any view. The LEF is written pin-only with routing
       blockages on li1 and metal1 to metal5 over the array above the output
       row, the decap and the reference, and ``bit`` and ``out`` are outputs,
       ``ibias`` and ``vr`` inputs.
     - Done: ``tests/cases/test_tile_lef.py`` on both built LEFs (origin,
       size, every pin's place and direction, every photo region with 1 µm
       and every mirror and WTA leaf under obstructions on every layer). The
       LEF placed and routed in OpenROAD outside CI on 2026-12-20 had no
       violation and no metal over the photo regions (see Line detector
       tile, Macro).

Corrections
-----------

The review of the output buffer and the light shield gave 175 µm of
``res_xhigh_po_0p35`` as 1.00 MΩ at tt and 0.88 MΩ at ff and 125 °C. The
1.00 MΩ came from the plain ngspice library, which uses the drawn width and
does not move the resistor with the process corner. With the models that
signoff simulates, the strip has an effective width of 0.271 µm, so 175 µm
is 1.29 MΩ at tt, 1.10 MΩ at the low and 1.48 MΩ at the high resistance
corner, and 0.87 MΩ at ff and 125 °C once the model's temperature
coefficient of the body is applied (see Output mirror and load).
