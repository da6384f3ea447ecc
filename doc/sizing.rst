.. ===========================================================================
.. sizing.rst -- simulated trip ratios against eq. 1 and eq. 2
.. ===========================================================================

Sizing study: cell ratio and pull-up ratio
==========================================

Section 3 of *Low Power SRAM Design Using Block Partitioning* sizes the 6T
cell with two inequalities. Eq. 1 keeps the read disturb voltage at the
``0`` node below VTn, so that a read does not flip the cell. Eq. 2 makes the
access device strong enough to pull the ``1`` node below VTn against the
pull-up, so that a write succeeds. This study sweeps the pull-down and the
pull-up width of the schematic of ``cell6t_tile``, finds the ratios at which
read and write actually fail, and sets them against the bounds of the two
equations.

Unless a figure names another run, every figure below comes from ``bash
benches/sizing_study.sh`` (the recipe of ``make study``), started at 23:05
UTC on 2026-12-24 and finished after 139 s on 8 cores. Within that run the
bounds were taken from ``target/release/sirlay sizing doc/devices.csv`` at
23:08 UTC, on the device table that ``benches/devices_table.sh`` wrote from
``signoff sim signoff/sram.toml devices``. All corners are at 1.8 V. The
sweep data are in ``doc/sizing_study.csv``.

1 Equations
-----------

With N1 and N2 the pull-down, N3 and N4 the access and P5 and P6 the
pull-up devices, the equations read

.. math::

   \frac{(W/L)_3}{(W/L)_1} < \frac{2 (V_{DD} - 1.5 V_{Tn}) V_{Tn}}{(V_{DD} - 2 V_{Tn})^2}
   \qquad \text{(eq. 1)}

   \frac{(W/L)_5}{(W/L)_3} < \frac{\mu_n}{\mu_p} \,
   \frac{2 (V_{DD} - 1.5 V_{Tn}) V_{Tn}}{(V_{DD} + V_{Tp})^2}
   \qquad \text{(eq. 2)}

All ratios in this document are expressed as the cell ratio
(W/L)1/(W/L)3 for eq. 1 and the pull-up ratio (W/L)5/(W/L)3 for eq. 2. The
eq. 1 bound on the cell ratio is therefore the inverse of the right side of
eq. 1 and is a least value, while the eq. 2 bound is a largest value. Every
trip is divided by its bound, so a quotient above 1 means that the
simulated trip lies at a higher ratio than the equation.

VTp is negative, so the denominator of eq. 2 is (VDD - abs(VTp))^2. Eq. 1
takes the lower VTn of N1 and N3. Eq. 2 takes VTn of N3, abs(VTp) of P5 and
mu_n/mu_p as k'n/k'p. The square-law thresholds come from the
tangent of sqrt(Id) in saturation. Eq. 1 is also evaluated with the
constant-current threshold (100 nA times W/L at 50 mV drain voltage) as a
second bound. The drawn cell has N1 1.50/0.15 um, N3 1.00/0.15 um and P5
0.42/0.15 um, a cell ratio of 1.5 and a pull-up ratio of 0.42.

2 Method
--------

The testbenches ``benches/sizing_pd.sp`` and ``benches/sizing_pu.sp`` are
plain ngspice decks that hold the schematic cell with its three widths as
parameters, under the kit's combined model library at the process corner
and temperature. ``benches/sizing_study.py`` compares the models, lengths,
connections and default widths of both decks with ``cell6t_tile`` in
``views/spice/cell6t_tile.spice`` and stops on any difference. It writes one
copy of each deck per corner and runs the corners in parallel, one ngspice
thread each. The sweeps are listed in the following table.

.. list-table::
   :header-rows: 1

   * - sweep
     - swept width (um)
     - steps (um)
     - fixed widths (um)
   * - pull-down, N1 and N2
     - 0.420 to 1.500
     - 0.005
     - N3 1.00, P5 0.42
   * - pull-up, P5 and P6
     - 0.420, then 0.50 to 20.00
     - 0.25, then 0.005 inside the step where the write stops
     - N1 1.50, N3 1.00

