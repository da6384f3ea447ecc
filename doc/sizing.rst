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
benches/sizing_study.sh`` (the recipe of ``make study``, started as
``taskset -c 0-3 make study``) on commit ``c326df4``, started at 02:42 UTC
on 2026-12-25 and finished after 293 s on 4 cores. Within that run the
bounds were taken from ``target/release/sirlay sizing doc/devices.csv`` at
02:47 UTC, on the device table that ``make devices`` (``bash
benches/devices_table.sh``, which runs ``signoff sim signoff/sram.toml
devices``) wrote at 02:42 UTC on the same commit. The device table and the
sweep data in ``doc/sizing_study.csv`` were committed as ``c2543e6``. All
corners are at 1.8 V.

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
second bound. The drawn cell has N1 1.62/0.15 um, N3 1.08/0.15 um and P5
0.42/0.15 um, a cell ratio of 1.5 and a pull-up ratio of 0.389.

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
     - 0.420 to 1.620
     - 0.005
     - N3 1.08, P5 0.42
   * - pull-up, P5 and P6
     - 0.420, then 0.50 to 20.00
     - 0.25, then 0.005 inside the step where the write stops
     - N1 1.62, N3 1.08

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
fail, and the first passing grid point is reported. The 5 nm grid is a
step of 0.0046 in both ratios, because the access device is 1.08 um wide.
Widths below 0.42 um are not allowed by the kit (difftap.2), so a trip
below that width is reported as not reached and is never extrapolated.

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
     - largest difference 0.0003 mV (ff_hot, 0.675 um)
     - 1 mV
   * - read flip
     - read SNM of zero, at every point
     - neither occurs at any width or corner
     - one grid step
   * - read SNM, tt, pull-down 0.420 um
     - noise-source method, ``benches/snm_noise.sp`` with N1 and N2 at
       0.420 um
     - 117.99 mV against 117.94 mV
     - 5 mV or 2 percent
   * - write, every pull-up point
     - the same cell with the word line at VDD and bl ramped from VDD to
       0 V
     - same result at all 1161 points
     - same result
   * - write, tt, pull-up 0.420 um
     - ``benches/write_trip_dc.sp``, DC word-line sweep
     - write margin 849.90 mV against 849.27 mV
     - 1 mV
   * - eq. 1 and eq. 2 bounds
     - the same equations evaluated by the script from ``doc/devices.csv``
     - equal at all corners
     - last printed digit

N1 and N2 are drawn at 1.62 um, inside the 1.26 um to 1.68 um model bin of
the kit, and N3 and N4 at 1.08 um, inside the 1.00 um to 1.26 um bin. Plain
ngspice, as the study runs it, and the HSPICE mode of the sign-off (``set
ngbehavior=hsa``) therefore take the same bins for the drawn cell. The read
SNM at the drawn width was compared with the butterfly bench on the
schematic (``signoff sim signoff/sram.toml butterfly --schematic -j 4`` at
02:47 UTC on 2026-12-25, commit ``c2543e6``). The two agree within 0.05 mV
at all nine corners, and the largest difference is at sf_cold (315.43 mV
in the study against 315.38 mV).

At 0.42 um the study gives the read SNM of the planted fault
``pulldown_below_eq1`` on the extracted tile within 0.10 mV at every
corner, with 4.82 mV at sf_hot, 27.34 mV at sf_cold and 64.26 mV against
64.23 mV at ff_hot (the fault run of ``signoff run signoff/sram.toml`` at
02:48 UTC on 2026-12-25, given in ``doc/cell6t.rst``). Note that 0.42 um
lies on the edge between the 0.39 um to 0.42 um and the 0.42 um to 0.52 um
bins, and the two simulators still agree there.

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
     - 618.97
     - 0.2928
     - 679.40
     - 0.1835
   * - ss_cold
     - 702.27
     - 0.1491
     - 761.30
     - 0.0768
   * - ss_hot
     - 609.36
     - 0.3129
     - 668.15
     - 0.2017
   * - ff_cold
     - 636.05
     - 0.2590
     - 698.10
     - 0.1551
   * - ff_hot
     - 561.37
     - 0.4265
     - 615.16
     - 0.3007
   * - sf_cold
     - 614.97
     - 0.3011
     - 676.25
     - 0.1885
   * - sf_hot
     - 531.74
     - 0.5089
     - 588.37
     - 0.3598
   * - fs_cold
     - 719.88
     - 0.1252
     - 781.82
     - 0.0570
   * - fs_hot
     - 636.97
     - 0.2572
     - 694.16
     - 0.1609

The planted fault ``pulldown_below_eq1`` draws N1 and N2 at 0.42 um, a
cell ratio of 0.389 (0.42/1.08). This is below the square-law eq. 1 bound
at sf_hot (0.5089) and at ff_hot (0.4265), so the fault breaks eq. 1 at
both corners. At sf_cold the bound is 0.3011 and eq. 1 still holds,
although the read SNM of the fault falls to 27.34 mV there.

