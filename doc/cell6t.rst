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
of commit ``9065825`` on a clean clone, which ended at 21:36 UTC on
2026-12-24 (``signoff run signoff/sram.toml``, ``SIGNOFF OPEN``).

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
is 0.42. The ports of the tile are listed in the following table.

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
     - 5.19 fF
     - sign-off run, ``cell6t_tile.wiring_fF``

The tile is clean in Magic's full DRC, including the 15 um tap distance
rules, and in the kit's KLayout deck. LVS in netgen matches 6 devices and 5
ports. The footprint row (``cell_area``, a stretch row) is not measured until
the cellarea bench reads the pitch from the LEF of ``cell6t``.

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

4 Open items
------------

The write margin, retention voltage, N-curve figures, footprint, the sizing
checker and the two planted faults of the cell are not built yet. Each stands
as a row of ``signoff/pending`` with its reason.
