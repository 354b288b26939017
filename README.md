# azurine-spot

azurine-spot is a library of hand-drawn analog leaf cells for SKY130 (sky130A, 1.8 V devices) and a tiler that assembles them into Hartmann-Shack spot-position detectors for 1 kHz ophthalmic adaptive-optics loops. The first release is one tiled 1-D winner-take-all detector with n = 20 pixels in k = 5 interleaved groups, after the analog centroid detector of *Hartmann-Shack sensor ASICs for real-time adaptive optics in biomedical physics* (section II.B.1).

Every layout is drawn by Magic Tcl procedures in `layout/`, every schematic is hand-written SPICE in `cells/`, and the reference manual is in `doc/`.

## Set-up and use

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | creates the Python environment `.venv`, draws every leaf cell (`build/mag`, `build/gds`, `build/lef`), builds the default detector `line_detector` from `config/line_detector.tcl` and the 21-input tile `n21_k5` (`build/tile`, `build/gds`, `build/lef`) and writes their schematics, copies the leaf schematics to `build/spice`, extracts the leaf layouts (`build/extracted`) and prints the hand analysis |
| `make test` | extracts the layouts if needed, runs the project's own tests (pytest and tcltest) and ends with a line `N passed, N failed` |

Other targets are `make mismatch` (the Pelgrom study, about 1 minute on 4 cores), `make wta_op` (operating points of `wta_element` at every corner), `make mirror_study` (the input-mirror sizing study, about 3 minutes on 4 cores), `make mirror_loop` (loop stability of the extracted input mirror), `make wta_loop` (loop gain and kick test of the drawn WTA element on its group net, about 25 minutes on 3 cores, which exits non-zero when a point is below 45 degrees or a kick is lost), `make wta_study` (the sizing study of the WTA element and the input mirror, about 15 minutes on 6 cores, and the full loop table of its choice with its kicks, about 30 minutes on 2 cores), `make tracks` (the drops along the group tracks of every built tile), `make tile_op` (the run times of the tile testbench on the extracted tile at tt: a power-up, an operating point by Newton's method, a DC continuation step and a 200 µs transient, about 5 minutes of one core), `make tile_settle` (the row 4 case on the extracted tile at tt, which exits non-zero when the row is missed, about 3 minutes of one core), `make noise` (the noise cross-check of one mirror stack and of the whole mirror), one characterisation target per leaf cell (`make photodiode`, `make output_load`, `make group_sink`, `make merge_switch`, `make bias_reference`, `make bias_decap`), `make bench-tiler` (the tiler's build time for n = 20 to 320, not run in CI) and `make signoff`. The rule script of the tile runs as `tclsh rules/check_tile.tcl build/tile/line_detector/line_detector.mag`.

## Tools

The build needs Magic, ngspice, Tcl with tcltest, Python 3.11 or newer, and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`). The Python packages NumPy, SciPy, Matplotlib and pytest are installed from PyPI into `.venv`, and every package named in the architecture is served, so no substitute is used.

Sign-off needs the `signoff` command of the machine, which judges the build against the locked limits in `signoff/line_detector.limits.toml`:

    signoff run signoff/line_detector.toml

Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, and the design is not signed off.

## Status

All eight leaf cells are drawn: the pixel column of `photodiode`, `input_mirror`, `wta_element` and `output_load` (82.3 um tall), and the periphery cells `group_sink`, `merge_switch`, `bias_reference` and `bias_decap`. Each cell and a strip of three abutted copies pass signoff's drc, lvs, pex and lef checks, and every cell meets its pitch row. Each cell is characterised at the five corners by `make CELL` (for example `make output_load`), and its table is in the reference manual. The `noise` bench meets row 5 at every corner. The `psrr` stretch row is measured and not met (18 dB to 20 dB against 40 dB), for the reasons given in the reference manual. The tiler builds the detector from a dict (`n 20 k 5 pitch 17.0 sink_current 1.5e-6`). It refuses a tile named after one of its own cells, adds merge switches on each branch of the star for long tiles, and accepts n only as far as the group tracks hold 0.3 mV between group nets in maximum mode (for example up to 84 pixels with k = 5). The tiles `line_detector` and `n21_k5` pass signoff's drc (with the density rules), lvs, pex and lef checks, with their interleave, light shield, substrate ring and dummy columns checked by the rule script, and their LEF has its origin at the lower left, routing blockages over the photodiodes and the analog rows, and pin directions, so that it can be placed as a macro. The WTA element is drawn as the sizing study chose it and holds at least 49.1 degrees of loop phase margin over the whole current range at the five corners. The tile testbench reaches the extracted tile's operating points by Newton's method without stepping and settles the row 4 case of the specification (five adjacent 1 nA pixels over 0.1 nA, moved by 7 pixels) at tt in 74.4 us (`make tile_settle`, outside CI). A spot that moves by one pixel, whose old winner keeps most of its current, settles more slowly and fails the 100 us of row 4. A spot that brings one `out` to rest at its Schmitt trigger's upper threshold leaves the output buffer's inverter between the rails, and the detector then fails the 30 uA of row 2 at ff, 125 C in centroid mode. The sign-off benches on the tile and two gaps in how signoff extracts and compares the photodiode are listed in `signoff/pending`.
