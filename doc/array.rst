.. ===========================================================================
.. array.rst -- datasheet of the 16x16 bit-cell array
.. ===========================================================================

array16x16: 16 x 16 bit-cell array
==================================

``array16x16`` holds 16 rows by 16 columns of the 6T cell ``cell6t`` inside
one ring of dummy cells, with a replica column and four replica rows for
sense timing. Rows are flipped and columns mirrored alternately, so that
neighbouring cells share their supply, bit-line and word-line contacts. The
bit lines run vertically in met2, and each word line is poly strapped in met1
across every cell. Strap rows hold the substrate and well taps and join the
met2 supply lines of every column to met1 bars. The cell is drawn by
``src/cells/array.rs``.

The load figures of section 3 come from ``signoff sim signoff/sram.toml
array --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot -j 3``
at commit ``e0b7cf3``, started at 13:00:10 UTC and ended at 13:03:00 UTC on
2026-12-25. These figures are characterisation, apart from the two rows of
section 3.2. All corners are at 1.8 V, and the bench runs on the reduced rc
netlist described at the start of section 3.

1 Structure
-----------

The cell is 6.83 um wide and 0.905 um tall, with the pull-down devices N1
and N2 at 1.62/0.15 um, the access devices N3 and N4 at 1.08/0.15 um and the
pull-up devices P5 and P6 at 0.42/0.15 um. Instances are named
``x{row}_{column}``, and the rows and columns are assigned as listed in the
following table.

.. list-table::
   :header-rows: 1

   * - row or column
     - contents
     - ties
   * - row 0
     - bottom dummy row
     - word line to vss
   * - rows 1 to 16
     - live rows, row 1 on wl0 to row 16 on wl15
     -
   * - row 17
     - top dummy row
     - word line to vss
   * - rows 18 to 21
     - replica rows on rwl0 to rwl3, above the top strap row
     -
   * - column 0
     - left dummy column
     - both bit lines to vdd
   * - columns 1 to 16
     - live columns, column 1 on bl0/blb0 to column 16 on bl15/blb15
     -
   * - column 17
     - replica column on rbl
     - complement bit line to vdd
   * - column 18
     - right dummy column
     - both bit lines to vdd

Strap rows, 2.15 um tall, are placed at the bottom of the array, between wl7
and wl8, and at the top below the replica rows. Each carries a vdd and a vss
bar in met1 across the full width. The outline is 19 cells by 22 cell rows
and three strap rows, and the LEF size is 130.14 um by 26.685 um, because the
edge cells draw up to 0.2 um past their own outlines.

The replica column stores 1 on rbl in every live row (``cell6t_one``), so a
live access never discharges rbl. Each replica row holds a cell storing 0 on
rbl in the replica column (``cell6t_zero``), so each rwl discharges rbl
through exactly one cell. In the live columns the replica rows hold cells
without bit-line contacts (``cell6t_nobl``), which load their word line with
gates only. Every word line, wl0 to wl15 and rwl0 to rwl3, therefore gates 38
access devices. Every live bit line carries 18 access drains and rbl
carries 22.

2 Ports
-------

Each word-line pin sits at the left end of its line, on the row driver's
side, and each bit-line pin at the bottom end, on the side of the column
periphery. With ``parasitics = "rc"``, the extraction puts each port node at
its label, so the port is the near end of its line. The far end of a word
line is at the right, past column 16, the replica column and the right dummy
column. The ports are listed in the following table, in their order.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer
     - pin
   * - bl0, blb0 to bl15, blb15
     - inout
     - met2
     - bottom end of the column
   * - rbl
     - inout
     - met2
     - bottom end of the replica column
   * - wl0 to wl15
     - input
     - met1
     - left end of the row
   * - rwl0 to rwl3
     - input
     - met1
     - left end of the replica row
   * - vdd
     - power
     - met1
     - bar across each strap row
   * - vss
     - ground
     - met1
     - bar across each strap row

3 Loads
-------

The array is signed off on a reduced rc netlist rather than on Magic's full
extraction. ``make views`` extracts the array with ``signoff extract
signoff/sram_full.toml array16x16``, a second configuration that lists the
array without an ``extracted`` netlist, and copies the result to
``build/pex/array16x16_full.spice``. ``pex/reduce.py`` then writes
``build/pex/array16x16.spice``, which ``signoff/sram.toml`` names as the
array's ``extracted`` netlist. The reduction makes two changes:

- On vdd and vss, every supply resistor above 10 kOhm is dropped (986 on vdd
  and 7,506 on vss). These resistors run through wells and diffusion beside
  a metal path. Wherever two pieces of a supply net would otherwise part,
  the lowest of the dropped resistors between them is added back.
