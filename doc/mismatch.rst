Threshold mismatch
==================

The spot detector's mirrors carry currents of 1 nA to 10 nA, where the
devices are in weak inversion and the current error of a matched pair is set
by threshold mismatch. This section gives the Pelgrom coefficient of ``nfet_01v8``,
``pfet_01v8`` and ``pfet_01v8_lvt`` as drawn by the PDK's mismatch models in
ngspice, together with the current mismatch that follows from it at 1 nA and
10 nA. The coefficients are quoted in the pair convention,
sigma(delta-VGS) = A / sqrt(W L), with A in mV µm and W, L in µm.

Both sources compared here are the same model library. The comparison
therefore checks how ngspice draws and applies the kit's mismatch terms, and
how a threshold shift turns into a gate-voltage offset in weak inversion. It
says nothing about silicon.

Method
------

Testbench
~~~~~~~~~

Every pair consists of two diode-connected devices, each forced by its own
current source. The body is tied to the source, the NMOS source is at 0 V and
the PMOS source at 1.8 V. The offset of the pair is the difference of the two
gate-source voltages at equal drain current, which is the input-referred
offset of the pair. The temperature is 27 °C and ``gmin`` is lowered to 1e-15 S
so that its leakage is negligible against the 1 nA bias.

All current sources are scaled by one control voltage, and four operating
points are solved per run: the nominal current, the nominal current ±1 %, and
ten times the nominal current. The ±1 % points give gm/ID of each device as
ln(1.01/0.99) divided by the change of VGS. Because the device is
diode-connected, this value includes the small drain-conductance term. The
tenfold point is used only for the check in `Offset and bias current`_.

The geometries are W/L = 1/1, 2/2, 5/5 and 10/10 µm for every device, and in
addition 4/18 µm for ``pfet_01v8``, which is the shape of the long input
mirror devices.

Samples and seeds
~~~~~~~~~~~~~~~~~

A mismatch sample is drawn as in sign-off, with the ``tt_mm`` section of the
combined SKY130 model library and ``.option seed=N``. The ``AGAUSS`` call sits
inside each device subcircuit, so every instance receives its own draw. One
run per seed therefore holds an independent pair for every device, geometry
and current, and the 1 nA and 10 nA pairs are separate instances. Seeds 1 to
40 give 40 samples per point.

Each run is placed in its own folder with the kit's ngspice initialization
(``ngbehavior=hsa`` and ``ng_nomodcheck``) and ``num_threads=1``. Note that the
sequence of draws for a given seed depends on the compatibility mode. In a
trial run without ``ngbehavior=hsa`` the same seed gave the same first draw
but different later ones, so a sample is reproduced only with the same
initialization. The script repeats seed 1 and stops unless the repeat is
identical to the first run. It also stops if two seeds or two pairs in one run
give the same offset.

Kit prediction
~~~~~~~~~~~~~~

The matching constants ``sw_mm_vth0_sky130_fd_pr__<device>`` are read from the
global parameters of the combined model library, and the ``delvto``
expression from the device subcircuit. The script evaluates ``delvto`` with
the random draw set to 0, 1 and 2, and takes the slope as the sigma of one
device's threshold shift. This includes the geometry factors that the
subcircuit applies. For ``nfet_01v8`` the whole threshold term, mismatch
included, is multiplied by a factor that depends on W and L, while the PMOS
subcircuits add the mismatch term without a factor. The pair sigma is the
single-device sigma times sqrt(2). With ``mismatch_factor`` and
``MC_MM_SWITCH`` at 1, the constants give:

=================  ==========  ==============================
Device             Constant    Pair A at 10/10 µm (mV µm)
=================  ==========  ==============================
``nfet_01v8``      3.356e-3    4.69 (6.40 at 1/1 µm)
``pfet_01v8``      5.856e-3    8.28
``pfet_01v8_lvt``  1.089e-2    15.40
=================  ==========  ==============================

