Tile testbench
==============

The tile testbench places the extracted ``line_detector`` in a frame of
sources and loads and solves it at one corner. ``analysis/tile_bench.py``
writes the frame and times its runs (``make tile_op``), and
``analysis/tile_settle.py`` runs the row 4 case with it
(``make tile_settle``). Both targets extract the tile first
(``build/extracted/line_detector.spice``) and run outside CI.

Frame
-----

The extracted netlist is flat, with the schematic's port order, and its
internal nets keep the names of the tile schematic (``pd8``, ``a8``,
``sink3``, ``vsp``). The frame writes the body at the top level of the deck,
so that it can reach the photodiode cathodes. It uses no net inside a leaf.

.. csv-table::
   :header-rows: 1

   "Net", "Source or load"
   "``VDD``", "1.8 V source ``vdd``"
   "``VDDD``", "1.8 V source ``vddd``, so that the buffers' current is read apart from ``VDD``"
   "``VSS``, ``VSSD``", "0 V sources"
   "``ibias``", "1.5 µA from ``iref``, fed from a 1.8 V supply of its own (``vbias``)"
   "``vr``", "0 V in centroid mode, 1.8 V in maximum mode"
   "``pd0`` to ``pd19``", "the photocurrent, a current source from the cathode to ``VSS``"
   "``bit0`` to ``bit19``", "10 pF to ground"

Magic writes each photodiode junction with its area only (see Photodiode),
so the frame gives every extracted junction, the dummy columns' included,
the drawn perimeter of 53.4 µm. The junction then leaks 34.6 fA at 0.35 V
and 27 °C, against the 34 fA that Photodiode gives for the drawn junction. A second ps2dn junction with zero area
and the perimeter, placed beside the extracted one, can't be used. The kit's
diode scales its series resistance by the area, and with zero area ngspice's
junction carries no current at all and needs gmin stepping even alone with a
voltage source (``tests/cases/test_tile_bench.py`` runs it). On the tile
such junctions gave NaN on every node at the first gmin step.

Every deck sets ``.option gminsteps=0 srcsteps=0`` and deselects ngspice's
transient operating point (``optran 1 0 0 0 10u 0``), so an operating point
is found by Newton's method or the run fails. A run fails as well when ngspice
notes that it started gmin stepping, source stepping or the transient
operating point, when a node lies more than 0.1 V beyond a rail, when a value
is not finite, or when an ``out`` waveform leaves the rails by more than
0.1 V.

Reaching an operating point
---------------------------

A bench reaches its state as the silicon does, by powering up. The power-up
run raises every source (the supplies, ``ibias`` and the photocurrents) from
zero to its value in 2 µs and runs for 150 µs with gear integration and
steps of at most 0.5 µs. At t = 0 every source is zero and no device
carries current, so the all-zero state is the exact operating point there.
The run starts from it with ``uic``, because Newton's method does not find
it while every conductance sits at gmin. Every node voltage at the end of
the power-up, less the devices' own internal nodes, is written as a
``.nodeset``, and the operating point is found from these by Newton's
method. A transient of the bench starts from that operating point, which
ngspice finds again from the same nodesets, and never with ``uic``.

With the spot on pixels 8 to 12 at tt (1 nA over 0.1 nA, centroid mode)
this gives the winners' ``out`` at 1.692 V and the losers' at 5.6 mV, every
``bit`` at its rail and 21.14 µA from ``VDD``. The same circuit solved from
scratch with ngspice's own dynamic gmin stepping (29 s) gives the same
state, within 0.16 mV on every one of the 4,300 values printed. A solution
of Newton's method balances the current at every node to ngspice's tolerances, which the
end of a transient operating point does not, and two independent ways to it
finding the same state show that it is the physical one.

A DC continuation from such an operating point, a sweep of a control source
that adds to some photocurrents, converged by Newton's method at each of its
ten steps in ``make tile_op``, where the five spot pixels rise by 10 % and
no ``out`` crosses a threshold of its Schmitt trigger. A change of winner
crosses one (see Why stepping failed), so it is made in a transient.