- Every coupling capacitor that touches no word line (wl, rwl) and does not
  join two array lines (bl, blb, rbl, wl, rwl) is replaced by its full value
  to vss at each signal end. An end on a supply is dropped.

Devices, signal resistors and ports are unchanged, and the capacitors fall
from 32,813 to 14,497. Section 4 of ``doc/runtime.rst`` gives the study that
chose this reduction. ``make test`` also runs the array bench at ff_cold on
both netlists, and ``benches/netlist_compare.py`` fails unless every
compared figure agrees within 2%. It refuses two runs of the same netlist.
``diff_1ns_mv`` is left out of the comparison, because it is a full swing.

3.1 Bench
~~~~~~~~~

The array bench is a command bench. ``benches/array.py`` finds the far end
of wl8 in the netlist, writes the stored states, fills in
``benches/array.sp`` and runs ngspice once for each corner. The far end is
the gate node of the access device that joins wl8 to ``xx9_16_qb``, the blb15
side of cell x9_16, because blb15 (x = 114.81 um) lies right of bl15
(x = 110.69 um). The driver stops with an error unless exactly one device
matches, and also unless every storage net it sets by name is in the
netlist. In the reduced netlist the node is ``wl8__label14xt5``.

Every other bit line is tied to VDD and every other word line to ground.
Cell x9_16 stores 0 on the bl15 side and every other live cell stores 1
there, so the leakage of the column works against the differential. The
replica column and the replica cells hold the states given in section 1.
The storage nets of the dummy ring and of the replica rows' cells in the
live columns carry no name in the extraction. The driver finds these 142
latches as cross-coupled pairs of NMOS pull-downs (function ``latches``)
and stores 1 on the net whose name sorts first, because a latch left to the
operating point can sit near its metastable point.

Every storage net is held to the rail it stores through a switch (ron
100 Ohm, roff 1e12 Ohm) that is on while the operating point is found. The
switch control falls 1 ps into the transient with an edge of 10 ps, so the
switches open at about 6 ps. Only bl15, blb15 and rbl are set with ``.ic``,
because ngspice scans every matrix row for each net listed in ``.ic`` at
every Newton iteration of the operating point. With the 816 storage nets
listed there, an iteration took about 4 s, and with the switches the
operating point at tt takes 20 iterations and about 2 s. The switches must
start on, because with them off the operating point fell back on gmin
stepping. The driver fails the run if the operating point falls back from
Newton's method to gmin stepping, source stepping or a transient operating
point.

One transient of 2.0 ns, with a maximum step of 50 ps, holds four phases:

- With every word line low, a 40 uA current step discharges bl15 and rbl
  from VDD while blb15 is held. Each capacitance is the step current times
  the time to fall from VDD - 0.1 V to VDD - 0.4 V, over 0.3 V.
- Both lines are precharged again through 1 Ohm switches, and the switches
  of bl15 and blb15 then open. wl8 is driven at its port by a ramp of 20 ps
  from 0 to 100%. The word-line delay is the time from 50% at the port to
  50% at the far end. ``diff_10ps_mv`` is v(blb15) - v(bl15) 10 ps after the
  far end crosses 50%, and ``diff_1ns_mv`` is the same difference 1 ns after
  the port crosses 50%.
- bl15 and blb15 are held at VDD again at 1.45 ns with wl8 still high. The
  read current is the current into bl15 250 ps later.
- At 1.75 ns one source raises rwl0 to rwl3 together with a ramp of 20 ps,
  while rbl is held at VDD through its precharge switch. The replica current
  is the current into rbl 250 ps later, at 2.0 ns.

The driver fails the run if the read current or the replica current moved
by 1% or more over its last 100 ps. The integration is Gear's, because the
trapezoidal rule rang in the current of the precharge switch after it
closed on a discharged bit line. The figures are given in the following
table.