For ``nfet_01v8`` the kit's pair sigma does not follow a single coefficient.
Multiplied by sqrt(W L) it is 6.40, 5.35, 4.84 and 4.69 mV µm at 1/1, 2/2,
5/5 and 10/10 µm, against 4.75 mV µm for the bare constant.

Fit
~~~

The sampling error of a sigma from n = 40 samples is sigma / sqrt(2 (n - 1)),
which is 11.3 %. The coefficient is fitted by weighted least squares with
these errors taken from the fitted line, which reduces to the weighted mean of
sigma sqrt(W L) over the points. The error of A is A / sqrt(2 sum(n - 1)). The
fit is made at 1 nA, at 10 nA and over both currents together, which is valid
because the pairs at the two currents are independent instances. The same fit
applied to the kit's predicted sigmas gives the kit coefficient of the table
below.

Results
-------

Points
~~~~~~

Sigma is the standard deviation of delta-VGS over the 40 samples. The current
mismatch follows as sigma(delta-I/I) = (gm/ID) sigma(delta-VGS) for a pair,
and that value divided by sqrt(2) for one device.

===============  =======  =====  =======  =======  ======  ======  ======  ======
Device           W/L      I      Sigma    Kit      Ratio   gm/ID   Pair    Single
                 (µm)     (nA)   (mV)     (mV)             (1/V)   (%)     (%)
===============  =======  =====  =======  =======  ======  ======  ======  ======
nfet_01v8            1/1      1    7.672    6.398    1.20    28.3   21.73   15.36
nfet_01v8            1/1     10    6.717    6.398    1.05    25.9   17.37   12.28
nfet_01v8            2/2      1    2.868    2.677    1.07    26.4    7.57    5.35
nfet_01v8            2/2     10    2.794    2.677    1.04    25.0    6.99    4.94
nfet_01v8            5/5      1    0.867    0.968    0.90    26.4    2.29    1.62
nfet_01v8            5/5     10    0.862    0.968    0.89    25.0    2.16    1.53
nfet_01v8          10/10      1    0.419    0.469    0.89    26.5    1.11    0.79
nfet_01v8          10/10     10    0.497    0.469    1.06    25.1    1.25    0.88
pfet_01v8            1/1      1    7.244    8.282    0.87    21.7   15.71   11.11
pfet_01v8            1/1     10    8.571    8.282    1.03    17.5   14.98   10.60
pfet_01v8            2/2      1    3.884    4.141    0.94    21.3    8.28    5.86
pfet_01v8            2/2     10    3.547    4.141    0.86    17.5    6.21    4.39
pfet_01v8            5/5      1    2.011    1.656    1.21    20.7    4.16    2.94
pfet_01v8            5/5     10    1.505    1.656    0.91    17.3    2.60    1.84
pfet_01v8          10/10      1    0.937    0.828    1.13    20.3    1.90    1.35
pfet_01v8          10/10     10    0.903    0.828    1.09    17.4    1.57    1.11
pfet_01v8           4/18      1    0.937    0.976    0.96    17.8    1.67    1.18
pfet_01v8           4/18     10    0.937    0.976    0.96    17.2    1.61    1.14
pfet_01v8_lvt        1/1      1   16.050   15.401    1.04    24.3   38.99   27.57
pfet_01v8_lvt        1/1     10   13.772   15.401    0.89    20.1   27.66   19.56
pfet_01v8_lvt        2/2      1    7.139    7.700    0.93    23.6   16.83   11.90
pfet_01v8_lvt        2/2     10    5.976    7.700    0.78    19.9   11.86    8.39
pfet_01v8_lvt        5/5      1    3.335    3.080    1.08    23.2    7.73    5.47
pfet_01v8_lvt        5/5     10    2.695    3.080    0.87    19.7    5.31    3.76
pfet_01v8_lvt      10/10      1    1.341    1.540    0.87    23.2    3.11    2.20
pfet_01v8_lvt      10/10     10    1.396    1.540    0.91    19.8    2.76    1.95
===============  =======  =====  =======  =======  ======  ======  ======  ======

Coefficients
~~~~~~~~~~~~

