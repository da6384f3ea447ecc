.. ===========================================================================
.. runtime.rst -- simulation cost, CI time and the budget
.. ===========================================================================

Runtime of the CI run
=====================

The CI run builds the crate from source, writes the views, extracts the
array and writes its reduced rc netlist, runs the unit and script tests,
the SNM cross-check and the N-curve characterisation, the whole sign-off
runs of the cells and the primitives, and the array bench on the reduced
and on the full netlist at ff_cold. The benches on the extracted array and
row path are the dearest steps. The bank benches, which the budget of
section 5 prices, are not built yet.

A run costs devices times timepoints times the cost of a timepoint. On an
extracted block with wire resistance the cost of a timepoint is set by the
factoring of the circuit matrix, not by the devices, and an operating point
that falls back on gmin stepping pays that factoring hundreds of times.
Sections 3 and 4 give the two repairs made for this, and section 2 their
effect.

1 Whole CI run
--------------

``.ci/run`` on a clean clone of commit ``a575982`` beside the project, with
an empty ``HOME``, ``CI=true`` and the whole run held to two cores by
``taskset -c 0,1``, from 13:44:15 UTC to 14:00:56 UTC on 2026-12-25, took
1,001 s (16 min 41 s) of wall time and 1,457 s (24.3 minutes) of CPU, with a
peak of 2.28 GB, and exited with 0. Both sign-off runs ended in ``SIGNOFF
OPEN`` with only the rows of ``signoff/pending`` open, and the netlist
comparison passed with at most 0.17%. Inside the cell sign-off, LVS, the
extraction and DRC took 12, 13 and 16 s of wall time, the spec check 416 s
and the four planted faults 257 s. The same run of commit ``519c96a``, before
the two repairs, took 36 min 25 s and 59.9 CPU minutes on two cores, with
1,639 s in the spec check and 380 s in the faults.

The steps of ``make test`` were timed one by one in a second run, on a
clean clone of commit ``4528a98`` beside the project with the same empty
``HOME``, ``CI=true`` and ``taskset -c 0,1``, from 14:25:08 UTC to 14:45:02
UTC on 2026-12-25. Each command of the ``views`` and ``test`` targets ran in
turn under GNU ``time``, which gave its wall time, its CPU time (user and
system, its children included) and the peak resident memory of its largest
process. The run took 1,193 s of wall time and 1,752 s (29.2 minutes) of
CPU, more than the run above, most of it in the cell sign-off, whose spec
check took 478 s and its faults 351 s against 416 s and 257 s above. The
difference between the two runs is not explained here. The steps are given
in the following table.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - wall (s)
     - CPU (s)
     - peak (MB)
   * - crate build, cold
     - ``cargo build --release --locked``
     - 51.1
     - 94.3
     - 321
   * - views
     - ``sirlay build``
     - 0.0
     - 0.0
     - 6
   * - array extraction
     - ``signoff extract signoff/sram_full.toml array16x16``
     - 14.3
     - 14.3
     - 175
   * - reduction
     - ``pex/reduce.py``
     - 2.9
     - 2.8
     - 50
   * - unit tests
     - ``cargo test --release --locked``
     - 25.5
     - 26.1
     - 371
   * - script tests
     - sizing study test, cross-check, device table and bench tests
     - 14.6
     - 16.0
     - 103
   * - SNM cross-check
     - ``benches/snm_crosscheck.sh``
     - 8.7
     - 8.8
     - 127
   * - N-curve
     - ``signoff sim signoff/sram.toml ncurve`` and ``benches/ncurve_op.sh``
     - 4.6
     - 6.9
     - 107
   * - cell sign-off
     - ``signoff run signoff/sram.toml``
     - 830.4
     - 1,290.5
     - 2,224
   * - primitive sign-off
     - ``signoff run signoff/primitives.toml``
     - 76.0
     - 127.2
     - 398
   * - array bench, reduced netlist, ff_cold
     - ``signoff sim signoff/sram.toml array --corner ff_cold``
     - 43.8
     - 43.9
     - 2,011
   * - array bench, full extraction, ff_cold
     - ``signoff sim signoff/sram_full.toml array --corner ff_cold -D ...``
     - 120.9
     - 121.0
     - 2,048
   * - netlist comparison
     - ``benches/netlist_compare.py``
     - 0.2
     - 0.2
     - 42