.. list-table::
   :header-rows: 1

   * - corner
     - bl_cap_ff
     - replica_cap_ff
     - wl_delay_ps
     - diff_10ps_mv
     - diff_1ns_mv
     - read_current_ua
     - replica_current_ua
   * - tt
     - 18.9996
     - 21.0342
     - 3.3194
     - 104.747
     - 1822.14
     - 343.600
     - 1299.41
   * - ss_cold
     - 19.4920
     - 21.6239
     - 3.2819
     - 93.219
     - 1821.17
     - 337.021
     - 1271.74
   * - ss_hot
     - 19.5981
     - 21.7516
     - 3.2866
     - 75.907
     - 1823.42
     - 270.174
     - 1032.45
   * - ff_cold
     - 18.3275
     - 20.2297
     - 3.3522
     - 146.054
     - 1819.86
     - 441.770
     - 1649.79
   * - ff_hot
     - 18.4046
     - 20.3218
     - 3.3587
     - 122.309
     - 1822.64
     - 364.852
     - 1379.43
   * - sf_cold
     - 17.8274
     - 19.6255
     - 3.3192
     - 139.657
     - 1820.55
     - 418.123
     - 1567.86
   * - sf_hot
     - 17.8984
     - 19.7104
     - 3.3263
     - 115.872
     - 1823.40
     - 341.115
     - 1295.21
   * - fs_cold
     - 19.9828
     - 22.2220
     - 3.3158
     - 97.167
     - 1820.75
     - 354.577
     - 1333.03
   * - fs_hot
     - 20.0949
     - 22.3570
     - 3.3195
     - 79.901
     - 1822.98
     - 287.059
     - 1093.17

``diff_10ps_mv`` is not converged at the bench's 50 ps maximum step,
because its time points lie several picoseconds apart across the word-line
edge. Runs with a 2 ps maximum step give lower figures, so this column
overstates the array's differential.

The capacitances follow the junction capacitance of the kit's corners, which
is highest at fs and ss and lowest at sf. The word-line delay moves by 2.3%
over the corners, because the extracted wiring is the same at every corner
and only the gate capacitance changes. ``diff_10ps_mv`` follows the read
current, from 75.9 mV at ss_hot to 146.1 mV at ff_cold. bl15 is fully
discharged long before 1 ns, so ``diff_1ns_mv`` is VDD plus the coupling of
wl8 onto blb15, less the few millivolts left on bl15. The replica current is
3.73 (ff_cold) to 3.82 (ss_hot) times the read current. At every corner
Newton's method found the operating point without gmin stepping.

Magic's full extraction, run at tt with ``benches/array.py`` outside
signoff from 12:40 UTC on 2026-12-25, with the deck of commit ``6c77dec``
and the extraction of 12:04 UTC, gave the figures in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - reduced
     - full
     - difference
   * - bl_cap_ff
     - 18.9996
     - 18.9947
     - +0.03%
   * - replica_cap_ff
     - 21.0342
     - 21.0299
     - +0.02%
   * - wl_delay_ps
     - 3.3194
     - 3.3249
     - -0.17%
   * - diff_10ps_mv
     - 104.747
     - 104.89
     - -0.14%
   * - diff_1ns_mv
     - 1822.14
     - 1822.66
     - -0.03%
   * - read_current_ua
     - 343.600
     - 343.67
     - -0.02%
   * - replica_current_ua
     - 1299.41
     - 1299.75
     - -0.03%

3.2 Rows
~~~~~~~~

The periphery is sized against the word-line delay and the bit-line
capacitance, so both are held by rows of ``signoff/sram.toml`` at tt,
ss_cold and ff_hot, with the limits given in the following table.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - worst of the row's corners
     - margin
   * - wl_delay
     - array.wl_delay_ps
     - at most 4.2 ps
     - 3.3587 ps at ff_hot
     - 25%
   * - bl_cap
     - array.bl_cap_ff
     - at most 24 fF
     - 19.4920 fF at ss_cold
     - 23%

Each limit is a design value with margin over the measured worst. The run
of section 3 reported both rows met. Over all nine corners the word-line
delay is also greatest at ff_hot, and the bit-line capacitance is greatest
at fs_hot, 20.0949 fF, which is also inside the limit.

4 Time step
-----------

The bench was run at tt once more with a maximum step of 10 ps, as
``python3 benches/array.py --max-step 10p`` at commit ``e0b7cf3`` at
13:05 UTC on 2026-12-25, on the netlist and header of the tt run of
section 3. The figures of both steps are compared in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - 50 ps
     - 10 ps
     - difference
   * - bl_cap_ff
     - 18.9996
     - 18.9951
     - 0.02%
   * - replica_cap_ff
     - 21.0342
     - 21.0333
     - 0.00%
   * - wl_delay_ps
     - 3.3194
     - 3.3180
     - 0.04%
   * - diff_10ps_mv
     - 104.747
     - 104.351
     - 0.38%
   * - diff_1ns_mv
     - 1822.14
     - 1822.13
     - 0.00%
   * - read_current_ua
     - 343.600
     - 343.726
     - 0.04%
   * - replica_current_ua
     - 1299.41
     - 1299.48
     - 0.01%
   * - accepted time points
     - 153
     - 295
     -

This comparison does not bound ``diff_10ps_mv``, which is not converged at
either step (section 3).

