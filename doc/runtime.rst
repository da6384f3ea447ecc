.. ===========================================================================
.. runtime.rst -- measured wall time and memory of the CI run
.. ===========================================================================

Runtime of the CI run
=====================

The CI run builds the crate from source, writes the views, runs the unit
tests, the SNM cross-check and the whole sign-off run. Only the bit-cell tile
is signed off so far, so the run is short. The bank benches, which dominate
the planned budget, stand in ``signoff/pending`` as
``sirlay:doc:runtime_banks`` until a bank exists.

1 Measured steps
----------------

Each step was timed with ``/usr/bin/time -f "%e s %M KB"`` on a clean clone
of commit ``9065825``, on 2026-12-24 at 21:37 UTC, one step after the other
with nothing else running. The 8-core figures are from the machine as it is,
and the 2-core figures from the same steps under ``taskset -c 0,1``. Peak
memory is the largest resident set of one process of the step. The cargo
build starts from an empty ``CARGO_HOME`` and an empty ``target/``, so it
includes fetching the crates. The steps are listed in the following table.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - wall time, 8 cores (s)
     - wall time, 2 cores (s)
     - peak memory (MB)
   * - build, release, cold
     - ``cargo build --release --locked``
     - 19.2
     - 48.6
     - 334
   * - views
     - ``target/release/sirlay build``
     - 0.0
     - 0.0
     - 3
   * - unit tests
     - ``cargo test --release --locked``
     - 1.6
     - 2.6
     - 225
   * - SNM cross-check
     - ``bash benches/snm_crosscheck.sh``
     - 11.5
     - 12.7
     - 131
   * - sign-off
     - ``signoff run signoff/sram.toml``
     - 7.6
     - 22.8
     - 406

Inside the sign-off run, DRC in Magic and KLayout took 5 s and the spec
check 6 s on 8 cores. The spec check runs the butterfly bench 49 times: nine
corners and 40 mismatch samples at tt, each on the extracted tile.

2 Whole CI run
--------------

``.ci/run`` on a clean clone of commit ``9065825`` with an empty ``HOME``
and ``CI=true``, ended at 21:36 UTC, took 38 s of wall time on 8 cores, with a peak of 411 MB,
and exited with 0. The sign-off run ended in ``SIGNOFF OPEN``.
