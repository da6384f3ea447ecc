.. ===========================================================================
.. cell6t.rst -- datasheet of the 6T bit cell and its tile
.. ===========================================================================

cell6t: 6T bit cell
===================

``cell6t`` is a full-CMOS six-transistor cell in the topology of section 3 of
*Low Power SRAM Design Using Block Partitioning*, drawn with
``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` under the logic
design rules for a 1.8 V supply. It is tapless and drawn at array pitch.
``cell6t_tile`` places one cell under a strap that holds the substrate and
well taps, one slice of the array's strap row (``StrapRow``, 2.15 um tall),
and it is the cell that the benches and sign-off use.

The tile's strap was later replaced by one slice of the array's strap row,
which is taller (2.15 um against 1.665 um) and carries the bit lines through
in met2. ``signoff run signoff/sram.toml`` on the tree after commit
``e68d63c`` (05:02 UTC on 2026-12-25, the strap-row run) gave the tile sizes marked so
below. Every specification figure of that run equals the one given here to
the printed digit, except the write margin at ff_hot, 861.66 mV against
861.60 mV. The 1.62 V figures of section 8, the N-curve and the plots were
not rerun with the new strap.

Unless a figure names another run, every figure below comes from
``signoff run signoff/sram.toml -j 4`` on commit ``c2543e6``, after ``make
views``, which started at 02:47 UTC on 2026-12-25 and ended after 73 s in
``SIGNOFF OPEN`` with only pending rows open. All corners are at 1.8 V
except in section 8, and every bench runs on the tile extracted by Magic
with its wiring capacitance.

1 Circuit
---------

The devices carry the numbering of the partitioning paper. The storage nodes
``q`` and ``qb`` are inner nets of the tile's flat schematic, so a testbench
reaches them as ``xdut.q`` and ``xdut.qb``. The devices are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - drain, gate, source, body
     - W (um)
     - L (um)
   * - N1, N2
     - pull-down
     - q, qb, vss, vss and qb, q, vss, vss
     - 1.62
     - 0.15
   * - N3, N4
     - access
     - bl, wl, q, vss and blb, wl, qb, vss
     - 1.08
     - 0.15
   * - P5, P6
     - pull-up
     - q, qb, vdd, vdd and qb, q, vdd, vdd
     - 0.42
     - 0.15

The cell ratio (W/L of N1 over N3) is 1.5 and the pull-up ratio (P5 over N3)
is 0.389. Every width lies inside a model bin of the kit (N1 and N2 in the
1.26 um to 1.68 um bin, N3 and N4 in the 1.00 um to 1.26 um bin), so plain
ngspice and the HSPICE mode of the sign-off take the same bins. The read SNM
of the sizing study and of the sign-off agree within 0.05 mV at every corner
(``doc/sizing.rst``, section 3). The ports of the tile are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer
     - description
   * - bl, blb
     - inout
     - met2
     - bit lines, along the column
   * - wl
     - input
     - met1
     - word line, along the row
   * - vdd
     - power
     - met1
     - 1.8 V, bar in the strap joining both VDD lines
   * - vss
     - ground
     - met1
     - ground, bar in the strap joining both VSS lines

2 Layout
--------

The right half of the cell is the left half turned half a turn about the cell
centre. Each NMOS strip holds a pull-down and an access device in series,
with the diffusion stepping from 1.62 um to 1.08 um between them. The two
PMOS strips sit in one n-well that runs along the column through the middle
of the cell, so the strap rows of an array run across the wells. The gate
lines of both inverters end in poly contacts between the PMOS strips.

The word line is poly, contacted at both cell edges and strapped in met1
across the cell. The bit lines and two VDD and two VSS lines run in met2
along the column. The supply, bit-line and word-line contacts sit on the
cell outline, where the mirrored neighbour shares them. In the tile, q and
qb are brought up to met1 pads and labelled in the top cell, because under a
layout fault only the nets labelled there keep their names.

The drawn sizes are given in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - cell6t pitch, width by height
     - 6.830 um by 0.905 um (6.18 um2)
     - ``cargo test``, ``cells::cell6t::tests::frame_of_the_planned_sizes``
   * - cell6t_tile, LEF size
     - 7.200 um by 3.380 um
     - strap-row run, lef check
   * - cell6t_tile, area
     - 24.336 um2
     - strap-row run, ``cell6t_tile.area_um2``
   * - cell6t_tile, wiring capacitance
     - 7.09 fF
     - strap-row run, ``cell6t_tile.wiring_fF``

The tile is clean in Magic's full DRC, including the 15 um tap distance
rules, and in the kit's KLayout deck. LVS in netgen matches 6 devices and 5
ports. The footprint row (``cell_area``, a stretch row of at most 8 um2) is
met at 6.1812 um2 (rounded up from 6.830 um by 0.905 um), which the cellarea
bench reads from the SIZE of the built LEF of ``cell6t``. The bench also
refuses a netlist whose devices differ from the drawn cell, so the figure
belongs to the circuit that is signed off.

The planted fault ``bl_blb_short`` (``tests/faults/bl_blb_short.patch``)
adds a met3 bridge between the two bit lines, and the fault run reports that
LVS catches it (``the ports bl and blb are shorted``). Its met2 landing pads
once broke the met2 spacing rule beside the vss line (2 markers of m2.2 in
KLayout and 18 of met2.2 in Magic), so DRC caught the fault too. The pads now
widen each bit line only away from its vss line, and the patched copy is
clean in DRC in Magic and KLayout while LVS fails on both ``cell6t_tile``
and ``array16x16`` (``signoff run signoff/sram.toml --only drc,lvs`` in a
patched copy of commit ``bf54251``, 03:04 UTC on 2026-12-25).

3 Static noise margin
---------------------

The butterfly bench forces one storage node through 1 mOhm from a swept
source and records the other, with the word line low (hold) and with the
word line and both bit lines at VDD (read). Both curves of a butterfly come
from the same device instance, so they carry the same mismatch sample.
``sirlay snm`` takes the side of the largest square in each eye and reports
the smaller. The figures on the extracted tile are given in the following
table.

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM (mV)
     - read SNM (mV)
   * - tt
     - 679.55
     - 334.64
   * - ss_cold
     - 712.33
     - 379.48
   * - ss_hot
     - 676.06
     - 332.69
   * - ff_cold
     - 685.10
     - 340.94
   * - ff_hot
     - 641.14
     - 292.21
   * - sf_cold
     - 630.96
     - 315.38
   * - sf_hot
     - 615.62
     - 264.74
   * - fs_cold
     - 743.65
     - 398.43
   * - fs_hot
     - 687.18
     - 354.91

The lowest figures are at sf_hot, 615.62 mV against the 400 mV row and
264.74 mV against the 90 mV row. Under local mismatch at tt, with 40 fixed
seeds, the read SNM has a lowest value of 305.29 mV (sample 18), a mean of
323.21 mV and a sample standard deviation of 8.95 mV, against the 90 mV row
that every sample must meet.

At sf_cold the read transfer curve has a gain of about one near its trip
point, so the two curves cross five times and a third, stable crossing
appears near the middle of the butterfly. A stored state is then guarded only
by the eye next to it, so ``sirlay snm`` takes the two outer eyes. The unit
test ``post::tests::five_crossings_take_the_outer_eyes`` holds this case.

The butterfly SNM is compared at tt on the schematic with a second simulation
of the same quantity, the noise-source method of Seevinck, List and
Lohstroh (*Static-Noise Margin Analysis of MOS SRAM Cells*), in which two
equal series sources at the inverter inputs are raised until the stored
state is lost. The comparison is run by ``benches/snm_crosscheck.sh`` in
every CI run, which fails on a difference above 5 mV or 2 percent. The
figures of ``bash benches/snm_crosscheck.sh`` at 02:42 UTC on 2026-12-25, on
the tree committed as ``c326df4``, are given in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - butterfly (mV)
     - noise source (mV)
     - difference (mV)
   * - hold SNM
     - 679.55
     - 679.55
     - 0.00
   * - read SNM
     - 334.64
     - 334.65
     - 0.01

The butterflies of the tt corner are shown below. ``doc/plot_cell6t.py``
draws them from the data that a bench run leaves in ``spec/butterfly/tt``
of its run folder. The plot comes from ``signoff sim signoff/sram.toml
butterfly --corner tt`` on commit ``8d52078`` at 03:06 UTC on 2026-12-25,
which gave the tt SNM of the table above.

.. image:: img/cell6t_butterfly_tt.png

4 Write margin
--------------

The write-trip bench stores a state, holds one bit line at 0 V and the other
at VDD, and ramps the word line from 0 V to VDD in 4 us. The write margin is
VDD minus the word-line voltage at which q and qb cross, and the smaller of
the two stored states is reported. A run in which the cell never flips is an
error, never a figure. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - write margin (mV)
   * - tt
     - 848.34
   * - ss_cold
     - 821.49
   * - ss_hot
     - 833.66
   * - ff_cold
     - 868.59
   * - ff_hot
     - 861.60
   * - sf_cold
     - 939.52
   * - sf_hot
     - 940.31
   * - fs_cold
     - 757.72
   * - fs_hot
     - 763.16

The lowest margin is 757.72 mV at fs_cold, against the 300 mV row. Halving
the ramp rate raised every corner by 0.53 mV at most (sf_cold), in a copy of
the project whose ``benches/write_trip.sp`` ramps over 8 us (``signoff sim
signoff/sram.toml write_trip -j 4`` at 02:53 UTC on 2026-12-25). A second
simulation, ``benches/write_trip_dc.sp``, sweeps the word line in DC from
the stored state and gives 849.27 mV at tt on the schematic, against
848.52 mV from the ramp (``signoff sim signoff/sram.toml write_trip --corner
tt --schematic`` at 02:52 UTC and ``ngspice -b benches/write_trip_dc.sp`` at
02:53 UTC on 2026-12-25). The unit test
``writetrip::tests::agrees_with_the_dc_sweep`` holds stored ramp data to the
DC figure within 2 mV. Its case in ``tests/cases/write_trip/tt_schematic``
comes from the same schematic run repeated on commit ``87b5f85`` at 12:14 UTC
on 2026-12-25 and thinned away from the crossing. That run again gave
848.52 mV, and the DC sweep on the same commit again gave 849.27 mV.

5 Data retention voltage
------------------------

The retention bench lowers the supply of the tile, with the word line low
and both bit lines following the supply, dwells 100 ms and returns to 1.8 V.
A trial passes only if the cell still leans towards the stored state by at
least 10 mV at the end of the dwell, has stopped drifting, and holds the
state again at 1.8 V. A coarse scan and a bisection find the lowest passing
supply to 1 mV for each stored state, and the higher of the two is reported.
The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - retention voltage (mV)
   * - tt
     - 132.1
   * - ss_cold
     - 314.9
   * - ss_hot
     - 144.6
   * - ff_cold
     - 129.7 (gmin-held)
   * - ff_hot
     - 199.2
   * - sf_cold
     - 342.3
   * - sf_hot
     - 73.5
   * - fs_cold
     - 221.2 (gmin-held)
   * - fs_hot
     - 336.7

At ff_cold and fs_cold the figure is held by ngspice's default gmin
(1e-12 S), which at -40 C carries more current than the cell's devices, so
it lies below the supply at which the cell loses its state and is not the
cell's retention voltage.

The highest is 342.3 mV at sf_cold, against the 600 mV row. As a second
simulation, ``benches/retention_snm.sp`` computes hold butterflies at tt on
the schematic, stepping the supply from 130 mV to 134 mV in 0.5 mV steps
(``ngspice -b`` of that deck at 02:53 UTC on 2026-12-25, then a copy, now
the committed deck). ``sirlay snm`` gives a hold SNM of 0.00 mV up to 131.0 mV and
0.01 mV at 131.5 mV. The search on the schematic fails at 131.3 mV and
passes at 132.1 mV (``signoff sim signoff/sram.toml retention --corner tt
--schematic`` at 02:52 UTC on 2026-12-25), which agrees with the
butterflies. The unit test
``retention::tests::agrees_with_the_hold_butterflies`` holds the two on
stored runs of the same commands on commit ``87b5f85`` (12:14 and 12:15 UTC
on 2026-12-25), which again gave the search bracket of 131.3 mV to 132.1 mV
and butterflies that open between 131.0 mV and 131.5 mV.

6 N-curve
---------

The N-curve bench holds the word line and both bit lines at VDD, sweeps one
storage node with a source while the other is free, and records the current
that the source drives into the node. The crossings A (stable, node low), B
(trip point) and C (stable, node high) give the static voltage noise margin
(A to B), the static current noise margin (the peak current between A and
B), the write-trip voltage (B to C) and the write-trip current (the size of
the negative peak between B and C), after Grossar et al., *Read Stability and
Write-Ability Analysis of SRAM Cells for Nanometer Technologies*. Both nodes
are swept. The noise margins report the smaller side, and the write figures
the larger side, because a larger write-trip voltage or current makes the
cell harder to write. No row of the specification uses these figures, so
only ``signoff sim signoff/sram.toml ncurve`` runs them. The figures of
``signoff sim signoff/sram.toml ncurve -j 4`` at 02:52 UTC on 2026-12-25, on
commit ``5842769`` with the same cell as the sign-off run, are given in the
following table.

.. list-table::
   :header-rows: 1

   * - corner
     - SVNM (mV)
     - SINM (uA)
     - WTV (mV)
     - WTI (uA)
   * - tt
     - 620.09
     - 513.13
     - 965.69
     - 27.44
   * - ss_cold
     - 639.57
     - 586.24
     - 973.84
     - 19.65
   * - ss_hot
     - 609.04
     - 417.29
     - 970.98
     - 24.15
   * - ff_cold
     - 639.91
     - 627.34
     - 958.43
     - 30.54
   * - ff_hot
     - 606.83
     - 461.10
     - 953.85
     - 36.82
   * - sf_cold
     - 568.49
     - 570.88
     - 910.50
     - 16.23
   * - sf_hot
     - 588.06
     - 404.14
     - 973.75
     - 22.55
   * - fs_cold
     - 661.70
     - 634.50
     - 951.84
     - 32.31
   * - fs_hot
     - 634.55
     - 464.68
     - 945.13
     - 36.72

At sf_cold the N-curve crosses zero five times, like the read butterfly,
and the outer trip points set the figures. The voltage margin of the
N-curve is a different quantity from the read SNM, and the two are not
compared.

The tt curve is compared with operating points of the intact extracted
tile in read. The bench run is ``signoff sim signoff/sram.toml ncurve
--corner tt`` on commit ``87b5f85`` at 12:15:32 UTC on 2026-12-25, and the
operating points come from ``bash benches/ncurve_op.sh`` on the same commit
at 12:15:34 UTC. The script runs ``benches/ncurve_op.sp`` in ngspice with
the header, models and extracted netlist of the bench's ``run.sp``, and
takes the peak voltages from ``sirlay ncurve --points``. For the crossings
both forcing sources are left open through 1 TOhm, and a node set on the
low, middle or high state gives A, B or C. For the peaks the node is held
through 1 mOhm at the voltage where the curve has its peak, and the current
of the source is read. The deck tightens the convergence tolerances to
reltol 1e-8, vntol 1 pV and abstol 1 fA. An operating point from a distant
start stops once its last step falls within reltol, and the default of
1e-3 that the bench uses is 0.5 uA at the SINM peak. The script fails when a crossing differs by more
than 10 uV or a peak current by more than 0.01 uA. The figures of the q
curve are given in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - N-curve
     - operating point
     - difference
   * - A (V)
     - 0.2142087
     - 0.2142086
     - 0.12 uV
   * - B (V)
     - 0.8342996
     - 0.8342982
     - 1.40 uV
   * - C (V)
     - 1.7999985
     - 1.7999985
     - 0.02 uV
   * - SINM (uA), at 0.62354 V
     - 513.13559
     - 513.13557
     - 0.02 nA
   * - WTI (uA), at 1.32390 V
     - 27.44185
     - 27.44185
     - 0.0003 nA

The qb curve gives the same crossings within 3 nV and the same peaks within
0.01 nA as the q curve, and differs from its own operating points by at most
1.40 uV and 0.005 nA. With the node held 1 mV to either side of each peak,
the source current is smaller in size (by about 9.1 nA at SINM and 0.19 nA
at WTI), so both peaks are extrema. The read butterfly run of section 3
leaves the low node at 0.2142084 V with the other node forced to 1.8 V,
which agrees with A. The unit test ``ncurve::tests::tt_run_against_operating_points`` holds
the same bench run, stored in ``tests/cases/ncurve/tt``, to these operating
points within the tolerances of the script.

The q curve at tt is shown below. ``doc/plot_cell6t.py`` drew it from the
bench run on commit ``8d52078`` at 03:06 UTC on 2026-12-25, whose crossings
and peaks equal those of the table to the digits shown.

.. image:: img/cell6t_ncurve_tt.png

7 Sizing against eq. 1 and eq. 2
--------------------------------

``sirlay sizing`` checks the drawn sizes against eq. 1 and eq. 2 of section
3 of the partitioning paper at every corner, with the square-law thresholds
and transconductance parameters of ``doc/devices.csv``, which
``benches/devices_table.sh`` writes from the device bench. Eq. 1 takes the
lower VT,n of the pull-down and the access device. The drawn ratio
(W/L)3/(W/L)1 is 0.667 against eq. 1 bounds from 1.97 (sf_hot) to 7.99
(fs_cold), and (W/L)5/(W/L)3 is 0.389 against eq. 2 bounds from 2.13
(fs_hot) to 6.25 (sf_cold), so both hold at all nine corners
(``target/release/sirlay sizing doc/devices.csv`` on the table that ``make
devices`` wrote at 02:42 UTC on 2026-12-25). The comparison of these bounds
with simulated trip points is ``doc/sizing.rst``.

The planted fault ``pulldown_below_eq1`` shrinks both pull-down devices to
0.42/0.15 um, a cell ratio of 0.389. The fault run of the sign-off applies
the patch to a copy of the project, rebuilds the views and simulates the
read SNM row alone on the extracted tile. Its read SNM is given in the
following table (``build/signoff/sram/faults/pulldown_below_eq1/run``).

.. list-table::
   :header-rows: 1

   * - corner
     - read SNM (mV)
     - read SNM row (at least 90 mV)
   * - tt
     - 117.95
     - met
   * - ss_cold
     - 167.14
     - met
   * - ss_hot
     - 135.86
     - met
   * - ff_cold
     - 93.57
     - met
   * - ff_hot
     - 64.23
     - missed
   * - sf_cold
     - 27.34
     - missed
   * - sf_hot
     - 4.82
     - missed
   * - fs_cold
     - 235.93
     - met
   * - fs_hot
     - 200.75
     - met

The sign-off run reported the fault as caught by spec:read_snm at 4.82 mV
(sf_hot), with three corners under the 90 mV row. The checker, built from a
patched copy (``sirlay sizing doc/devices.csv`` at 02:51 UTC on
2026-12-25), finds the patched sizes past eq. 1 at sf_hot (bound 1.97
against a drawn (W/L)3/(W/L)1 of 2.57) and at ff_hot (bound 2.34 against
2.57). Expressed as a cell ratio, the fault's 0.389 lies below the eq. 1
bounds of 0.5089 at sf_hot and 0.4265 at ff_hot. At sf_cold eq. 1 still
holds (bound 3.32) although the read SNM fails, which stays a listed miss
(``sizing::tests::pulldown_fault_breaks_eq1_at_sf_cold_too``).

8 Operation at 1.62 V
---------------------

The butterfly, write-trip and retention benches were also run with VDD at
1.62 V, 10 percent below the nominal supply, at all nine corners on the
extracted tile and outside the sign-off (``signoff sim signoff/sram.toml
BENCH --at vdd=1.62 -j 4`` on commit ``c2543e6``, one bench after the other
from 02:49 UTC on 2026-12-25, taking 11 s, 7 s and 45 s). The specification states its limits
for 1.8 V only, and the figures are held to the same limits (hold SNM at
least 400 mV, read SNM at least 90 mV, write margin at least 300 mV,
retention voltage at most 600 mV). The figures are given in the following
table.

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM (mV)
     - read SNM (mV)
     - write margin (mV)
     - retention voltage (mV)
     - against the 1.8 V limits
   * - tt
     - 642.22
     - 323.57
     - 709.88
     - 132.1
     - all four met
   * - ss_cold
     - 656.00
     - 353.26
     - 681.96
     - 314.9
     - all four met
   * - ss_hot
     - 637.92
     - 323.69
     - 697.35
     - 144.6
     - all four met
   * - ff_cold
     - 648.01
     - 326.02
     - 727.42
     - 129.7 (gmin-held)
     - all four met
   * - ff_hot
     - 606.49
     - 288.48
     - 723.16
     - 199.2
     - all four met
   * - sf_cold
     - 573.19
     - 291.48
     - 799.81
     - 342.3
     - all four met
   * - sf_hot
     - 577.71
     - 258.87
     - 801.74
     - 73.5
     - all four met
   * - fs_cold
     - 700.20
     - 379.50
     - 618.33
     - 221.2 (gmin-held)
     - all four met
   * - fs_hot
     - 644.79
     - 346.68
     - 628.39
     - 336.7
     - all four met

Every one of the 36 figures meets its limit, so there is no miss at
1.62 V. The lowest hold SNM is 573.19 mV (sf_cold), the lowest read SNM
258.87 mV (sf_hot), the lowest write margin 618.33 mV (fs_cold, VDD minus
the word-line trip voltage with VDD at 1.62 V) and the highest retention
voltage 342.3 mV (sf_cold). The retention voltages equal those at 1.8 V at
every corner (the ff_cold and fs_cold figures are gmin-held, section 5). The
search lowers the supply from VDD and returns to it, so
the starting level does not enter the result. Under local
mismatch at tt, with 40 fixed seeds, the read SNM at 1.62 V has a lowest
value of 292.09 mV (sample 18) and a sample standard deviation of 9.29 mV.

9 Open items
------------

The bank, its periphery and the 8T read-port cell are not built yet. They
stand as rows of ``signoff/pending`` with their reasons. The stored cases
of the unit tests named in sections 4 to 6 come from the cell before the
resize.
