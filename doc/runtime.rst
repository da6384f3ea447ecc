.. ===========================================================================
.. runtime.rst -- measured wall time and memory of the CI run
.. ===========================================================================

Runtime of the CI run
=====================

The CI run builds the crate from source, writes the views, runs the unit
tests, the SNM cross-check, the N-curve characterisation and the whole
sign-off run. Only the bit-cell tile is signed off so far, so the run is
short. The bank benches, which dominate the planned budget, stand in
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

2 Whole CI run
--------------

``.ci/run`` on a clean clone of commit ``17814a6`` with an empty ``HOME``
and ``CI=true``, beside the project, took 110 s of wall time on 8 cores,
ending at 02:08 UTC on 2026-12-25, and 236 s with the whole run held to two
cores by ``taskset -c 0,1``, ending at 02:12 UTC. Both had a peak of 410 MB
and exited with 0, and both sign-off runs ended in ``SIGNOFF OPEN``.
