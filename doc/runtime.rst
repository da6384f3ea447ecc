.. ===========================================================================
.. runtime.rst -- measured wall time and memory of the CI run
.. ===========================================================================

Runtime of the CI run
=====================

The CI run builds the crate from source, writes the views, runs the unit
tests, the SNM cross-check, the N-curve characterisation and the whole
sign-off runs of the cells and the primitives. The bit-cell tile and the
16x16 array are signed off so far, and the array bench is the longest step.
The bank benches, which dominate the planned budget, stand in
``signoff/pending`` as ``sirlay:doc:runtime_banks`` until a bank exists.

1 Measured steps
----------------

Each step was timed with ``/usr/bin/time -f "%e s %M KB"`` on a clean clone
of commit ``0007311``, starting at 22:20 UTC on 2026-12-24, one step after
the other with nothing else running. The 8-core figures are from the machine
as it is, and the 2-core figures from the same steps under ``taskset -c
0,1``. Peak memory is the largest resident set of one process of the step,
the larger of the two passes. The cargo build starts from an empty
``CARGO_HOME`` and an empty ``target/``, so it includes fetching the crates.
The steps are listed in the following table.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - wall time, 8 cores (s)
     - wall time, 2 cores (s)
     - peak memory (MB)
   * - build, release, cold
     - ``cargo build --release --locked``
     - 16.9
     - 49.9
     - 332
   * - views
     - ``target/release/sirlay build``
     - 0.0
     - 0.0
     - 3
   * - unit tests
     - ``cargo test --release --locked``
     - 3.3
     - 6.3
     - 277
   * - SNM cross-check
     - ``bash benches/snm_crosscheck.sh``
     - 9.4
     - 9.3
     - 132
   * - N-curve, nine corners
     - ``signoff sim signoff/sram.toml ncurve``
     - 3.1
     - 4.1
     - 108
   * - sign-off
     - ``signoff run signoff/sram.toml``
     - 43.1
     - 105.6
     - 410

Inside the sign-off run of the CI run below, DRC in Magic and KLayout took
4 s, the spec check 28 s and the two planted faults 9 s on 8 cores. The
second fault was added after the step table above was measured. The spec check
runs the butterfly bench 49 times (nine corners and 40 mismatch samples at
tt), and the write-trip, retention and cellarea benches at nine corners, each
on the extracted tile. The retention search is the longest bench, about 16 s
of one core for each corner (tt, in the 8-core pass above).

The primitive demo cells added a second sign-off run and one more test
script. Both were timed in the same way on commit ``ce98d47`` at 02:00 UTC
on 2026-12-25, and are listed in the following table.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - wall time, 8 cores (s)
     - wall time, 2 cores (s)
     - peak memory (MB)
   * - primitive sign-off
     - ``signoff run signoff/primitives.toml``
     - 19.2
     - 49.9
     - 410
   * - testbench cases
     - ``bash tests/benches/run.sh``
     - 11.5
     - 11.0
     - 104

The 8-core primitive run was taken on commit ``46188b1`` at 01:52 UTC, with
the same cells and benches. Commit ``9ed8dba`` adds eight variant cells,
which check DRC, LVS, extraction and LEF only, and its primitive run took
18.6 s on 8 cores with a peak of 405 MB. Inside it, DRC of the four demo cells took 4 s,
the spec check 5 s (the pair offset bench 40 times at tt and the mirror
ratio bench at nine corners) and the two planted faults 14 s.

The array ``array16x16`` added its extraction and the ``array`` bench to
the cell sign-off run. ``signoff run signoff/sram.toml --only
drc,lvs,pex,lef`` on the tree of commit ``f660260`` (02:48 UTC on
2026-12-25, 8 cores) took 26.3 s of wall time with a peak of 414 MB, of
which the extraction with wire resistance (``pex``) took 23 s. The bench
is far dearer than its device count suggests, because the 25,000 resistors
and 33,000 capacitors of the extracted array fill its matrix in from
215,000 to about 2 million entries. One corner takes 0.5 to 0.8 s a
timepoint and about 47 s for the operating point. Each corner was timed
with ``/usr/bin/time -v python3 benches/array.py`` at commit ``ccc5e8c``
(03:55 to 04:06 UTC, four at a time on 8 cores), as listed in the
following table.

.. list-table::
   :header-rows: 1

   * - corner
     - wall time (s)
     - CPU time (s)
     - peak memory (MB)
   * - tt
     - 184.7
     - 181.8
     - 2,047
   * - ss_cold
     - 169.0
     - 166.2
     - 2,047
   * - ss_hot
     - 197.3
     - 193.8
     - 2,046
   * - ff_cold
     - 183.2
     - 181.0
     - 2,047
   * - ff_hot
     - 219.8
     - 217.3
     - 2,047
   * - sf_cold
     - 200.2
     - 196.7
     - 2,047
   * - sf_hot
     - 240.7
     - 238.9
     - 2,047
   * - fs_cold
     - 191.3
     - 188.9
     - 2,047
   * - fs_hot
     - 221.6
     - 220.6
     - 2,047
   * - tt, 10 ps maximum step
     - 340.0
     - 337.7
     - 2,046