Inside the cell sign-off, the report gave 13 s for LVS, 13 s for the
extraction, 14 s for DRC, 478 s for the spec check and 351 s for the four
planted faults. The spec check's runs, each timed from the first to the last
file of its run folder (two runs side by side on the two cores, so close to
their CPU time), took 280 s for the row path at three corners, 268 s for
the decoder at nine, 117 s for the array at three, 93 s for retention, 50 s
for the 49 butterfly runs, 42 s for the flip-flop, 13 s for the write trip
and 10 s for the static flip-flop check. Of the faults, the swapped decoder
lines took 307 s, the flip-flop keeper phase 44 s, the weak pull-down 38 s
and the bit-line short 23 s, each timed the same way. The netlist
comparison passed with at most 0.17% (``wl_delay_ps``).

2 Cost of a timepoint
---------------------

The cost of a timepoint was measured at tt with ngspice's own accounting
(``rusage all``, which both bench decks print) on the array and row path
benches, each run as its driver in the environment that signoff gives a tt
run. The four array runs ran side by side from 13:13 UTC and the five row
path runs from 13:16 UTC on 2026-12-25, on the netlists that ``make views``
and ``make pex-study`` wrote at 13:12 UTC with the benches of commit
``06c4179``. ngspice's timers count wall time, so the split is that of a
loaded machine, and the CPU column is the process's own. Device evaluation
is ngspice's matrix load time, and factoring its factor time, each over the
accepted time points of the transient. The netlists are listed in the
following table and described in section 4.

.. list-table::
   :header-rows: 1

   * - bench
     - array netlist
     - equations
     - fill-in (non-zeroes)
     - time points
     - device evaluation (ms a point)
     - factoring (ms a point)
     - point over device evaluation
     - CPU (s)
     - peak (MB)
   * - array
     - full extraction
     - 23,814
     - 1,843,998
     - 141
     - 66
     - 1,053
     - 17
     - 168
     - 2,048
   * - array
     - Magic's own (attempt 1)
     - 28,486
     - 449,800
     - 165
     - 53
     - 58
     - 2.1
     - 26
     - 2,006
   * - array
     - leaves (attempt 2)
     - 23,814
     - 1,405,108
     - 141
     - 62
     - 825
     - 14
     - 135
     - 2,035
   * - array
     - reduced (attempt 3, signed off)
     - 23,814
     - 694,380
     - 153
     - 56
     - 179
     - 4.2
     - 41
     - 2,011
   * - row path
     - full extraction
     - 26,070
     - 1,911,537
     - 299
     - 95
     - 1,303
     - 15
     - 448
     - 2,269
   * - row path
     - Magic's own (attempt 1)
     - 30,742
     - 494,327
     - 304
     - 115
     - 128
     - 2.1
     - 75
     - 2,219
   * - row path
     - leaves (attempt 2)
     - 26,070
     - 1,473,895
     - 299
     - 95
     - 1,066
     - 12
     - 361
     - 2,253
   * - row path
     - reduced (attempt 3, signed off)
     - 26,070
     - 737,869
     - 299
     - 102
     - 337
     - 4.3
     - 121
     - 2,223

The reduced netlist cuts the cost of a timepoint by about four, but a
timepoint still costs about four times its device evaluation, against the
target of about twice. This stands in ``signoff/pending`` as
``sirlay:runtime:rc_timepoint``. Magic's own netlist reaches about twice,
and section 4 gives why it is not taken. The peak memory of a run is set by
the kit's models, about 2.0 GB of the 2.2 GB, so the reduction saves little
of it.