The run of section 3 accepted 153 time points at each corner but ff_hot
(155) and sf_hot (152). It took 380.8 s of CPU for the nine corners, with a
peak of 2.06 GB a run, and the run with the 10 ps step took 70.1 s of CPU.

5 Hand checks at tt
-------------------

The sums of junction area and perimeter, the wire capacitance of each line
and the Elmore delay come from ``python3 benches/array.py loads NETLIST
1.12`` (and 0.53 and 1.70 in place of 1.12), run at 04:22 UTC on 2026-12-25
on Magic's full extraction of the array. ``python3 benches/array.py loads
build/pex/array16x16.spice 1.12``, run at 13:05 UTC on the netlist of the
run of section 3, gives the same sums and the same Elmore delay on the
reduced netlist, because the reduction moves no capacitance off a bit line
or a word line and changes no signal resistor.

5.1 Bit-line capacitance
~~~~~~~~~~~~~~~~~~~~~~~~

The 18 access drains on bl15 have an area of 3.0348 um2 and a perimeter of
27.220 um, and the extracted capacitors on bl15 sum to 9.301 fF. Since every
neighbouring net is held, the coupling counts in full. The junction terms
come from ``sky130_fd_pr__nfet_01v8__tt.pm3.spice`` in
``libs.ref/sky130_fd_pr/spice`` (cjs = 1.3397e-3 F/m2, mjs = 0.44,
pbs = 0.729 V, cjsws = 3.674e-11 F/m, mjsws = 0.0009, pbsws = 0.2 V,
cjswgs = 2.382e-10 F/m, mjswgs = 0.8, pbswgs = 0.956 V, cgdo =
2.449e-10 F/m). The simulated models of the W 1 to 3 um, L 0.15 to 0.18 um
bin carry the same values, except cjs = 1.35e-3 F/m2 at tt, which the area
term takes. With permod = 1
the perimeter includes the gate edge, which takes the gate-edge sidewall
term over W for each drain. Each junction term is averaged over the swing of
the bench, from 1.4 V to 1.7 V of reverse bias. The terms are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - term
     - basis
     - bl15 (fF)
     - rbl (fF)
   * - area junction
     - 0.818 fF/um2 averaged, 3.0348 and 3.6396 um2
     - 2.48
     - 2.98
   * - isolation sidewall
     - 0.0367 fF/um, perimeter less 18 or 22 times 1.08 um
     - 0.29
     - 0.33
   * - gate-edge sidewall
     - 0.110 fF/um averaged, 18 or 22 times 1.08 um
     - 2.14
     - 2.62
   * - gate-drain overlap
     - 0.245 fF/um, 18 or 22 times 1.08 um
     - 4.76
     - 5.82
   * - extracted wiring
     - capacitors on the net
     - 9.30
     - 9.26
   * - total
     -
     - 18.97
     - 21.01
   * - bench at tt
     -
     - 18.9996
     - 21.0342

Both lines agree with the bench within 0.2%. The rbl figures use its 22
drains, of 3.6396 um2 and 32.660 um.

5.2 Word-line delay
~~~~~~~~~~~~~~~~~~~

wl8 is extracted as 82 resistors among 49 nodes, in loops, because the poly
and its met1 strap run in parallel. ``benches/array.py loads`` therefore
takes the first moment of the response at each node from the nodal
equations with the port held, which is the Elmore delay of a tree. Magic
places the 33.37 fF of wire capacitance of wl8 on four nodes. Each of the 38
gates adds its own load. The oxide capacitance is 8.32 fF/um2 (toxe =
4.148 nm), so a channel of 1.08 um by 0.130 um (L less 2 dlc) gives 1.17 fF,
and the two overlaps give 0.53 fF. On the side storing 0 the channel forms
once wl8 passes the threshold, which gives about 1.37 fF for the swing. On
the side storing 1 no channel forms, and depletion and the overlaps give
about 0.88 fF. Each row holds one of each in every cell, so 1.12 fF is
taken for every gate. The delays at the far node are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - gate load
     - Elmore delay (ps)
   * - overlaps only, 0.53 fF
     - 2.51
   * - mean of both sides, 1.12 fF
     - 3.72
   * - full channel and overlaps, 1.70 fF
     - 4.90
   * - bench at tt, 50% to 50%
     - 3.32

The ramp of 20 ps is about five times the line's time constant, so the 50%
delay approaches the first moment itself rather than 0.69 times it. For one
pole of 3.72 ps the delay under the ramp is 3.61 ps, 9% above the bench. A
step would give about 0.69 x 3.72 ps = 2.56 ps.

