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
     - ``cells::array::tests::no_live_line_touches_a_supply`` and
       ``every_live_bit_line_holds_eighteen_drains`` on the array netlist,
       then the bank and pattern benches (``sirlay:bench:bank``,
       ``sirlay:bench:pattern``).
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
       is drawn with pull-down 1.62/0.15, access 1.08/0.15 and pull-up
       0.42/0.15 um (cell ratio 1.5, both widths inside a model bin), so the
       fault (cell ratio 0.39) lies below eq. 1 at sf_hot and ff_hot.
     - ``sizing::tests::pulldown_fault_breaks_eq1_where_read_snm_fails``
       applies the patched sizes to the checker with the committed device
       table and finds eq. 1 violated at sf_hot and ff_hot. The fault
       ``pulldown_below_eq1`` is caught by spec:read_snm in every sign-off
       run. At sf_cold the read SNM of the fault also fails (27.34 mV) while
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
     - ``array16x16`` passes Magic's full DRC, the 15 um tap distance rules
       included, and the KLayout deck. ``cells::array::tests::every_diffusion_reaches_a_tap``
       holds the tap rules on the drawn array before DRC, and
       ``taps_missing_from_the_middle_fail`` shows a 40-row array with no
       middle strap failing in tile ``x15_0``. The ``check_taps`` cases are
       taken just inside and just past 15 um along both axes.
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

3 Findings of the third review
------------------------------