3 Operating point of the row path
---------------------------------

The row path bench found its operating point by Newton's method at every
corner after the change of ``doc/periphery.rst`` section 6.1, which holds
the latches, the word lines and the array's storage nets through switches
while the operating point is found. Before it, seven of the nine corners fell
back on gmin stepping. The runs compared are listed below.

- Before: ``signoff sim signoff/sram.toml row_path`` at commit ``519c96a``,
  on Magic's full extraction of the array, from 12:05 UTC (tt, ss_cold,
  ff_hot, five runs side by side), 12:31 UTC (ss_hot, sf_cold, sf_hot,
  fs_cold, fs_hot, six side by side with three other runs) and 13:12 UTC
  (ff_cold, again side by side with other runs) on 2026-12-25.
- After: ``signoff sim signoff/sram.toml row_path --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot -j 5`` at
  commit ``69660fc``, on the array's reduced rc netlist, from 13:11:51 UTC
  to 13:16:03 UTC on 2026-12-25.

CPU time is that of the ngspice process of each corner, as the driver
reports it, and it is inflated by the runs beside it, most in the first
set. The operating point of the after run is its Newton iterations and
ngspice's load and factor time before the transient. The CPU times are
given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - CPU before (s)
     - gmin stepping before
     - CPU after (s)
     - operating point after (iterations, s)
   * - tt
     - 740
     - yes
     - 94.8
     - 26, 2.4
   * - ss_cold
     - 369
     - no
     - 96.9
     - 29, 2.6
   * - ss_hot
     - 428
     - no
     - 92.4
     - 26, 2.7
   * - ff_cold
     - 1,289
     - yes
     - 107.3
     - 32, 2.9
   * - ff_hot
     - 865
     - yes
     - 100.4
     - 33, 3.1
   * - sf_cold
     - 1,188
     - yes
     - 102.4
     - 31, 2.2
   * - sf_hot
     - 951
     - yes
     - 97.1
     - 25, 2.8
   * - fs_cold
     - 1,093
     - yes
     - 109.7
     - 32, 2.9
   * - fs_hot
     - 1,093
     - yes
     - 101.7
     - 27, 4.6

The operating point now takes 2 to 5% of a run. Most of the saving beyond it
comes from the reduced netlist of section 4. The printed figures of both
runs are given in the following table, as before and after, with the
largest difference of a corner last.

.. list-table::
   :header-rows: 1

   * - corner
     - delay_ns
     - port_delay_ns
     - rise_ps
     - fall_ps
     - fall_delay_ns
     - largest difference
   * - tt
     - 0.922273, 0.922267
     - 0.918415, 0.918407
     - 201.237, 201.305
     - 155.987, 155.993
     - 0.720211, 0.720233
     - 0.07 ps (rise)
   * - ss_cold
     - 1.07423, 1.07412
     - 1.07048, 1.07022
     - 223.842, 224.550
     - 152.989, 153.139
     - 0.832567, 0.832574
     - 0.71 ps (rise)
   * - ss_hot
     - 1.09233, 1.09232
     - 1.08858, 1.08857
     - 219.381, 219.434
     - 179.516, 179.512
     - 0.845051, 0.845071
     - 0.05 ps (rise)
   * - ff_cold
     - 0.793513, 0.793508
     - 0.789724, 0.789719
     - 185.311, 185.370
     - 133.679, 133.677
     - 0.627352, 0.627370
     - 0.06 ps (rise)
   * - ff_hot
     - 0.804695, 0.804816
     - 0.801028, 0.801152
     - 186.952, 186.707
     - 152.406, 152.407
     - 0.631872, 0.631708
     - 0.25 ps (rise)
   * - sf_cold
     - 0.954306, 0.954265
     - 0.950321, 0.950357
     - 226.360, 226.575
     - 142.021, 142.034
     - 0.740016, 0.739998
     - 0.22 ps (rise)
   * - sf_hot
     - 0.933889, 0.933894
     - 0.930132, 0.930136
     - 214.639, 214.695
     - 163.843, 163.837
     - 0.725359, 0.725377
     - 0.06 ps (rise)
   * - fs_cold
     - 0.899288, 0.899283
     - 0.895420, 0.895413
     - 187.140, 187.196
     - 144.537, 144.540
     - 0.706880, 0.706896
     - 0.06 ps (rise)
   * - fs_hot
     - 0.941570, 0.941547
     - 0.937832, 0.937809
     - 190.667, 190.081
     - 169.510, 169.515
     - 0.736620, 0.736639
     - 0.59 ps (rise)

