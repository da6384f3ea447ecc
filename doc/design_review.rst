.. ===========================================================================
.. design_review.rst -- review findings and what covers them
.. ===========================================================================

Design review findings
======================

The findings below came from reading the design of the sirlay 6T bank and
its specification against the process and the reference paper, *Low Power
SRAM Design Using Block Partitioning*. Each one changed the design or gave a
rule for a part still to be built. A covering entry written as a key (for
example ``sirlay:bench:bank``) is a row of ``signoff/pending``, and the
finding stays open until that row is removed in the change that meets it.

1 Findings on the design
------------------------

The findings on the design are listed in the following table, most severe
first.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix in the design
     - covering test or run
   * - R1
     - The dummy ring shares the live lines by abutment, so tying every dummy
       cell's word line to ground and bit lines to VDD shorts all 16 word
       lines to ground and all 32 bit lines to VDD. No word line rises and
       every write fails, yet LVS passes because the schematic carries the
       same ties.
     - serious
     - Dummy rows tie only their own word line and share the bit lines.
       Dummy columns tie only their own bit lines and share the word line,
       and the four corner cells tie both. Each bit line carries 18 access
       drains.
     - Array netlist unit test that no live word line or bit line connects
       to vdd or vss (``sirlay:cell:array16x16``), then the bank and pattern
       benches (``sirlay:bench:bank``, ``sirlay:bench:pattern``).
   * - R2
     - The planted pull-down fault was not below eq. 1 of section 3 of the
       paper when the threshold was taken at constant current, and only
       narrowly below it with the square-law threshold at sf_hot. A fault so
       close to the bound cannot show that the checker and the simulation
       agree.
     - serious
     - The threshold is the square-law saturation extrapolation at each
       device's drawn size, eq. 1 takes the lower VT,n of the pull-down and
       the access device, and a VT,n at or above VDD/2 is refused. The cell
       is drawn with pull-down 1.50/0.15, access 1.00/0.15 and pull-up
       0.42/0.15 um (cell ratio 1.5), so the fault (cell ratio 0.42) lies
       below eq. 1 at sf_hot and ff_hot.
     - ``sizing::tests::pulldown_fault_breaks_eq1_where_read_snm_fails``
       applies the patched sizes to the checker with the committed device
       table and finds eq. 1 violated at sf_hot and ff_hot. The fault
       ``pulldown_below_eq1`` is caught by spec:read_snm in every sign-off
       run. At sf_cold the read SNM of the fault also fails (43.95 mV) while
       eq. 1 holds, a listed miss (``pulldown_fault_breaks_eq1_at_sf_cold_too``).
   * - R3
     - A bank bench of 256 accesses at 10 ns over nine corners needs about
       550 CPU minutes against 480 available on 8 cores in one hour, and a
       single run passes signoff's 30-minute limit.
     - serious
     - A short bank bench of about 4 cycles runs at all nine corners for the
       differential and leakage. A separate diagonal march of about 40
       cycles runs at tt, ss_hot and sf_cold for the pattern rows. The
       runtime is budgeted in CPU minutes with peak memory.
     - ``doc/runtime.rst`` records the measured CI run of the cell tile. The
       bank runtime and memory are pending (``sirlay:doc:runtime_banks``).
   * - R4
     - Inputs are held only until the clock falls, but the word line falls
       several gate delays later. A write to row 3 followed at the fall by a
       new address and inverted data writes the new data into row 3.
     - serious
     - Inputs are captured in registers at the rising edge. One internal
       enable ends the word line and the write drivers together, and the
       precharge starts only after the word line is low.
     - Bank bench at all nine corners, ff_cold included, and pattern bench at
       ss_hot, both changing every input at the clock fall
       (``sirlay:bench:bank``, ``sirlay:bench:pattern``).
   * - R5
     - If only the selected bank of bank16p precharges, with a select taken
       from an unregistered address, a bank written in one cycle keeps a bit
       line near 0 V and its next read overwrites a row.
     - serious
     - The bank select is registered and every bank precharges while the
       clock is low. The partitioned bank carries its own differential and
       pattern rows (``sram:spec:bitline_diff_part``,
       ``sram:spec:pattern_part``).
     - ``sirlay:bench:bank_part`` and ``sirlay:bench:pattern_part`` on
       ``sirlay:cell:bank16p``.
   * - R6
     - With the n-well running along the rows, strap rows tap only the well
       strips beside them and the inner n-wells hold no tap, so Magic's full
       DRC fails on the array.
     - serious
     - The straps run across the wells. The n-well of ``cell6t`` runs along
       the column, so strap rows are placed at the top, between rows 7 and 8,
       and at the bottom of the array.
     - ``cell6t_tile`` passes Magic's full DRC, the 15 um tap distance rules
       included, and the KLayout deck. The Mosaic unit tests along both axes
       and the array DRC are pending (``sirlay:cell:array16x16``).
   * - R7
     - A poly word line across 18 cells is about 15 kOhm and 0.4 ns to the
       far column, and a capacitance-only extraction hides it. A delay chain
       tuned on such a netlist fires sense enable with the far column barely
       open.
     - serious
     - The word line is strapped in met1 across every cell, with the poly
       contacted at both cell edges. The banks are extracted with
       ``parasitics = "rc"`` and the delay chain is tuned on the far column.
     - Met1 strap drawn in ``cell6t``. The bank bench on the far column at
       ss_cold and sf_hot is pending (``sirlay:bench:bank``).
   * - R8
     - The N-curve voltage margin is a different quantity from the read SNM.
       A comparison loose enough to pass between the two would also pass a
       post-processor that returned the diagonal of the square or twice its
       side.
     - moderate
     - The butterfly SNM is compared with the noise-source method at tt on
       the schematic. The N-curve figures get their own hand check.
     - ``sirlay snm`` unit tests against a hand-calculated butterfly, and the
       noise-source cross-check ``benches/snm_crosscheck.sh``, run in every
       CI run and recorded in ``doc/cell6t.rst``, section 3. The N-curve
       figures are held to a hand-built cubic and to operating points of the
       cell (``ncurve::tests``), recorded in ``doc/cell6t.rst``, section 6.
   * - R9
     - Under a layout fault signoff keeps only the inner nets labelled in the
       top cell, so the butterfly's force on ``xdut.q`` finds no node in the
       pull-down fault run. The run crashes, and a crash does not count as a
       catch.
     - moderate
     - The nets q and qb carry met1 labels in the top cell of
       ``cell6t_tile``. Each fault is tried once with ``signoff sim`` before
       its entry is added.
     - Labels placed in ``src/cells/tile.rs``. The fault
       ``pulldown_below_eq1`` was tried with ``signoff sim`` before its entry
       was added, and in every sign-off run its butterfly bench reaches
       ``xdut.q`` and reads a failing read SNM.
   * - R10
     - An offset printed as a magnitude shrinks the spread, and a signed
       offset hides a systematic mean, so a 3-sigma row alone can pass an
       amplifier that misreads a 120 mV signal.
     - moderate
     - The bench prints the signed offset for the 3-sigma row and the
       magnitude for a second row that each of the 40 samples must meet.
     - ``sirlay:bench:sense_offset`` on ``sram:spec:sense_offset`` and
       ``sram:spec:sense_offset_abs``, with ``sirlay:cell:sense_amp``.
   * - R11
     - The ratio of 0.70 from section 5 of the paper cannot be reached for
       reads once the shared decoder, control and sense amplifiers are
       counted. The figure also depends on a read and write mix that was not
       stated.
     - moderate
     - The energy bench runs one fixed sequence of equal reads and writes
       that walks all four banks, and prints read and write energies apart.
       The 0.70 ratio is a stretch row and is not presented as expected.
     - ``sirlay:bench:energy`` on ``sirlay:stretch:energy_ratio``.