Run times
---------

``make tile_op`` runs each stage once with the spot on pixels 8 to 12, on
the extracted tile with the drawn WTA element (s24c90kp), at tt, with one
thread. The table is ``analysis/tile_op.csv`` from the run of 2026-12-20.

.. csv-table::
   :header-rows: 1

   "Run", "Wall", "CPU"
   "power-up, 150 µs", "62.9 s", "62.5 s"
   "operating point by Newton from the power-up's end", "13.6 s", "13.5 s"
   "operating point from scratch (power-up and Newton)", "76.5 s", "76.1 s"
   "one continuation step (a DC sweep of the five spot pixels by 10 % in 10 steps, less its first point)", "7.9 s", "7.9 s"
   "200 µs transient (the row 4 move)", "84.0 s", "84.0 s"

The machine was shared with other runs, and an earlier run of
``analysis/tile_bench.py`` on the same day gave figures up to a quarter
apart (55.7 s, 14.6 s, 9.8 s and 94.3 s). ngspice's dynamic gmin stepping from scratch took 29 s
on the same deck (see Why stepping failed), so the power-up is the dearer
way, and the one that needs no stepping.

A continuation step costs about half an operating point from nodesets and
a tenth of one from scratch, so a bench that needs many operating points of
one spot should take them as steps of one DC sweep. A change of winner costs
a transient.

Row 4
-----

The spot on pixels 8 to 12, one pixel in each group, moves by 7 pixels to
pixels 15 to 19 at 10 µs, in an edge of 10 ns. The transient runs for
200 µs, or 400 µs if an output is still outside its band at the end. The
settling time is the last time after the move at which a winner's ``out``
is below 1.2 V or a loser's above 0.3 V. The corner is tt without mismatch.
The table is ``analysis/tile_settle.csv`` from ``make tile_settle`` of
2026-12-20.

.. csv-table::
   :header-rows: 1

   "Figure", "Result", "Row 4"
   "settling time", "74.4 µs", "at most 100 µs"
   "lowest winner ``out`` at the end", "1.692 V", "at least 1.2 V"
   "highest loser ``out`` at the end", "5.6 mV", "at most 0.3 V"
   "``VDD`` and ``VDDD`` before the move", "21.14 µA", ""
   "``VDD`` and ``VDDD`` at the end", "21.14 µA", ""
   "``ibias``", "1.5 µA", ""
   "stepping in any operating point", "none", ""

A spot that moves by one pixel, whose old winner keeps most of its current,
settles more slowly and fails the 100 µs of row 4.

``make tile_settle`` exits non-zero when a figure misses its limit, when
the operating point before the move does not hold the spot's winners at
1.2 V or more and every other ``out`` at 0.3 V or less, or when a run
needed stepping. ``VDDD`` carries 23 pA of the 21.14 µA at rest. The sizing study's one-group
bench gave 69.7 µs at tt (see WTA element, Sizing study), and the tile with
its five groups, tracks and bias takes 4.7 µs longer. The run is one sample
at one corner, where the sign-off row takes 40 samples.

Why stepping failed
-------------------

The failures were reproduced and taken apart on 2026-12-20 at tt, with the
spot on pixels 8 to 12, first on the tile with the WTA element as drawn
before the sizing study's choice and then on the redrawn tile. The probes
were one-off decks of the frame with ngspice's stepping switched on, off or
traced (``set ngdebug``), and with the transient operating point deselected
so that a failed run printed its last node voltages.

- A zero-area perimeter junction beside each photodiode put NaN on every
  node at the first step of dynamic gmin stepping (1 mS), and true gmin and
  source stepping failed after it. With the perimeter on the extracted
  junction the NaN was gone.