Every figure stays within 1 ps and 1% of the run before. With the switches
and Magic's full extraction (the deck of commit ``6c77dec``, which held the
word lines and the flip-flop outputs but not yet the latches, run outside
signoff from 12:39 UTC), tt, ss_hot, ff_cold and sf_cold gave the same
figures within 0.2 ps, so the switches alone do not move them.

4 Parasitic netlist of the array
--------------------------------

4.1 Attempts
~~~~~~~~~~~~

Three ways to cut the cost of a timepoint of ``array16x16`` were tried, each
against Magic's full extraction as ``signoff extract
signoff/sram_full.toml array16x16`` writes it. That configuration lists the
array without ``extracted``, because once ``signoff/sram.toml`` names the
reduced netlist every run through it uses that netlist. The attempts are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - attempt
     - netlist
     - built by
   * - 1, Magic's own
     - Magic's rc extraction as Magic writes it (``extresist`` with threshold
       0 and no simplification), before signoff's own merging of the net
       pieces. Magic lumps each net's capacitance to ground, and its nets
       are given signoff's names.
     - ``pex/magic_rc.tcl`` and ``pex/reduce.py rename`` (``make pex-study``)
   * - 2, leaves
     - The supply resistors above 10 kOhm dropped, and every supply terminal
       of a device hung from the metal mesh by one resistor that keeps its
       own DC resistance to the port. A terminal stays in the mesh if
       hanging it moves a mesh node's resistance by more than 1%.
     - ``pex/reduce.py leaves`` (``make pex-study``)
   * - 3, reduced
     - The supply resistors above 10 kOhm dropped, and every coupling
       capacitor that touches no word line and joins no two array lines
       moved to ground at both ends.
     - ``pex/reduce.py`` (``make views``)

Half of the 12,536 resistors of vss are above 10 kOhm. They run through
wells and diffusion beside a metal path, and a resistor is added back
wherever dropping it would part the net. The second attempt came from the
finding that the supply resistance is worth 6% of the read current and that
shorting the short segments of the rail moved it by 3%, so that the
resistance along the rail and each device's own path to it must stay. It
kept the resistance, but the mesh was not where the fill-in came from. The
third came from the accounting of section 2. The 32,813 coupling
capacitors, most of them between storage nets and the bit and word lines,
tie the array into a two-dimensional web that the factoring fills in. The
capacitors on the word lines set the word-line delay and the early
differential, so they stay. Merging the pieces of each storage net into one
node as well was tried and left out, because it raised the read current by
1.4% and ``diff_10ps_mv`` by 2.1% at tt.

4.2 Figures
~~~~~~~~~~~

