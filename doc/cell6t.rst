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
well taps, and it is the cell that the benches and sign-off use.

Unless a figure names another run, every figure below comes from the CI run
of commit ``c693ad9`` on a clean clone, which ended at 22:32 UTC on
2026-12-24 (``.ci/run``, with ``signoff run signoff/sram.toml`` ending in
``SIGNOFF OPEN``). All corners are at 1.8 V, and every bench runs on the
tile extracted by Magic with its wiring capacitance.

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
     - 1.50
     - 0.15
   * - N3, N4
     - access
     - bl, wl, q, vss and blb, wl, qb, vss
     - 1.00
     - 0.15
   * - P5, P6
     - pull-up
     - q, qb, vdd, vdd and qb, q, vdd, vdd
     - 0.42
     - 0.15

The cell ratio (W/L of N1 over N3) is 1.5 and the pull-up ratio (P5 over N3)
is 0.42. Note that the 1.00 um access width sits exactly on the edge between
two model bins of the kit, so a simulator may take either bin. The sizing
study measured up to 1.13 mV of read SNM between the two (``doc/sizing.rst``,
section 3), small against every margin above, but a later revision of the
cell should move the width off the edge. The ports of the tile are listed in the following table.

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
with the diffusion stepping from 1.50 um to 1.00 um between them. The two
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
     - 6.590 um by 0.905 um (5.96 um2)
     - ``cargo test``, ``cells::cell6t::tests::frame_of_the_planned_sizes``
   * - cell6t_tile, LEF size
     - 6.960 um by 2.895 um
     - sign-off run, lef check
   * - cell6t_tile, area
     - 20.149 um2
     - sign-off run, ``cell6t_tile.area_um2``
   * - cell6t_tile, wiring capacitance
     - 5.29 fF
     - sign-off run, ``cell6t_tile.wiring_fF``

The tile is clean in Magic's full DRC, including the 15 um tap distance
rules, and in the kit's KLayout deck. LVS in netgen matches 6 devices and 5
ports. The footprint row (``cell_area``, a stretch row of at most 8 um2) is
met at 5.9640 um2 (rounded up from 6.590 um by 0.905 um, in the CI run of
commit ``70686d5``, which ended at 23:42 UTC on 2026-12-24), which the
cellarea bench reads from the SIZE of the built LEF of ``cell6t``. The bench also refuses a netlist whose devices differ from
the drawn cell, so the figure belongs to the circuit that is signed off.

The planted fault ``bl_blb_short`` (``tests/faults/bl_blb_short.patch``)
adds a met3 bridge between the two bit lines. The bridge is clean in DRC, and
the fault run reports that LVS catches it (``the ports bl and blb are
shorted``).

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
     - 682.84
     - 338.60
   * - ss_cold
     - 715.76
     - 383.23
   * - ss_hot
     - 679.71
     - 338.06
   * - ff_cold
     - 687.71
     - 343.21
   * - ff_hot
     - 644.26
     - 296.48
   * - sf_cold
     - 632.97
     - 317.37
   * - sf_hot
     - 619.03
     - 268.42
   * - fs_cold
     - 746.34
     - 402.31
   * - fs_hot
     - 689.79
     - 360.58

The lowest figures are at sf_hot, 619.03 mV against the 400 mV row and
268.42 mV against the 90 mV row. Under local mismatch at tt, with 40 fixed
seeds, the read SNM has a lowest value of 299.95 mV (sample 18), a mean of
328.84 mV and a standard deviation of 9.15 mV, against the 90 mV row that
every sample must meet.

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
figures of the CI run named above are given in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - butterfly (mV)
     - noise source (mV)
     - difference (mV)
   * - hold SNM
     - 682.84
     - 682.85
     - 0.01
   * - read SNM
     - 338.60
     - 338.65
     - 0.05

The butterflies of the tt corner are shown below. ``doc/plot_cell6t.py``
draws them from the data that the sign-off run leaves in
``build/signoff/sram/spec/butterfly/tt``.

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
     - 833.22
   * - ss_cold
     - 807.53
   * - ss_hot
     - 815.93
   * - ff_cold
     - 856.30
   * - ff_hot
     - 846.22
   * - sf_cold
     - 929.97
   * - sf_hot
     - 927.29
   * - fs_cold
     - 741.33
   * - fs_hot
     - 743.59