- With the perimeter fixed, dynamic gmin stepping on the earlier tile
  stopped at a diagonal conductance of 4.18 nS. Held at 4.3 nS
  (``gshunt``), the state had every ``a`` between 0.92 V and 0.98 V, the
  losers' ``out`` at 0.42 V and their Schmitt triggers' ``y`` low, that is
  on the branch of a high ``out`` and at the lower threshold (0.425 V at
  tt). A smaller conductance makes these triggers switch, where their
  hysteresis folds the path of solutions, and the stepping can't
  follow it. With the triggers' two feedback devices removed from the same
  deck, dynamic gmin stepping completed in 47 s. With all inputs equal
  (0.1 nA) it completed in 23 s on the same tile.
- Newton's method from scratch did not converge in 100 or 1,000
  iterations. Its iterates sent the inner nodes of the mirror stacks and of
  the Schmitt triggers to hundreds and thousands of volts. Once a load
  string's iterate passes about 150 V on one strip, the body resistance of
  ``res_xhigh_po`` turns negative, because the kit multiplies it by
  1.1228 - 0.1228 √(1 + (0.0605 V)²), with V the body's voltage in volts
  for the 11.89 µm strip. ngspice then reports overflow in the body's
  source. Linear resistors in place of the strips did not make
  Newton's method converge either.
- Source stepping failed on the earlier tile with the spot and with equal
  inputs. On the redrawn tile it failed with the spot and, with equal inputs,
  completed in 70 s at a false solution with ``out3`` at -2,934 V and 1.6 mA
  from ``VDD``. That is about 154 V on each strip, just past the voltage
  where the body resistance crosses zero. The physical check refuses such a
  state.
- A DC continuation from equal inputs fails at the first step. With equal
  inputs each group shares its sink current four ways, which puts every
  ``out`` at 0.71 V to 0.72 V, above the upper threshold, and every ``bit``
  high. Near such a tie the WTA's gain is very large. On the earlier tile,
  raising the five spot pixels by 0.45 pA moved their ``out`` to 1.107 V and
  the others' to 0.572 V, and the next step of 0.45 pA failed in Newton's
  method. The losers' triggers are the only parts that change branch on the
  way, so the failure is read as their fold, which was not traced further.
  On the redrawn tile the first step of 45 pA failed the same way.
- The kit header's ``.option gmin=1e-15`` matters for the fold. On the
  earlier tile with the spot and the perimeter fixed, ngspice's default of
  1 pS in parallel with every junction let dynamic gmin stepping complete in
  25 s, at the physical state (winners' ``out`` at 1.694 V, losers' below
  1 mV). The reason was not traced. The frame keeps the header's 1e-15 S,
  because it needs no stepping.
- On the redrawn tile, ngspice's dynamic gmin stepping from scratch
  completes in 29 s with the spot and with equal inputs. It was not tried at
  other corners or inputs.

The zero-area junction and the runaway of Newton's iterates concern the
kit's models and ngspice. The folds come from the design, whose hysteresis
is intended (see Output load), and on the earlier tile the header's gmin
decided whether ngspice's stepping passed them. A transient follows a trigger through its
switching, which a continuation of DC solutions can't, so the frame reaches
its states by a power-up and changes a winner in a transient.

Limits of these results
-----------------------

- Only tt was run. The power-up of 150 µs suffices where every winner wins
  within it. A slower case (smaller photocurrents, colder corners) may need
  a longer one, and the checks refuse a non-physical end state but not one
  in which an output still sits inside the hysteresis band.
- The state of the spot was compared once with ngspice's gmin stepping. A
  run of the bench does not repeat that comparison.
- A DC continuation can't change the winner. The sweep, resolution and
  motion benches of rows 3 and 6 must move their winners in transients.
- The row 4 run is one sample without mismatch. Sign-off takes 40 samples
  with mismatch.

``tests/cases/test_tile_bench.py`` tests the frame, the physical check, the
stepping notes, the reader of the power-up's last point and the settling
judge on small inputs, each just inside and just past its limits, and runs
the zero-area junction. It runs no tile.