Each attempt was compared with the full extraction on the array and row
path benches at tt, ss_hot (lowest read current) and ff_cold (highest read
current, largest supply drop). ``diff_1ns_mv`` is a full swing and is left
out. The runs were made with the benches of commit ``06c4179`` outside
signoff, in the environment that signoff gives each corner, on the netlists
that ``make views`` and ``make pex-study`` wrote at 13:12 UTC on 2026-12-25
from one extraction, four to six side by side from 13:13 UTC to 13:40 UTC.
The largest difference of each attempt from the full
extraction, over the three corners, is given in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - 1, Magic's own
     - 2, leaves
     - 3, reduced
   * - array.bl_cap_ff
     - +19.23% (ff_cold)
     - +0.00% (ff_cold)
     - +0.03% (ff_cold)
   * - array.replica_cap_ff
     - +23.67% (ff_cold)
     - -0.00% (tt)
     - +0.02% (ff_cold)
   * - array.wl_delay_ps
     - -10.64% (ss_hot)
     - -0.11% (ff_cold)
     - -0.16% (ss_hot)
   * - array.diff_10ps_mv
     - -11.55% (ff_cold)
     - -0.02% (ff_cold)
     - -0.16% (ff_cold)
   * - array.read_current_ua
     - +1.39% (ff_cold)
     - -0.02% (ff_cold)
     - -0.02% (ff_cold)
   * - array.replica_current_ua
     - +2.24% (ff_cold)
     - +1.78% (ff_cold)
     - -0.03% (ss_hot)
   * - row_path.delay_ns
     - +2.74% (ff_cold)
     - +0.00% (ff_cold)
     - -0.00% (ff_cold)
   * - row_path.port_delay_ns
     - +2.80% (ff_cold)
     - +0.00% (ff_cold)
     - -0.00% (ff_cold)
   * - row_path.rise_ps
     - +23.28% (ff_cold)
     - +0.01% (ff_cold)
     - +0.03% (ff_cold)
   * - row_path.fall_ps
     - +19.48% (ss_hot)
     - +0.00% (ff_cold)
     - -0.00% (ss_hot)
   * - row_path.fall_delay_ns
     - +2.82% (tt)
     - +0.00% (ff_cold)
     - +0.00% (ff_cold)

Magic's own netlist has 19% more bit-line capacitance and 11% less
word-line delay, because Magic lumps each piece's coupling to ground and
its pieces differ from those of signoff's extraction, and its far-end rise
is 23% slower. It is not taken. The leaves keep every figure within 2%, but
the replica current comes to 1.78% at ff_cold, near the bar, because
the four replica cells share the contacts of the top strap row, and the
cost falls by only a fifth. The reduced netlist keeps every figure within
0.16% at the three corners and cuts the cost a timepoint by about four,
so it is taken, and ``signoff/sram.toml`` names it with ``extracted``. It
holds 1,419 fF of wiring capacitance in signoff's ``pex`` check, and it
matches the schematic, because it changes no device and no net.

The dropped supply resistors move the DC resistance to its port of a supply
terminal that carries the current of a live cell by a median of 0.45% on
vss and under 0.001% on vdd, and by at most 4.6% on vss and 14.7% on vdd,
the source of a pull-up reached through 15 kOhm, as ``python3
pex/reduce.py check`` gave at 13:33 UTC on 2026-12-25 on the netlists of
13:12 UTC. The pull-ups carry no read current, and no bench figure moved by
more than 0.16%.

CI runs the array bench at ff_cold after the sign-off runs, on the reduced
netlist and on the full extraction that ``make views`` saved and reduced,
which ``signoff/sram_full.toml`` takes with ``-D full_netlist``, and
``benches/netlist_compare.py`` fails unless every compared figure is within
2%. At commit ``06c4179``, from 13:37 UTC on 2026-12-25, the same comparison
against a second extraction that the full configuration made itself moved
``diff_10ps_mv`` by 2.8% and failed, while the comparison against the
extraction the netlist was reduced from passed with at most 0.16%. The
comparison refuses two runs of one netlist, and its unit tests hold a case
just past 2% either way on every figure, the worst of unequal values in both
orders, and missing, garbled and repeated figures.

Two extractions of the same array by ``signoff extract``, at 12:04 UTC and
13:12 UTC on 2026-12-25, numbered the pieces of the nets differently and
gave the same figures within 0.03% except ``diff_10ps_mv``, which moved from
104.89 to 108.15 mV at tt on the full netlist. Within one extraction the
reduced and the full netlist agree within 0.16% on it. The same netlist with
its lines shuffled gave the same figures to every digit, and the devices of
cell x9_16 hang on net pieces of the same resistances in both extractions,
so the two differ in the circuit and not in the arithmetic. The datasheet figures
of ``diff_10ps_mv`` are those of one extraction, and the cause is not yet
known, so it stands in ``signoff/pending`` as
``sirlay:check:extraction_repeat``.