At every pull-down width, the word line is ramped from 0 V to VDD in 2 us
with q low and both bit lines at VDD, and 1 us is left to settle. The
voltage of q at the end is the read disturb voltage, and the cell has
flipped in read if q ends above qb. The hold and read butterflies are then
taken exactly as in ``benches/butterfly.sp``, forcing one node through
1 mOhm from a swept source and recording the other, and ``sirlay snm``
reads them. At every pull-up width, the word line is ramped to VDD with bl
at 0 V and blb at VDD from the state with q high, and the cell is written
if q ends below qb.

The read disturb and the write are run as slow transients and not as DC
sweeps. A DC sweep of the free cell from the stored state jumped between
the two mirror states at single points at sf_cold and sf_hot, without any
warning from ngspice, whereas the transient follows the state.

A trip is the least swept width from which every wider point of the sweep
meets its criterion. A curve that crossed its limit more than once would
therefore be reported at its widest crossing, and the study would print a
note, which it did not. The trips are defined in the following table.

.. list-table::
   :header-rows: 1

   * - trip
     - the cell meets the criterion while
   * - read flip
     - the read SNM is above zero (a single crossing of the butterfly
       counts as zero)
   * - read SNM 90 mV
     - the read SNM is at least 90 mV, the limit of the read SNM row
   * - disturb at VTn
     - the read disturb voltage is at most the eq. 1 VTn, once with the
       square-law and once with the constant-current threshold
   * - write
     - the word-line write no longer flips the cell

The read SNM and the disturb voltage are interpolated linearly between the
two grid points around the limit. The read flip and the write are pass or
fail, and the first passing grid point is reported. The resolution is
0.005 in ratio throughout. Widths below 0.42 um are not allowed by the kit
(difftap.2), so a trip below that width is reported as not reached and is
never extrapolated.

The columns of ``doc/sizing_study.csv`` are listed in the following table.
A pull-down row leaves the write columns empty, and a pull-up row leaves the
read columns empty.

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - corner
     - sign-off corner name
   * - sweep
     - ``pulldown`` or ``pullup``
   * - width_um
     - swept width
   * - ratio
     - cell ratio (pull-down rows) or pull-up ratio (pull-up rows)
   * - hold_snm_mv, read_snm_mv
     - hold and read SNM from ``sirlay snm``
   * - disturb_mv
     - read disturb voltage, empty if the read flipped the cell
   * - read_flips
     - ``yes`` if the read flipped the cell
   * - write_flips
     - ``yes`` if the write flipped the cell
   * - write_wl_mv
     - word-line voltage at which q and qb crossed during the write

3 Checks
--------

The script stops when any check below fails. Each kind of figure is
compared with a second simulation of the same quantity, as given in the
following table.

.. list-table::
   :header-rows: 1

   * - figure
     - second simulation
     - result
     - tolerance
   * - read disturb voltage, every unflipped point
     - forced read curve (q recorded, qb swept) at the qb that the free cell
       settles to
     - largest difference 0.0003 mV (ff_hot, 0.625 um)
     - 1 mV
   * - read flip
     - read SNM of zero, at every point
     - neither occurs at any width or corner
     - one grid step
   * - read SNM, tt, pull-down 0.420 um
     - noise-source method, ``benches/snm_noise.sp`` with N1 and N2 at
       0.420 um
     - 133.02 mV against 132.94 mV
     - 5 mV or 2 percent
   * - write, every pull-up point
     - the same cell with the word line at VDD and bl ramped from VDD to
       0 V
     - same result at all 1161 points
     - same result
   * - write, tt, pull-up 0.420 um
     - ``benches/write_trip_dc.sp``, DC word-line sweep
     - write margin 833.72 mV against 834.17 mV
     - 1 mV
   * - eq. 1 and eq. 2 bounds
     - the same equations evaluated by the script from ``doc/devices.csv``
     - equal at all corners
     - last printed digit

The read SNM at the drawn width was also compared with the butterfly bench
on the schematic (``signoff sim signoff/sram.toml butterfly --schematic``
at 22:44 UTC on 2026-12-24). The two agree within 0.06 mV at tt, sf and fs.
At ss and ff they differ by up to 1.13 mV (ss_hot, 336.93 mV against
338.06 mV). The access devices are drawn at 1.00 um, exactly on the edge
between two model bins of the kit. Plain ngspice, as the study runs it,
takes the lower bin, while the sign-off runs ngspice in HSPICE mode
(``set ngbehavior=hsa``), which takes the upper one. The study deck at
ss_hot gives 338.06 mV in a folder whose ``.spiceinit`` sets that mode
(``ngspice -b`` at 23:00 UTC on 2026-12-24). The study keeps plain ngspice,
because the project's other standalone decks, which it uses as second
simulations, are written for it. At 0.42 um the study
gives the same read SNM as the planted fault ``pulldown_below_eq1`` on the
extracted tile at sf_hot and sf_cold (21.82 mV and 43.95 mV), and 81.63 mV
against 79.52 mV at ff_hot (the fault run at 22:24 UTC on 2026-12-24, given
in ``doc/cell6t.rst``).