The errors are one standard deviation from the sampling error alone. The
reduced chi-square of the pooled fit shows how well a single coefficient
describes the points.

=================  ============  ============  ============  =========  ========  ============
Device             A at 1 nA     A at 10 nA    A pooled      Chi2/dof   Kit A     Ratio
                   (mV µm)       (mV µm)       (mV µm)       (pooled)   (mV µm)   (pooled/kit)
=================  ============  ============  ============  =========  ========  ============
``nfet_01v8``      5.48 ± 0.31   5.40 ± 0.31   5.44 ± 0.22   4.1        5.32      1.02 ± 0.04
``pfet_01v8``      8.48 ± 0.43   8.03 ± 0.41   8.25 ± 0.30   1.1        8.28      1.00 ± 0.04
``pfet_01v8_lvt``  15.10 ± 0.86  13.29 ± 0.75  14.20 ± 0.57  0.9        15.40     0.92 ± 0.04
=================  ============  ============  ============  =========  ========  ============

The gm/ID of the 10/10 µm devices at 10 nA, which the hand analysis uses, is
25.1 /V for ``nfet_01v8``, 17.4 /V for ``pfet_01v8`` and 19.8 /V for
``pfet_01v8_lvt``.

Comparison with the kit
~~~~~~~~~~~~~~~~~~~~~~~

Point by point, the measured sigmas agree with the kit's prediction within
the sampling error. The sum of squared deviations in units of the 11.3 %
sampling error is 25.6 for the 26 points (6.8 for 8 points of ``nfet_01v8``,
9.7 for 10 points of ``pfet_01v8`` and 9.1 for 8 points of
``pfet_01v8_lvt``). The largest single deviation is 2.0 sampling errors.

The fitted coefficient of ``pfet_01v8`` matches the kit (ratio 1.00 ± 0.04)
and that of ``nfet_01v8`` is 2 % above it (1.02 ± 0.04). The coefficient of
``pfet_01v8_lvt`` is 8 % below the kit (0.92 ± 0.04, 2.1 errors), and the
10 nA fit alone is 14 % below (2.8 errors). The tenfold check below shows that
the offset of one pair changes by at most 2 % between a current and ten times
that current, so the low 10 nA value is attributed to the sampling scatter of
the independent 10 nA pairs rather than to a current dependence. A larger
sample, which was not run, would be needed to settle the difference.

A single coefficient does not describe ``nfet_01v8`` (reduced chi-square 4.1
pooled, 6.8 at 1 nA). This follows from the kit's geometry factor, and the
measured points follow the kit's trend from 6.40 mV µm at 1/1 µm down to
4.69 mV µm at 10/10 µm. The pooled value of 5.44 mV µm is therefore 12 % to
16 % high for devices of 25 µm² and above, and 15 % low at 1 µm². For a given
NMOS geometry, the kit sigma of the points table is the better estimate.

Offset and bias current
~~~~~~~~~~~~~~~~~~~~~~~

For the same pairs driven at ten times their current, the regression of the
tenfold offset on the nominal offset has a slope between 0.9997 and 1.0044
for ``nfet_01v8`` and ``pfet_01v8``, and between 0.980 and 1.005 for
``pfet_01v8_lvt``. In weak inversion the offset is thus the threshold
mismatch, independent of current, while the current mismatch falls with
gm/ID as the device moves toward moderate inversion.

Reproduction
------------

The numbers of this section were produced on 2026-12-19 by ``make
mismatch`` (``.venv/bin/python -m analysis.mismatch``), run from the
repository root with ``PDK_ROOT`` set, using ngspice-45. A second run of the
same target wrote identical CSV files. The
script makes 41 ngspice runs (seeds 1 to 40 and the repeat of seed 1), at
most four at once, and took 69 s of wall time on four cores. It writes the
points to ``analysis/mismatch_points.csv`` and the pooled coefficients, the
kit coefficient and gm/ID at 10 nA to ``analysis/pelgrom.csv``, and prints both
tables. Any failed ngspice run, unparsed output line, missing kit parameter
or non-finite result stops the script with a non-zero exit status.