The lowest margin is 741.33 mV at fs_cold, against the 300 mV row. Halving
the ramp rate moved every corner by less than 0.5 mV. A second simulation,
``benches/write_trip_dc.sp``, sweeps the word line in DC from the stored
state and gives 834.17 mV at tt on the schematic, against 833.34 mV from the
ramp (``ngspice -b benches/write_trip_dc.sp`` and ``signoff sim
signoff/sram.toml write_trip --corner tt --schematic``, both at 22:00 UTC on
2026-12-24). The unit test ``writetrip::tests::agrees_with_the_dc_sweep`` holds the
stored ramp data to the DC figure within 2 mV.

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
     - 136.0
   * - ss_cold
     - 318.0
   * - ss_hot
     - 150.8
   * - ff_cold
     - 130.5
   * - ff_hot
     - 204.0
   * - sf_cold
     - 343.8
   * - sf_hot
     - 71.9
   * - fs_cold
     - 223.5
   * - fs_hot
     - 343.0

The highest is 343.8 mV at sf_cold, against the 600 mV row. As a second
simulation, ``benches/retention_snm.sp`` computes hold butterflies at tt on
the schematic and finds that their eyes close between 135.5 mV and
136.0 mV, which agrees with the search (``ngspice -b
benches/retention_snm.sp`` at 22:12 UTC and ``signoff sim signoff/sram.toml
retention --corner tt --schematic`` at 22:13 UTC on 2026-12-24). The unit test
``retention::tests::agrees_with_the_hold_butterflies`` holds the two.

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
only ``signoff sim signoff/sram.toml ncurve`` runs them. The figures of that
step of the CI run named above are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - SVNM (mV)
     - SINM (uA)
     - WTV (mV)
     - WTI (uA)
   * - tt
     - 620.84
     - 478.79
     - 965.71
     - 27.50
   * - ss_cold
     - 640.16
     - 543.85
     - 974.63
     - 19.74
   * - ss_hot
     - 610.69
     - 389.47
     - 970.80
     - 24.25
   * - ff_cold
     - 639.76
     - 584.70
     - 958.64
     - 30.55
   * - ff_hot
     - 607.65
     - 432.84
     - 953.11
     - 36.83
   * - sf_cold
     - 559.57
     - 530.73
     - 902.35
     - 16.26
   * - sf_hot
     - 588.12
     - 378.53
     - 973.99
     - 22.58
   * - fs_cold
     - 664.32
     - 589.29
     - 950.38
     - 32.40
   * - fs_hot
     - 638.26
     - 434.16
     - 942.76
     - 36.80

At sf_cold the N-curve crosses zero five times, like the read butterfly,
and the outer trip points set the figures. The voltage margin of the
N-curve is a different quantity from the read SNM, and the two are not
compared. The crossings of the tt curve were compared with operating points
of the intact extracted cell in read, from an ngspice run with a node set on
each state at 21:59 UTC on 2026-12-24 (A at 0.2134 V, B at 0.8343 V, C at 1.8000 V, each
within 2 uV), and the source current at the two peaks with the SINM and WTI
(478.79 uA and 27.50 uA). The unit test
``ncurve::tests::tt_run_against_operating_points`` holds these values.

.. image:: img/cell6t_ncurve_tt.png

7 Sizing against eq. 1 and eq. 2
--------------------------------

``sirlay sizing`` checks the drawn sizes against eq. 1 and eq. 2 of section
3 of the partitioning paper at every corner, with the square-law thresholds
and transconductance parameters of ``doc/devices.csv``, which
``benches/devices_table.sh`` writes from the device bench. Eq. 1 takes the
lower VT,n of the pull-down and the access device. The drawn ratio
(W/L)3/(W/L)1 is 0.667 against eq. 1 bounds from 1.97 (sf_hot) to 8.23
(fs_cold), and (W/L)5/(W/L)3 is 0.42 against eq. 2 bounds from 2.09
(fs_hot) to 6.20 (sf_cold), so both hold at all nine corners. The comparison
of these bounds with simulated trip points is ``doc/sizing.rst``.

The planted fault ``pulldown_below_eq1`` shrinks both pull-down devices to
0.42/0.15 um, a cell ratio of 0.42. Its layout is clean in DRC and LVS, and
its read SNM on the extracted tile falls to 21.82 mV at sf_hot, 43.95 mV at
sf_cold and 79.52 mV at ff_hot (``signoff sim signoff/sram.toml butterfly``
in a patched copy, 22:24 UTC on 2026-12-24), so spec:read_snm catches it.
``signoff run signoff/sram.toml --only faults -v`` at 22:28 UTC reported the
catch at 21.82 mV (sf_hot). The checker finds the patched sizes past eq. 1 at sf_hot (bound
1.97 against 2.38) and ff_hot (2.37 against 2.38, a margin of 0.6 percent).
At sf_cold eq. 1 still holds (bound 3.32) although the read SNM fails, which
stays a listed miss (``sizing::tests::pulldown_fault_breaks_eq1_at_sf_cold_too``).

8 Open items
------------

The bank, its periphery and the 8T read-port cell are not built yet. They
stand as rows of ``signoff/pending`` with their reasons.