The simulated trips are given in the following table, each with its
quotient over the eq. 1 bound of the same threshold. A trip below the
0.42 um width is entered as "< 0.39", and its quotient is then an upper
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
     - < 0.39
     - < 1.33
     - < 0.39
     - < 2.12
     - < 0.39
     - < 1.33
     - < 0.39
     - < 1.33
   * - ss_cold
     - < 0.39
     - < 2.61
     - < 0.39
     - < 5.06
     - < 0.39
     - < 2.61
     - < 0.39
     - < 2.61
   * - ss_hot
     - < 0.39
     - < 1.24
     - < 0.39
     - < 1.93
     - < 0.39
     - < 1.24
     - < 0.39
     - < 1.24
   * - ff_cold
     - < 0.39
     - < 1.50
     - < 0.39
     - < 2.51
     - < 0.39
     - < 1.50
     - < 0.39
     - < 1.50
   * - ff_hot
     - 0.505
     - 1.18
     - < 0.39
     - < 1.29
     - < 0.39
     - < 0.91
     - 0.513
     - 1.20
   * - sf_cold
     - < 0.39
     - < 1.29
     - < 0.39
     - < 2.06
     - < 0.39
     - < 1.29
     - 0.542
     - 1.80
   * - sf_hot
     - 0.529
     - 1.04
     - 0.434
     - 1.21
     - < 0.39
     - < 0.76
     - 0.623
     - 1.22
   * - fs_cold
     - < 0.39
     - < 3.11
     - < 0.39
     - < 6.83
     - < 0.39
     - < 3.11
     - < 0.39
     - < 3.11
   * - fs_hot
     - < 0.39
     - < 1.51
     - < 0.39
     - < 2.42
     - < 0.39
     - < 1.51
     - < 0.39
     - < 1.51

Where a trip is not reached, the figures at the narrowest legal pull-down
(0.42 um, cell ratio 0.389) show how far the cell is from it. They are
given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - read SNM (mV)
     - read disturb voltage (mV)
     - VTn, square law (mV)
   * - tt
     - 117.99
     - 573.56
     - 618.97
   * - ss_cold
     - 167.24
     - 550.92
     - 702.27
   * - ss_hot
     - 135.90
     - 583.07
     - 609.36
   * - ff_cold
     - 93.61
     - 580.72
     - 636.05
   * - ff_hot
     - 64.26
     - 607.95
     - 561.37
   * - sf_cold
     - 27.34
     - 577.44
     - 614.97
   * - sf_hot
     - 4.82
     - 627.27
     - 531.74
   * - fs_cold
     - 235.99
     - 547.92
     - 719.88
   * - fs_hot
     - 200.77
     - 574.10
     - 636.97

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
     - 626.96
     - 615.43
     - 4.1686
     - 3.2020
     - 6.736
     - 2.10
   * - ss_cold
     - 719.06
     - 843.78
     - 4.3294
     - 4.9124
     - 8.356
     - 1.70
   * - ss_hot
     - 617.69
     - 582.87
     - 3.7121
     - 2.7039
     - 5.565
     - 2.06
   * - ff_cold
     - 641.72
     - 653.60
     - 5.1687
     - 4.2270
     - 8.403
     - 1.99
   * - ff_hot
     - 571.04
     - 391.55
     - 4.5451
     - 2.4687
     - 6.324
     - 2.56
   * - sf_cold
     - 616.82
     - 916.66
     - 4.5221
     - 6.2541
     - 11.148
     - 1.78
   * - sf_hot
     - 531.74
     - 646.05
     - 3.9839
     - 3.1893
     - 7.102
     - 2.23
   * - fs_cold
     - 739.30
     - 599.53
     - 4.8474
     - 3.4369
     - 6.509
     - 1.89
   * - fs_hot
     - 653.61
     - 346.99
     - 4.1998
     - 2.1312
     - 4.806
     - 2.25

Near the trip the cell flips slowly, and at the last one to six flipping
widths of each corner q and qb cross only after the word line has reached
VDD. A settling time of 50 us in place of 1 us gave the same trips at tt
(6.736, 7.275 um) and sf_cold (11.148, 12.040 um), with the cell still
holding q high at the trip width at the end (``ngspice -b`` on copies of
the study's corner decks of ``benches/sizing_pu.sp``, 02:50 UTC on
2026-12-25).

6 Agreement
-----------

The equations and the simulation disagree as follows.

* Eq. 2 is conservative at every corner. The write stops at pull-up ratios
  of 1.70 (ss_cold) to 2.56 (ff_hot) times the eq. 2 bound, because the
  write needs only to pull the ``1`` node below the trip point of the other
  inverter, well above VTn, and N4 helps by lifting the ``0`` node. The
  drawn pull-up ratio of 0.389 is 12 times below the lowest simulated trip
  (4.806 at fs_hot).
* Eq. 1 does not predict a read flip. No corner flips in read at any legal
  width, down to a cell ratio of 0.389, while the eq. 1 bound rises to
  0.4265 at ff_hot and 0.5089 at sf_hot. At sf_hot the flip therefore lies
  below 0.76 times the bound.
* Where the disturb criterion of eq. 1 can be tested, the equation is
  slightly optimistic. The disturb voltage reaches the square-law VTn at
  1.18 times the bound at ff_hot and 1.04 times at sf_hot, and the
  constant-current VTn at 1.21 times its bound at sf_hot. At the other
  corners the disturb voltage at 0.42 um stays 26 mV (ss_hot) to 172 mV
  (fs_cold) below the square-law VTn, which matches bounds that lie below
  the kit's minimum width.
* The 90 mV read SNM row, not eq. 1, limits the cell ratio. It is reached
  at 1.20 (ff_hot), 1.22 (sf_hot) and 1.80 (sf_cold) times the eq. 1 bound,
  so a cell sized to eq. 1 alone would fail that row at those three
  corners. The drawn cell ratio of 1.5 is 2.4 times the highest such trip
  (0.623 at sf_hot).