The sign-off run uses the bench only at tt, ss_cold and ff_hot, the corners
of its two rows, which is about 10 CPU minutes. With a peak of 2.05 GB a
run, the 23 GB of this machine hold ten array runs side by side, so the
default of one run a core stays inside memory on 8 cores (16.4 GB). The
nine-corner characterisation of ``doc/array.rst`` (``signoff sim
signoff/sram.toml array -j 4``) took 8 min 26 s of wall time and 1,481 s
of CPU time, extraction included, and runs outside CI.

The row path added its cells to the extraction and three benches to the
spec check. The flip-flop bench runs 39 trials a corner in one ngspice
process, 4.7 to 6.2 s of CPU a corner, and the nine corners of ``signoff
sim signoff/sram.toml dff -j 9`` at commit ``c7b1632`` took 48 s of CPU
with extraction. The ``dff_static`` bench took 15 s of CPU for its nine
corners (commit ``79ac4e2``). One tt corner of the ``decoder`` bench, on
the decoder extracted with wire resistance, took 27.5 s of wall time and a
peak of 211 MB when its deck of the whole sign-off run at commit
``fad68ba`` was run again directly with ``/usr/bin/time``, which lets ngspice use
two threads, so the nine corners cost about 4 CPU minutes in the run. The
whole cell sign-off ``signoff run signoff/sram.toml -j 6`` at commit
``fad68ba`` (06:55 to 07:05 UTC on 2026-12-25, 8 cores) took 10 min 29 s of
wall time and 24 min 49 s of CPU, with 303 s in the spec check and 320 s in
the four planted faults, two of which simulate their row at nine corners.

The ``row_path`` bench runs the four extracted flip-flops, the decoder and
the array extracted with wire resistance in one deck, and is the dearest
bench of the cell sign-off. At tt, ss_cold and ff_hot, the corners of its
rows, the ngspice process took 411, 456 and 726 s of CPU with a peak of
about 2.26 GB, in ``signoff sim signoff/sram.toml row_path --corner
tt,ss_cold,ff_hot,sf_cold -j 4`` at commit ``84c1490`` (08:24 to 08:38 UTC
on 2026-12-25), so it adds about 27 CPU minutes to the sign-off run. Most of
a run is the operating point, and ff_hot (and sf_cold, 812 s) still fall
back on gmin stepping there (``doc/periphery.rst``, section 6.1). The other
corners run outside CI.

2 Whole CI run
--------------

``.ci/run`` on a clean clone of commit ``fa412c2`` (the row path merged,
before the deck held en low through the operating point), with an empty
``HOME`` and ``CI=true``, took 1,168 s of wall time and 58.5 CPU minutes on
8 cores, from 08:10 to 08:29 UTC on 2026-12-25, with a peak of 2.3 GB. Its
cell sign-off spent 934 s in the spec check, which waits on the three
row_path corners, and 141 s in the faults, and ended in ``SIGNOFF OPEN``.
``.ci/run`` on a clean clone of commit ``670b153``, with the deck that holds
en low through the operating point, took 1,433 s of wall time and 72.7 CPU
minutes on 8 cores, from 08:42 to 09:06 UTC on 2026-12-25, with a peak of
2.3 GB. Its spec check took 1,147 s, longer than the 934 s before, so at
least one row_path corner of this extraction spent longer in gmin stepping
than the runs of ``doc/periphery.rst``. The two-core case was not measured
after the row path. The spec check waits on three row_path corners of up to
about 19 minutes each, which two cores take in two rounds, so the two-core
run is estimated at 45 to 55 minutes, inside the 60 minutes but with little
margin, and it stands in ``signoff/pending`` as
``sirlay:doc:runtime_rowpath`` until it is measured or the operating point
of the row path is made cheaper.
The runs below predate the row path.

``.ci/run`` on a clean clone of commit ``ba92156`` with an empty ``HOME``
and ``CI=true``, beside the project, took 4 min 50 s of wall time and
16 CPU minutes on 8 cores, ending at 04:38 UTC on 2026-12-25, and 9 min 21 s
with the whole run held to two cores by ``taskset -c 0,1``, ending at 04:49
UTC. In the two-core run the spec check of the cell sign-off took 403 s, most
of it the array bench at three corners. Both had a peak of 2.05 GB (one
array run) and exited with 0, and both sign-off runs ended in ``SIGNOFF
OPEN``. The earlier run of commit ``17814a6``, before the array, took 110 s
on 8 cores and 236 s on two.