The unit tests in ``benches/sizing_study.py`` run first in every study
(``python3 benches/sizing_study.py test``). They cover the size check
against the view, the parsing of the ngspice tables, ``sirlay snm``,
``sirlay sizing`` and the device table, the trip search on both sides of
each limit and in both senses, and both equations against values worked
out from the formulas.

4 Eq. 1, cell ratio
-------------------

The bounds of eq. 1 on the cell ratio are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - VTn, square law (mV)
     - bound
     - VTn, constant current (mV)
     - bound
   * - tt
     - 620.02
     - 0.2907
     - 680.88
     - 0.1811
   * - ss_cold
     - 704.57
     - 0.1459
     - 763.55
     - 0.0745
   * - ss_hot
     - 610.35
     - 0.3108
     - 669.94
     - 0.1987
   * - ff_cold
     - 636.81
     - 0.2575
     - 699.11
     - 0.1537
   * - ff_hot
     - 562.82
     - 0.4227
     - 616.83
     - 0.2972
   * - sf_cold
     - 615.02
     - 0.3010
     - 676.41
     - 0.1882
   * - sf_hot
     - 531.98
     - 0.5082
     - 588.64
     - 0.3592
   * - fs_cold
     - 722.65
     - 0.1216
     - 784.72
     - 0.0544
   * - fs_hot
     - 639.41
     - 0.2526
     - 697.20
     - 0.1564

The simulated trips are given in the following table, each with its
quotient over the eq. 1 bound of the same threshold. A trip below the
0.42 um width is entered as "< 0.42", and its quotient is then an upper
limit.

.. list-table::
   :header-rows: 1

   * - corner
     - disturb at VTn
     - quotient
     - disturb at VTn, constant current
     - quotient
     - read flip
     - quotient
     - read SNM 90 mV
     - quotient
   * - tt
     - < 0.42
     - < 1.45
     - < 0.42
     - < 2.32
     - < 0.42
     - < 1.45
     - < 0.42
     - < 1.45
   * - ss_cold
     - < 0.42
     - < 2.88
     - < 0.42
     - < 5.64
     - < 0.42
     - < 2.88
     - < 0.42
     - < 2.88
   * - ss_hot
     - < 0.42
     - < 1.35
     - < 0.42
     - < 2.11
     - < 0.42
     - < 1.35
     - < 0.42
     - < 1.35
   * - ff_cold
     - < 0.42
     - < 1.63
     - < 0.42
     - < 2.73
     - < 0.42
     - < 1.63
     - < 0.42
     - < 1.63
   * - ff_hot
     - 0.465
     - 1.10
     - < 0.42
     - < 1.41
     - < 0.42
     - < 0.99
     - 0.485
     - 1.15
   * - sf_cold
     - < 0.42
     - < 1.40
     - < 0.42
     - < 2.23
     - < 0.42
     - < 1.40
     - 0.539
     - 1.79
   * - sf_hot
     - 0.523
     - 1.03
     - 0.421
     - 1.17
     - < 0.42
     - < 0.83
     - 0.619
     - 1.22
   * - fs_cold
     - < 0.42
     - < 3.45
     - < 0.42
     - < 7.72
     - < 0.42
     - < 3.45
     - < 0.42
     - < 3.45
   * - fs_hot
     - < 0.42
     - < 1.66
     - < 0.42
     - < 2.68
     - < 0.42
     - < 1.66
     - < 0.42
     - < 1.66