5.3 Read current
~~~~~~~~~~~~~~~~

With bl15 and the word line at VDD, the access device N3 is saturated and
the pull-down N1 is in its linear region, with q between them. The device
bench gives at tt a square-law k' of 195.13 uA/V2 and thresholds of
626.96 mV (access) and 618.97 mV (pull-down) in ``doc/devices.csv``, measured
on devices of the drawn 1.08 and 1.62 um (``benches/devices_table.sh`` at
02:42 UTC on 2026-12-25).
The square law alone gives 582 uA at q = 263 mV, 69% above the bench,
because the access device is velocity saturated at an overdrive near 1 V.
With the saturation velocity of the model bin, vsat = 5.60e4 m/s, the
mobility is k' / Cox = 0.0234 m2/Vs and Esat L = 2 vsat L / mu = 0.716 V.
The access current is W Cox vsat (VGS - VT)^2 / (VGS - VT + Esat L), and the
pull-down current k' (W/L) ((VGS - VT) VDS - VDS^2 / 2) / (1 + VDS / (Esat L)).
Equal currents give q = 157 mV and 300 uA, 13% below the bench's
343.60 uA. The body effect and the series resistance are left out.

5.4 Differential
~~~~~~~~~~~~~~~~

The port of wl8 is driven by a ramp of 0 to 1.8 V in 20 ps (90 mV/ps), and
the far end follows 3.3 ps later, so the far end crosses 0.9 V at a time t0
and reaches 1.8 V 10 ps later. The access device starts to conduct at its
constant-current threshold of 0.627 V (``doc/devices.csv``), 3.03 ps before
t0. With the alpha-power law I = I_read ((Vg - Vt) / (1.8 V - Vt))^1.3 and
I_read = 343.6 uA, the charge drawn from bl15 up to t0 + 10 ps is
I_read x 13.03 ps / 2.3 = 1.947 fC, which on 19.0 fF is 102.5 mV. The
bench's figure is not converged (section 3), so this estimate is not
compared with it. blb15 receives the same coupling from wl8 as bl15, so the
coupling cancels in the differential. Measured at the port's
crossing instead of the far end's, or with the sense of the difference
swapped, the figure would differ in size or in sign.

At 344 uA the read current would discharge 19 fF by VDD in 0.10 ns, so bl15
is near ground 1 ns after the word line rises. wl8 couples onto the
floating blb15 through the N4 overlap of x9_16 (0.26 fF, with both
terminals at VDD) and 0.10 fF of extracted wiring, which over 19 fF gives a
rise of 34 mV. The differential is then 1800 + 34 = 1834 mV less the few
millivolts that the 15 cells storing 1 on bl15 leak onto it, against
1822.14 mV from the bench.

5.5 Replica current
~~~~~~~~~~~~~~~~~~~

The tt deck of the run of section 3 was run once more at 13:05 UTC, with
``ngspice -b`` on the same header and netlist, with only rwl0 driven and
rwl1 to rwl3 at ground. One replica cell then gives 340.21 uA,
1.0% below the read current of one live cell in the same deck, 343.60 uA.
Both are the same devices, and the replica cell stores 0 on rbl as the read
cell does on bl15. The four cells give 1299.41 uA, which is 3.82 times one
cell rather than 4. The four replica rows sit side by side at the top of
the replica column, so their current shares the rbl wiring and the vss
path of the top strap, and the drop there is four times larger. A factor of
2 or a current taken with the wrong sign would fall far outside this.

6 Open items
------------

``diff_1ns_mv`` is saturated at 16 rows, because bl15 is fully discharged
well before 1 ns. It shows only the coupling onto blb15 and the leakage
onto bl15, and the read current is the figure that follows the read.
Neither differential nor the replica current is held by a row yet.

``diff_10ps_mv`` depends on the extraction run as well as on the layout.
Two extractions of the same array, at 12:04 UTC and 13:12 UTC on
2026-12-25, numbered the net pieces differently and gave 104.89 and
108.15 mV at tt on the full netlist, while every other figure agreed within
0.03%. The figures of section 3 come from the extraction of 12:54 UTC. The
cause is not yet found, and it stands in ``signoff/pending`` as
``sirlay:check:extraction_repeat``.

The far end of wl8 is not its slowest gate in this extraction. One of the
four nodes that carry the wire capacitance of wl8 (8.34 fF each) is the gate
of the q-side access device of x9_12, which sits on 751 Ohm of poly, and its
Elmore delay is 8.23 ps against 3.72 ps at the far end, with the gate load
of 1.12 fF. The bench measures the far end, as the row requires, so a
slower gate inside the row is not held by ``wl_delay``.