bank16 takes a reduced netlist only after its bank bench on both netlists
agrees within 2% on ``diff_mv`` and ``latch_diff_mv`` at tt and at the
corner of the smallest ``diff_mv``. Until then it is signed off on Magic's
full extraction (``sirlay:review:V4``).

5 Budget
--------

The whole CI is budgeted at 100 CPU minutes, because CI may run on 2 cores
and must end within 60 minutes. The budget of each step and its price are
given in the following table, measured in the CI run of section 1 where the
step runs today and estimated from the reduced netlist for the benches not
yet built.

.. list-table::
   :header-rows: 1

   * - step
     - budget (CPU min)
     - priced (CPU min)
     - source of the price
   * - crate build, release, cold
     - 3
     - 1.6
     - measured, section 1
   * - ``sirlay build``
     - under 1
     - 0.0
     - measured, section 1
   * - DRC, LVS and extraction of all cells
     - 15
     - about 6
     - 1.0 measured for today's cells (the cell sign-off's DRC, LVS and
       extraction, the array's extraction and reduction, section 1); bank16
       estimated at three times and bank16p at four times the array's 40 s
       of DRC, LVS and extraction
   * - cell benches, nine corners, read_snm_mc
     - 5
     - 2.6
     - measured, section 1 (butterfly, retention, write trip, area)
   * - primitive, periphery and array benches
     - 10
     - 14.1
     - measured, section 1: decoder, flip-flop, array and row path in the
       cell sign-off (11.9) and the whole primitive sign-off (2.1)
   * - column path bench, nine corners
     - none
     - 26.8
     - measured, section 7: about 180 s a corner on the array's reduced
       netlist
   * - sense_offset, 40 samples, and its cross-check
     - 3
     - 11.5
     - measured, section 7: 4.2 for the 40 samples and 7.3 for the
       cross-check's sweep
   * - fault sense_isolation_enable
     - none
     - about 4
     - estimated at the 40 samples of sense_offset
   * - bank, nine corners, 9 cycles
     - 8
     - 91
     - estimated: 9 cycles of 150 points at 0.45 s
   * - bank_part, nine corners, 9 cycles
     - 12
     - 132
     - estimated: 9 cycles of 150 points at 0.65 s
   * - pattern, three corners, 45 cycles
     - 10
     - 152
     - estimated: 45 cycles of 150 points at 0.45 s
   * - pattern_part, three corners, 45 cycles
     - 15
     - 219
     - estimated: 45 cycles of 150 points at 0.65 s
   * - energy, tt, both banks
     - 5
     - 44
     - estimated: a sequence of 16 cycles of 150 points on each bank at tt
       (0.45 and 0.65 s), reads and writes of both polarities in all four
       banks
   * - faults
     - 10
     - 7
     - measured, section 1: the cell sign-off's four faults (6.9); the
       primitive faults are in the primitive sign-off above
   * - unit and script tests, SNM cross-check, N-curve
     - none
     - 1.0
     - measured, section 1
   * - array bench on both netlists, ff_cold
     - none
     - 2.8
     - measured, section 1
   * - bank bench on bank16's full extraction, one corner
     - none
     - about 42
     - estimated: 9 cycles of 150 points at 1.85 s, the bank16 price times
       the array's ratio of full to reduced CPU (168 s to 41 s, section 2)
   * - whole CI
     - 100
     - about 755
     - the sum; the CI of commit 4528a98, before the column path, took 29.2 measured