Where a trip is not reached, the figures at the narrowest legal pull-down
(0.42 um, cell ratio 0.42) show how far the cell is from it. They are given
in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - read SNM (mV)
     - read disturb voltage (mV)
     - VTn, square law (mV)
   * - tt
     - 133.02
     - 550.92
     - 620.02
   * - ss_cold
     - 179.44
     - 531.45
     - 704.57
   * - ss_hot
     - 148.50
     - 563.13
     - 610.35
   * - ff_cold
     - 109.74
     - 556.80
     - 636.81
   * - ff_hot
     - 81.63
     - 580.85
     - 562.82
   * - sf_cold
     - 43.95
     - 552.67
     - 615.02
   * - sf_hot
     - 21.82
     - 589.54
     - 531.98
   * - fs_cold
     - 248.50
     - 526.21
     - 722.65
   * - fs_hot
     - 214.32
     - 551.44
     - 639.41

5 Eq. 2, pull-up ratio
----------------------

The bounds of eq. 2 on the pull-up ratio and the simulated write trips are
given in the following table. The trip is the least pull-up ratio at which
the write no longer flips the cell.

.. list-table::
   :header-rows: 1

   * - corner
     - VTn of N3 (mV)
     - abs(VTp) of P5 (mV)
     - mu_n/mu_p
     - bound
     - write trip
     - quotient
   * - tt
     - 629.57
     - 615.43
     - 4.1067
     - 3.1531
     - 6.690
     - 2.12
   * - ss_cold
     - 724.00
     - 843.78
     - 4.2893
     - 4.8500
     - 8.260
     - 1.70
   * - ss_hot
     - 620.70
     - 582.87
     - 3.6285
     - 2.6422
     - 5.540
     - 2.10
   * - ff_cold
     - 643.55
     - 653.60
     - 5.1249
     - 4.1893
     - 8.370
     - 2.00
   * - ff_hot
     - 573.71
     - 391.55
     - 4.5206
     - 2.4564
     - 6.280
     - 2.56
   * - sf_cold
     - 617.93
     - 916.66
     - 4.4802
     - 6.1955
     - 11.085
     - 1.79
   * - sf_hot
     - 531.98
     - 646.05
     - 3.9260
     - 3.1433
     - 7.075
     - 2.25
   * - fs_cold
     - 744.83
     - 599.53
     - 4.7997
     - 3.3874
     - 6.440
     - 1.90
   * - fs_hot
     - 658.25
     - 346.99
     - 4.1339
     - 2.0948
     - 4.765
     - 2.27

Near the trip the cell flips slowly, and at the last two to five flipping
widths of each corner q and qb cross only after the word line has reached
VDD. A settling time of 50 us in place of 1 us gave the same trips at tt
(6.690) and sf_cold (11.085), with the cell still holding q high at the
trip width at the end (``ngspice -b`` on copies of
``benches/sizing_pu.sp``, 23:14 UTC on 2026-12-24).

6 Agreement
-----------

The equations and the simulation disagree as follows.

* Eq. 2 is conservative at every corner. The write stops at pull-up ratios
  of 1.70 (ss_cold) to 2.56 (ff_hot) times the eq. 2 bound, because the
  write needs only to pull the ``1`` node below the trip point of the other
  inverter, well above VTn, and N4 helps by lifting the ``0`` node. The
  drawn pull-up ratio of 0.42 is 11 times below the lowest simulated trip
  (4.765 at fs_hot).
* Eq. 1 does not predict a read flip. No corner flips in read at any legal
  width, down to a cell ratio of 0.42, while the eq. 1 bound rises to
  0.4227 at ff_hot and 0.5082 at sf_hot. At sf_hot the flip therefore lies
  below 0.83 times the bound.
* Where the disturb criterion of eq. 1 can be tested, the equation is
  slightly optimistic. The disturb voltage reaches the square-law VTn at
  1.10 times the bound at ff_hot and 1.03 times at sf_hot, and the
  constant-current VTn at 1.17 times its bound at sf_hot. At the other
  corners the disturb voltage at 0.42 um stays 47 mV (ss_hot) to 196 mV
  (fs_cold) below the square-law VTn, which matches bounds that lie below
  the kit's minimum width.
* The 90 mV read SNM row, not eq. 1, limits the cell ratio. It is reached
  at 1.15 (ff_hot), 1.22 (sf_hot) and 1.79 (sf_cold) times the eq. 1 bound,
  so a cell sized to eq. 1 alone would fail that row at those three
  corners. The drawn cell ratio of 1.5 is 2.4 times the highest such trip
  (0.619 at sf_hot).