A third round of review read the bank timing and benches as changed for S1
to S5, which gave T1 to T5. It then read the work from the primitives to
bank16, split into the primitives, the array, the row path, the column path
and the bank, against the design, the drawn cell, the kit's model bins and
the manual of signoff, which gave U1 to U5. Each case stays open in its own
pending row until its covering test or run lands; U5 closed with the array. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 27 10 24

   * - id
     - failing case
     - severity
     - fix in the design
     - status
     - covering test or run
   * - T1
     - If every input is only inverted outside its window, four row
       registers that need 0.5 ns of hold capture row 15 - r in writes and
       reads alike. Every read then returns the word written to its address
       and every bench passes. A bit whose value does not change is also
       valid long before the setup time, so its setup is never tested.
     - serious
     - Outside the window the address carries one fixed guard address, and
       the data and the three enables carry their inverse, in every cycle
       and for every bit. The guard word is written first and read back
       last.
     - not built yet
     - Bank and pattern benches with the window stimulus, and one run with
       the hold window widened past the bank's measured hold (U4), which
       must catch the guard word (``sirlay:review:T1``, with
       ``sirlay:bench:bank`` and ``sirlay:bench:pattern``).
   * - T2
     - No bench drives en low or leaves a cycle idle, and dout is compared
       only after reads. A bank whose word line ignores en, or which fires
       sense enable on a write, passes every row.
     - serious
     - Both marches add a cycle with en low and rd_en and wr_en high with
       inverted data, an idle cycle, and a read that shows the word
       unchanged. dout is compared after every cycle.
     - not built yet
     - Pattern and pattern_part benches (``sirlay:review:T2``, with
       ``sirlay:bench:pattern`` and ``sirlay:bench:pattern_part``).
   * - T3
     - At 16 rows the bit lines fall at about 8 mV/ps, and the latch sits
       behind the mux and isolation devices (10 to 20 ps). A bank that just
       meets 120 mV on its bit lines gives the latch 35 to 58 mV, which a
       latch at the offset limit misreads, while the extracted bank, which
       carries no mismatch, reads correctly and passes.
     - serious
     - The bank bench prints ``latch_diff_mv`` across the latch's nodes when
       the isolation devices turn off, and a project row holds it to the
       120 mV offset limit at every corner. ``diff_mv`` is taken when sense
       enable crosses VDD/2.
     - not built yet
     - Bank bench, ``latch_diff_mv`` row (``sirlay:review:T3``, with
       ``sirlay:bench:bank``).
   * - T4
     - A replica word line that carries only k cells rises about four times
       faster than a live word line of 57 fF, most of all at the fs corners.
       A bank of few rows and many columns is the worst case for it, which
       sign-off of the tallest and widest bank misses, and only the command
       refused sizes not signed off.
     - moderate
     - The replica word line is driven through a copy of the decoder's last
       stage and word-line driver and loaded like a live word line, with
       the k cells at its far end, and k is tuned at nine corners. A range
       of sizes is signed off at its four corner sizes, and the library
       constructor refuses every other size.
     - not built yet
     - Bank bench at nine corners, and a constructor unit test that refuses
       a size not signed off (``sirlay:review:T4``, with
       ``sirlay:bench:bank`` and ``sirlay:cell:bank16``).
   * - T5
     - The runtime table priced both banks at a stand-in of 2,500 devices.
       bank16p has about 4,100 devices and needs 4.5 GB a run, the total is
       about 260 CPU minutes, and memory allows only about five bank runs
       at once, so CI would run past 60 minutes.
     - moderate
     - The runtime table is priced from a measured stand-in (1.1 MB a
       device, 90 s a load, 20 s a cycle), bank16 is measured before
       bank16p is built, and the benches save only the nodes they measure.
       When the budget does not fit, what gives way follows a fixed order
       that never drops a corner of a binding row or a cycle that a review
       row asks for.
     - not built yet
     - ``doc/runtime.rst`` from the first bank run (``sirlay:review:T5``,
       with ``sirlay:doc:runtime_banks``).
   * - U1
     - signoff starts one run a core, so the nine corners of the bank bench
       start eight rc bank runs at once. They need at least 25.6 GB against
       23 GB, and the out-of-memory killer ends runs or CI. A 'tool:' row
       would take the binding bit-line row out of gating, although
       ``signoff run -j`` bounds the runs.
     - serious
     - CI calls ``signoff run -j N``, with N set from the measured peak
       memory of one extracted bank run. No 'tool:' row is used while
       ``-j`` serves.
     - not built yet
     - ``doc/runtime.rst`` records N and the peak, and CI passes within
       60 minutes (``sirlay:review:U1``, with ``sirlay:doc:runtime_banks``).
   * - U2
     - In the bank bench no cycle reads back the address written in the
       cycle with rd_en and wr_en high, and a control in which the read wins
       returns the last read word. Every row then passes and S5 could be
       closed on a wrong bank.
     - serious
     - The cycle with both enables high writes the inverse of the word
       stored at an address whose word differs from the last dout. dout is
       compared after it and must hold, and the next cycle reads that
       address back.
     - not built yet
     - Bank bench (``sirlay:review:U2``, with ``sirlay:bench:bank``).
       ``sirlay:review:S5`` stays open until it lands.
   * - U3
     - A bounded search pins at its bracket end. A sense-amplifier sample
       with a 150 mV offset in a bracket of -100 to 100 mV prints 100 mV,
       and both locked offset rows pass. A setup bracket of 0 to 0.5 ns
       passes a flip-flop that needs 0.7 ns. The hold of a static flip-flop
       is often negative (the kit's own flip-flop reaches -0.32 ns at ss),
       and signoff fails a figure that meets a lone maximum only by being
       negative unless the bench lists it in ``as_printed``.
     - serious
     - Every search bracket reaches well past its limit on both sides
       (setup to 1 ns, hold from -1 to 0.5 ns, offset from -300 to
       300 mV). A search that ends at a bracket end prints no figure, and
       ``hold_ns`` is listed in ``as_printed``.
     - built
     - The flip-flop bench (``benches/dff.py``) searches setup over 0 to
       1 ns and hold over -1 to 0.5 ns, prints nothing for a search pinned
       at its easy end, and lists ``hold_ns`` in ``as_printed``, with unit
       tests of every bracket end. A search that passes at its hard end
       lies below its bracket, so the other data value's figure, which is
       larger, is printed as the worst, as for the setup of a 1 (section 5
       of ``doc/periphery.rst``). The sense_offset bench searches -300 to
       300 mV, checks both ends first, and its post prints no figure for a
       final bracket that touches an end, with unit tests of both ends
       pinned and of a wrong decision at either end (section 8 of
       ``doc/periphery.rst``).
   * - U4
     - The bank's setup and hold were to come from the bare flip-flop, but
       inside the bank the clock passes a buffer to 13 input registers, the
       control and 32 precharge gates. With 0.1 to 0.2 ns of clock delay
       the bench removes the inputs before the internal edge, the registers
       take the guard address, ``diff_mv`` prints 0 on a correct bank, and
       the T1 probe tests the wrong figure.
     - serious
     - The bank's setup and hold are measured at its ports, on the
       extracted input-register block with the bank's clock buffer and
       wiring. Those figures set the datasheet, the rows, the bench window
       and the T1 probe.
     - not built yet
     - Register-block bench at nine corners, and the T1 probe
       (``sirlay:review:U4``, with ``sirlay:cell:bank16`` and
       ``sirlay:bench:bank``).
   * - U5
     - The array was to be drawn and signed off without the replica column
       and replica word line that bank16 inserts, so the signed-off array
       and the loads that size the periphery would change afterwards. A
       replica row built by abutment like the dummy rows would share the
       live bit lines and turn on 16 extra cells at every access, a fault
       like R1 that LVS passes.
     - serious
     - The array is drawn with the replica column and replica word line in
       place. No access device gated by the replica word line touches a
       live bit line, and the array bench measures the load of the replica
       bit line.
     - ``array16x16`` holds a replica column and four replica rows above the
       top strap row. A replica row crosses the live columns with cells
       that have no bit-line contacts, and it lies beyond the strap row
       because abutting rows share their bit-line contacts.
     - ``cells::array::tests``: every live and replica word line gates 38
       access devices, every live bit line holds 18 drains, no replica
       access device has a drain on a live bit line and each replica word
       line discharges ``rbl`` through one cell. The array bench prints
       ``replica_cap_ff``.

Three lesser points changed the design as well. The cell's crossing figures
at 1.62 V are recorded after the access width is moved off its model-bin
edge, not before. The bin-edge test refuses interior bin edges and allows
the lowest bin edge of each device, which the pull-up meets at 0.42 um. A
bench that no row uses is not run by ``signoff run``, so each
characterisation bench either carries a project row on the figure that the
next step sizes against, or is named in its datasheet as a ``signoff sim``
run outside CI.

A measurement after this review changed the runtime budget set by R3 and
T5. The earlier stand-in ran without signoff's ``.spiceinit`` lines, and its
90 s load was parameter expansion that ``ng_nomodcheck`` removes. A stand-in
of 1,980 MOSFETs (324 extracted tiles and 36 precharge devices, tt, one
ngspice thread) run with signoff's model header and ``.spiceinit`` lines
loaded in 4 s with 1.6 GB of memory. Its cost is device evaluation at every
timepoint, about 8 us a device a timepoint, so the maximum step of a bench
sets the cost of a bank run, not its load. The same 10 ns transient took
26 s at a 10 ps maximum step and 5 s with the step left to the integrator,
with the same result. The whole CI is therefore budgeted at 100 CPU
minutes, because the project's machines may have only 2 cores, and each
bank bench is compared once with a run at a 10 ps maximum step. These
stand-in figures are not from a CI run, and ``doc/runtime.rst`` replaces
them with the first bank run (``sirlay:doc:runtime_banks``).


4 Findings on the cheaper parasitic netlist
-------------------------------------------

A fourth round of review read the repair that cuts the simulation cost of
the extracted blocks before the bank benches, against the runtime
datasheet, the bench decks and the manual of signoff. The cases are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 27 10 24

   * - id
     - failing case
     - severity
     - fix in the design
     - status
     - covering test or run
   * - V1
     - Once ``array16x16`` names its own netlist with ``extracted``, every
       run through ``signoff/sram.toml``, ``signoff extract`` included, uses
       that netlist, so the full extraction that CI compares against would
       be the reduced one and a 2% comparison would pass by construction.
     - serious
     - The full extraction comes from a second configuration,
       ``signoff/sram_full.toml``, that lists the array without a netlist
       of its own, so ``signoff extract`` gives Magic's. Two extractions of
       the array are not the same (``sirlay:check:extraction_repeat``), so
       the comparison in CI names the full extraction that ``make views``
       saved and reduced, with ``-D full_netlist``. The comparison refuses
       two runs of one netlist.
     - built
     - ``benches/netlist_compare.py`` tests ``test_one_netlist_twice`` and
       ``test_run_folders``, and the two array runs at ff_cold that
       ``make test`` compares in CI.
   * - V2
     - The array bench's figures cannot see the supply resistance.
       ``bl_cap_ff`` and ``wl_delay_ps`` move by under 1%, and
       ``diff_1ns_mv`` is a full swing, so a 2% bar on it passes 36 mV of
       error. The replica bit line's current, which times sense enable, was
       not compared.
     - serious
     - The array bench prints ``diff_10ps_mv``, the differential 10 ps
       after the far end of ``wl8`` crosses half the supply, and
       ``replica_current_ua`` with the four replica word lines high.
       ``diff_1ns_mv`` is left out of the comparison.
     - built
     - ``benches/array.sp`` and the figure list of
       ``benches/netlist_compare.py``; the study of ``doc/runtime.rst``.
   * - V3
     - Compared only at tt and the corner of lowest read current (ss_hot),
       a reduction is judged where the supply drop is smallest. The drop
       grows with the current, which is largest at ff_cold.
     - serious
     - Candidates are compared at tt, ss_hot and ff_cold, and CI compares
       both netlists at ff_cold.
     - built
     - The study table of ``doc/runtime.rst`` and the CI comparison at
       ff_cold.
   * - V4
     - The reduction would pass from the array to bank16 on the array's
       evidence alone, so the bank's differentials at nine corners would
       come from a netlist that no full extraction checked, with the
       periphery's supply current on the same mesh.
     - serious
     - bank16 takes a reduced netlist only after its bank bench on both
       netlists agrees within 2% on ``diff_mv`` and ``latch_diff_mv`` at tt
       and at the corner of the smallest ``diff_mv``. CI keeps one full
       bank run.
     - not built yet
     - Bank bench on both netlists, recorded in ``doc/bank16.rst``
       (``sirlay:review:V4``).
   * - V5
     - The repair could close with any candidate inside 2%, however little
       it saved, pricing only the column path and the bank bench, so the
       budget could still fail when the bank lands.
     - serious
     - Every line of the budget table is priced from the chosen netlist,
       the order of what gives way is applied, and what still does not fit
       stands in ``signoff/pending`` with its figure.
     - built
     - The budget table of ``doc/runtime.rst`` and its rows in
       ``signoff/pending``.