The bank estimates start from the row path bench on the reduced netlist,
which holds the array, the decoder and four flip-flops (26,070 equations)
and cost 0.40 s of CPU a time point at tt (121 s for 299 points, section 2,
which includes the load of the deck). bank16 adds the column path, 13 input
registers and the control, about 400 devices, so it is taken at 0.45 s a
point, and bank16p, with about 4,100 devices, at 0.65 s. The row path took
about 100 points a cycle of 1.6 ns with its step left to the integrator.
A bank cycle of 10 ns holds the clock, the word-line pulse, the precharge,
the sense enable and a write, so it is taken at 150 points. The cycles are
those that the review rows ask for: 9 for the bank bench (standby, a write
and a read of each polarity, the cycle with rd_en and wr_en high and its
read-back, and the guard word first and last) and 45 for each march.

The order of what gives way was applied. Every bench already leaves its
step to the integrator, so its points follow its edges and not the clock
period, and raising the maximum step or shortening the period saves little.
No cycle of the marches repeats a case, because each covers a row, a mux
position, a polarity or a review case. The bank benches then need about
640 CPU minutes against the 50 that the budget gives them.
Within those lines a bank bench could spend about 120 points a corner and a
march about 440, under one cycle and about three cycles, which cannot cover
their cases. The overrun stands in ``signoff/pending`` as
``sirlay:budget:banks`` with these figures, and the cost of a timepoint
must come down by about ten before the banks fit. With the run of the bank
bench on bank16's full extraction that CI is to keep, the whole CI is
priced at about 755 CPU minutes against 100. Of the lines measured today,
the primitive, periphery and array benches take 14.1 CPU minutes against
their 10, most of it the row path and the decoder, and the measured lines
together take 29.2 minutes.

6 Memory and parallel runs
--------------------------

The peak of one run is 2.0 GB for the array bench and 2.3 GB for the row
path bench, most of it the kit's models. ``signoff`` starts one run a core,
so 8 runs on this machine take at most 18.4 GB of its 23 GB, and 2 runs on
a 2-core machine take 4.6 GB, so CI calls ``signoff run`` without ``-j``.
A bank run is estimated at 2.5 GB (bank16) and 2.7 GB (bank16p) from the
same model load and its extra nodes, which allows 8 at once in 23 GB.
``-j N`` for the bank benches is set from the measured peak of the first
bank run (``sirlay:review:U1``).

7 Column path benches
---------------------

The column path adds three benches, listed in the following table with the
run that measured each. The time is that of ``/usr/bin/time -v`` around
``signoff sim``, CPU as user and system time, and the peak is the largest
process.

.. list-table::
   :header-rows: 1

   * - bench
     - run
     - wall (s)
     - CPU (s)
     - peak (MB)
   * - ``column_path``, nine corners
     - ``--corner`` all nine ``-j 5``, commit ``ff0db39``, 18:02 UTC
     - 365
     - 1,606
     - 2,175
   * - ``sense_offset``, 40 samples at tt
     - ``--samples 40 -j 3``, commit ``ff0db39``, 18:00 UTC
     - 88
     - 250
     - 109
   * - cross-check, ``sense_offset`` and ``sense_offset_sweep`` on two
       samples
     - ``bash benches/sense_offset_crosscheck.sh``, commit ``0c79a44``
       with the bench in the working tree, 17:06 UTC
     - 220
     - 437
     - 125

One corner of ``column_path`` takes 172 to 183 s of CPU for about 610 time
points in its first transient and 125 in its second, at about 0.25 s a time
point, and 2.1 GB. As for the array and row path benches, the cost is the
factoring of the array's rc netlist, and about 13 s of each run is spent
reading and expanding its deck. The two rows of the bench hold at all nine
corners, so the cell sign-off runs it nine times. A sample of
``sense_offset`` is 14 transients of the extracted sense amplifier, 5 to
6 s. The cross-check's sweep takes 601 decisions a sample, about 217 s,
and CI runs it once on two samples. The planted fault
``sense_isolation_enable`` runs the 40 samples once more.

Together the column path adds about 42 CPU minutes to CI against the 3 of
its line in the budget of section 5, and the whole CI is priced at about
755 CPU minutes. The overrun stands in ``signoff/pending`` with the
bank benches.