2 Findings on parts to be built
-------------------------------

A second review of the design found five cases, all in the bank, the
periphery or the march, none of which is built yet. The rule that the part
must follow when it is built is given in the fix column, and each case stays
open in its own pending row. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 27 10 24

   * - id
     - failing case
     - severity
     - fix in the design
     - status
     - covering test or run
   * - S1
     - The diagonal march uses row r only at mux position r mod 4, so
       addr[1:0] always equals addr[3:2] and 48 of the 64 words are never
       accessed. A write mux that enables all four columns, or a column
       select wired to addr[3:2], passes the march and the short bank bench,
       and in bank16p the same gap hides a wrong bank select.
     - serious
     - Both marches add eight cycles that write four different words to the
       four column positions of one row (the four banks in bank16p) and read
       all four back.
     - not built yet
     - ``sirlay:review:S1``, with ``sirlay:bench:pattern`` and
       ``sirlay:bench:pattern_part``.
   * - S2
     - Every input stays stable until the clock falls 5 ns after the rising
       edge, so no run tests the hold time. A register that needs hold, or
       one that is transparent while the clock is high, passes every row.
     - serious
     - The bank datasheet states a hold time. Every bank and pattern run
       inverts all inputs at that time after the rising edge and still
       changes them at the clock fall.
     - not built yet
     - ``sirlay:review:S2``, with ``sirlay:bench:bank`` and
       ``sirlay:bench:pattern``.
   * - S3
     - The pattern rows run only at tt, ss_hot and sf_cold, and
       ``bank.diff_mv`` says nothing about dout. At the other six corners no
       row checks the data read.
     - serious
     - The bank and bank_part benches compare dout with the written word
       after every read, and print diff_mv as 0 when any bit is wrong.
     - not built yet
     - ``sirlay:review:S3``, with ``sirlay:bench:bank`` and
       ``sirlay:bench:bank_part``.
   * - S4
     - ``sirlay bank`` writes any size, but the sense delay is tuned on 16
       rows. At 128 rows the bit line carries about 130 drains (about
       150 fF) and the differential falls to about 30 mV.
     - serious
     - Sense enable is timed from a replica column and replica word line
       built with the requested rows and columns. The largest size offered
       is signed off, and the command refuses a larger one.
     - not built yet
     - ``sirlay:review:S4``, with ``sirlay:cell:bank16``.
   * - S5
     - The case en = rd_en = wr_en = 1 is undefined, and under the read
       timing the word line ends at sense enable, which cuts the write
       short.
     - moderate
     - The bank datasheet holds a truth table for en, rd_en and wr_en. With
       rd_en and wr_en both high the write wins with full write timing, sense
       enable stays low and dout holds its value, and both marches add one
       such cycle.
     - not built yet
     - ``sirlay:review:S5``, with ``sirlay:bench:pattern`` and
       ``sirlay:bench:pattern_part``.
