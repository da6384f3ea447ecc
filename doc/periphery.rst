.. ===========================================================================
.. periphery.rst -- datasheet of the row and column paths
.. ===========================================================================

Periphery: the row and column paths
===================================

The row path registers the four row-address bits at the rising clock edge,
predecodes them in two 2-to-4 predecoders gated by the word-line enable, and
drives one of 16 word lines through a NAND2 and an inverter pitch-matched to
the array. The column path precharges every bit-line pair while the clock is
low, selects one column of four for each data bit, and either writes it from
the write driver or reads it into a latch sense amplifier. Every cell is
drawn by the crate from the ``Row`` of the ``Mos`` primitive, the sense
amplifier's latch pair from the ``MatchedPair`` primitive, and each is signed
off in ``signoff/sram.toml`` with DRC, LVS and extraction and placed by the
bank of a later step.

1 Gate style
------------

The flip-flop, the gates and the predecoder are drawn by
``src/cells/logic.rs`` as two device rows, NMOS over the vss rail and PMOS
under the vdd rail, with their gate pads facing a channel between them. A
finger of the NMOS row and the finger above it in the PMOS row share their
x, and where they carry one gate net their pads are joined in poly. Each
row is cut into segments of shared diffusion, so a series stack shares its
inner columns and parallel devices share their rails.

Every net but the rails runs on met2 tracks in four bands: under the NMOS
row for its columns, in the lower channel for NMOS and joined gate pads, in
the upper channel for the PMOS pads of split gates, and over the PMOS row.
Columns reach their band by met1 stripes and pads by met1 risers, so no two
met1 verticals of different nets meet. A net in more than one band, and
every port, joins its tracks with one vertical met3 spine, and the ports are
labelled on those spines. Tracks are given by the left-edge rule and spines
take the free slot nearest the mean x of their net. A substrate tap bar lies
under the vss rail and an n-well tap bar under the vdd rail, drawn by
``TapRing``, so every diffusion lies within a few um of a tap of its well.

The NMOS fingers are 0.70/0.15 um and the PMOS fingers 1.10/0.15 um, each
inside one of the kit's model bins (0.65 to 0.74 um and 1.0 to 1.26 um).
A gate that drives a long line gets more fingers rather than wider ones.

2 Cells
-------

The cells of the row path are listed in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - size (um)
     - devices
   * - ``inv``
     - y = not a
     - 1.31 x 5.59
     - 2
   * - ``nand2``
     - y = not (a and b)
     - 1.94 x 5.59
     - 4
   * - ``nand3``
     - y = not (a and b and c)
     - 2.57 x 5.59
     - 6
   * - ``predecode2to4``
     - p\ *i* = en and (a1 a0 = *i*), from a0, a0b, a1, a1b
     - 11.97 x 6.91
     - 40
   * - ``dff``
     - rising-edge flip-flop, d to q and qb
     - 7.09 x 10.07
     - 22
   * - ``row_driver``
     - wl0 = pa0 and pb, wl1 = pa1 and pb, for a pair of rows
     - 21.075 x 1.81
     - 12
   * - ``row_decoder16``
     - wl\ *r* = en and (a3 a2 a1 a0 = *r*), two predecoders and eight drivers
     - 41.285 x 26.685
     - 176

``inv``, ``nand2`` and ``nand3`` share one height, 5.59 um, so that they
abut in a row. They drive a fanout of about four gates of their own size.
The predecoder's inputs come from the flip-flops' q and qb, so it needs no
inverter of its own.

3 Devices
---------

3.1 Flip-flop
~~~~~~~~~~~~~

``dff`` is a static master-slave flip-flop with transmission gates and
clocked tristate keepers. The master is open while the clock is low and the
slave while it is high, and each latch is held by its keeper while its gate
is shut, so the flip-flop keeps its state with the clock stopped in either
phase. It has no reset. Its devices are listed in the following table, with
the NMOS at 0.70/0.15 um and the PMOS at 1.10/0.15 um.

.. list-table::
   :header-rows: 1

   * - stage
     - NMOS (drain, gate, source)
     - PMOS (drain, gate, source)
   * - clock inverter
     - ckb, clk, vss
     - ckb, clk, vdd
   * - clock inverter
     - ck, ckb, vss
     - ck, ckb, vdd
   * - master gate
     - d, ckb, m
     - d, ck, m
   * - master keeper
     - m, ck, x1 and x1, mb, vss
     - m, ckb, x2 and x2, mb, vdd
   * - master inverter
     - mb, m, vss
     - mb, m, vdd
   * - slave gate
     - mb, ck, s
     - mb, ckb, s
   * - slave keeper
     - s, ckb, y1 and y1, q, vss
     - s, ck, y2 and y2, q, vdd
   * - output inverter
     - q, s, vss
     - q, s, vdd
   * - complement inverter
     - qb, q, vss
     - qb, q, vdd

3.2 Gates and predecoder
~~~~~~~~~~~~~~~~~~~~~~~~

The gates use the same fingers, NMOS 0.70/0.15 um and PMOS 1.10/0.15 um,
and their devices are listed in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - NMOS
     - PMOS
   * - ``inv``
     - 1, y to vss
     - 1, vdd to y
   * - ``nand2``
     - 2 in series, y to vss
     - 2 in parallel, vdd to y
   * - ``nand3``
     - 3 in series, y to vss
     - 3 in parallel, vdd to y
   * - ``predecode2to4``, each output
     - NAND3: 3 in series; inverter: 2 in parallel
     - NAND3: 3 in parallel; inverter: 2 in parallel

Each output of ``predecode2to4`` is a NAND3 of its two address inputs and
en, followed by an inverter of two fingers in each row, which drives its
predecoded line along the decoder. The inputs of each output are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - output
     - NAND3 inputs
   * - p0
     - a0b, a1b, en
   * - p1
     - a0, a1b, en
   * - p2
     - a0b, a1, en
   * - p3
     - a0, a1, en

3.3 Row driver
~~~~~~~~~~~~~~

``row_driver`` serves two rows of the array, so it is 1.81 um tall and
meets the array's word-line pins by abutment. Its gates run along the row.
Every device is one horizontal poly finger, and each stack of diffusion
holds the lower row's device on its lower gate and the upper row's device
on its upper gate, with three contact bands between them. Bands of one net
in neighbouring stacks are joined in met1, and gates of one net continue in
poly across the gap. The NAND2 of both rows shares one footer, gated by the
common B line, so that each series NMOS fits one stack. The stacks are
listed in the following table, from the input side to the array side, as
the nets of the lower band, lower gate, middle band, upper gate and upper
band. Every gate length is 0.15 um.

.. list-table::
   :header-rows: 1

   * - stack
     - kind
     - W (um)
     - nets
   * - footer
     - NMOS
     - 1.5
     - vss, pb, m, pb, vss
   * - inputs
     - NMOS
     - 1.5
     - na, pa0, m, pa1, nb
   * - pull-up
     - PMOS
     - 1.1
     - na, pa0, vdd, pa1, nb
   * - pull-up
     - PMOS
     - 1.1
     - na, pb, vdd, pb, nb
   * - driver
     - PMOS
     - 6.0
     - wl0, na, vdd, nb, wl1
   * - driver
     - NMOS
     - 2.8
     - wl0, na, vss, nb, wl1

vss runs along the bottom edge and vdd along the top edge in met1. The
decoder mirrors every other driver, so that neighbours share a rail, and a
mirrored driver's lower pins then serve the upper row of its pair. The two
pb gates meet in poly under the vss rail. A substrate tap sits under the
vss rail on the input side and another beside the driver NMOS, and an
n-well tap sits on the vdd band between the pull-ups. The driver PMOS of
6 um drives the 76 fF of a word line (``doc/array.rst``, section 5.2), and
the NMOS of 2.8 um pulls it down. Each width lies inside one model bin.

3.4 Decoder
~~~~~~~~~~~

``row_decoder16`` is drawn in the array's frame, so that each word line
leaves its right edge at exactly the height of the array's pin, and the
driver column leaves the same gap as the array's middle strap row. The
predecoder of a0 and a1 (the A lines pa0 to pa3) sits at the bottom left,
and the predecoder of a2 and a3 (the B lines pb0 to pb3) above it, mirrored
onto the shared vdd rail. Their outputs reach a met3 bus by met4, and each
driver input takes its line from the bus in met1. Row pair *k* takes the A
lines p(2\ *k* mod 4) and p(2\ *k* + 1 mod 4) and the B line p(*k* div 2),
so that word line *r* rises when the A line of *r* mod 4 and the B line of
*r* div 4 are both high. Two met2 supply lines run between the predecoders
and the bus, vdd on the left and vss on the right, so that the
predecoders' vdd rail and the drivers' vss rails, which share heights, reach
their own line without crossing the other. Both predecoders gate their
outputs with en, so every word line falls when en falls. The array's
word-line met1 starts 40 nm inside its outline, so the bank that abuts the
two outlines bridges that gap in met1 on every word line.

The ``decoder`` bench steps the address through 0 to 15 every 2 ns with en
high, then takes en low for one more slot, with 76 fF on every word line,
and counts the word lines that are high where they should be low or low
where they should be high, 1.5 ns into each slot. The row
``decoder_function`` holds the count to 0 at every corner. ``signoff sim
signoff/sram.toml decoder -j 9`` at the nine corners on the decoder
extracted with wire resistance, at commit ``fad68ba`` at 06:54 UTC on
2026-12-25, printed ``wrong_rows = 0`` at every corner. With the expected
row moved up by one, the same deck and netlist printed 32, two for each
row, and the fault ``decoder_lines_swapped``, which gives each row pair its
two A lines the wrong way round, prints 32 at tt.

4 Flip-flop state
-----------------

The ``dff_static`` bench stops the clock for 1 us in each phase, first with
a 1 and then with a 0 stored, while d toggles every 25 ns, and prints the
largest excursion of q or qb from the rail that it should hold. The row
``dff_static`` holds it to 180 mV, 10% of VDD, at every corner. The figures
of the following table come from ``signoff sim`` of the bench at the nine
corners on the extracted flip-flop, with the cell of commit ``1abf253`` and
the deck of commit ``79ac4e2``, at 05:40 UTC on
2026-12-25. The excursion is coupling from d through the open gate, and no
corner loses its state.

.. list-table::
   :header-rows: 1

   * - corner
     - droop_mv
   * - tt
     - 4.867
   * - ss_cold
     - 5.988
   * - ss_hot
     - 5.561
   * - ff_cold
     - 6.272
   * - ff_hot
     - 5.689
   * - sf_cold
     - 6.028
   * - sf_hot
     - 5.621
   * - fs_cold
     - 4.509
   * - fs_hot
     - 4.809

The fault ``dff_keeper_phase`` clocks the slave keeper with the slave gate,
so the slave floats while the clock is low. The same bench then prints
1811 mV at tt and 1876 mV at ff_hot, because the stored value is lost.

5 Flip-flop timing
------------------

5.1 Bench
~~~~~~~~~

The ``dff`` bench is a command bench. For each corner ``benches/dff.py``
loads ``benches/dff.sp`` into one ngspice process in pipe mode and runs
every trial in it, changing the parameters of each trial with ``alterparam``
and ``reset``, so the models of the kit are read once. q and qb each carry
10 fF, and clk and d have edges of 50 ps from 0 to 100%. A clock edge at
0.5 ns stores the opposite of the value under test, and the edge measured is
the one at 4 ns. Each trial runs to 5.5 ns with a maximum step of 10 ps. The
trials differ only in when d moves, as given in the following table, with times
taken from 50% of the measured clock edge to 50% of d.

.. list-table::
   :header-rows: 1

   * - trial
     - d moves to the new value
     - d moves back
   * - settled
     - 2 ns before the edge
     - never
   * - setup at S
     - S before the edge
     - never
   * - hold at H
     - 2 ns before the edge
     - H after the edge

A trial passes when q ends within 10% of VDD of the new value and its
clock-to-q, from 50% of clk to the last 50% crossing of q, is at most 10%
over the settled clock-to-q of the same value. The run fails if q is not at
the stored value at the measured edge, if a settled trial does not capture,
or if ngspice reports an error or prints a value that does not parse.

Setup is searched from 0 to 1 ns in 9 halvings, which end at 1.95 ps, and
hold from -1 to 0.5 ns in 10 halvings, which end at 1.46 ps. Each search
first tries its easy end (1 ns and 0.5 ns), which must pass, and its hard
end (0 ns and -1 ns), which must fail, and its figure is the smallest
passing time that it tried. A search that fails at its easy end, passes at
its hard end or passes nowhere below its easy end gives no figure of its
own. The bench captures a 1 and a 0, and prints as ``setup_ns`` and
``hold_ns`` the larger of the two searches. A search that passes at its hard
end lies below its bracket, and so below the other value's figure, which is
then printed. Nothing is printed when either search fails at its easy end,
or when both pass at their hard ends. ``clk_q_ns`` is
the larger settled clock-to-q. A negative hold means that d may change
before the edge, so ``hold_ns`` is listed in ``as_printed``. A corner takes
39 trials.

5.2 Figures
~~~~~~~~~~~

The figures of the following table come from ``signoff sim
signoff/sram.toml dff -j 9 --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot`` at commit
``c7b1632``, on the flip-flop drawn at commit ``1abf253`` and extracted by
Magic, at 05:58 UTC on 2026-12-25. The whole run took 48 s of CPU. The CPU
time of each corner is that of the ngspice process in the run of the same
bench at commit ``ae0113a`` (05:47 UTC), which differed only in printing no
setup figure.

.. list-table::
   :header-rows: 1

   * - corner
     - setup_ns
     - hold_ns
     - clk_q_ns
     - CPU (s)
   * - tt
     - 0.050781
     - 0.082519
     - 0.35607
     - 5.16
   * - ss_cold
     - 0.072266
     - 0.097168
     - 0.42715
     - 6.12
   * - ss_hot
     - 0.054688
     - 0.10156
     - 0.41848
     - 5.52
   * - ff_cold
     - 0.056641
     - 0.067871
     - 0.31805
     - 6.20
   * - ff_hot
     - 0.044922
     - 0.072266
     - 0.30834
     - 5.26
   * - sf_cold
     - 0.083984
     - 0.07666
     - 0.38832
     - 5.17
   * - sf_hot
     - 0.058594
     - 0.07959
     - 0.36584
     - 5.18
   * - fs_cold
     - 0.046875
     - 0.086914
     - 0.34412
     - 5.15
   * - fs_hot
     - 0.039062
     - 0.092773
     - 0.34818
     - 4.67

Both rows are met at every corner. ``dff_setup`` is at most 0.0840 ns
(sf_cold) against its 0.5 ns, and ``dff_hold`` at most 0.1016 ns (ss_hot)
against its 0.2 ns. The setup search of a 1 passes at its hard end, 0 ns,
at every corner, so ``setup_ns`` is the setup of a 0. A rising d reaches m
through the PMOS of the master gate, which ck shuts one inverter after ckb
has shut the NMOS, so a 1 that arrives just after the edge is still taken.
The searches of each value, from the run at commit ``ae0113a``, are listed
in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - setup of a 0 (ns)
     - hold of a 1 (ns)
     - hold of a 0 (ns)
     - clock-to-q of a 1 (ns)
     - clock-to-q of a 0 (ns)
   * - tt
     - 0.0507812
     - -0.00830078
     - 0.0825195
     - 0.356068
     - 0.285036
   * - ss_cold
     - 0.0722656
     - -0.0141602
     - 0.0971680
     - 0.427149
     - 0.331328
   * - ss_hot
     - 0.0546875
     - -0.00976562
     - 0.101562
     - 0.418484
     - 0.345246
   * - ff_cold
     - 0.0566406
     - -0.00976562
     - 0.0678711
     - 0.318048
     - 0.237539
   * - ff_hot
     - 0.0449219
     - -0.00390625
     - 0.0722656
     - 0.308338
     - 0.245732
   * - sf_cold
     - 0.0839844
     - -0.0126953
     - 0.0766602
     - 0.388318
     - 0.283329
   * - sf_hot
     - 0.0585938
     - -0.00976562
     - 0.0795898
     - 0.365842
     - 0.283413
   * - fs_cold
     - 0.0468750
     - -0.00830078
     - 0.0869141
     - 0.344119
     - 0.283532
   * - fs_hot
     - 0.0390625
     - 0.000488281
     - 0.0927734
     - 0.348184
     - 0.304269

The hold of a 0 sets ``hold_ns`` at every corner, for the same reason as
the setup of a 1. The setup of a 0 is at most 0.0840 ns (sf_cold). The
stand-in schematic of the same 22 devices, run in the same way through a
scratch configuration with ``--schematic`` at commit ``ae0113a`` at
05:48 UTC, gave ``hold_ns`` from 0.0283 to 0.0371 ns and ``clk_q_ns`` from
0.166 to 0.219 ns, and its setup search of a 1 also passed at 0 ns at every
corner.

5.3 Sweep
~~~~~~~~~

``python3 benches/dff.py sweep`` repeats both searches and then decides one
trial every 2 ps at 21 points centred on each searched figure, or on the
bracket end where a search stopped. The swept boundary is the lowest point
above the last one that fails. The sweep was run at commit ``ae0113a`` at
05:47 UTC on 2026-12-25, in the environment and on the netlist of the tt run at
commit ``ae0113a``, and took 123 trials and 14.3 s of CPU. Its boundaries are
compared with the searches in the following table.

.. list-table::
   :header-rows: 1

   * - search
     - value
     - searched (ns)
     - swept (ns)
     - difference (ps)
   * - setup
     - 1
     - passes at 0
     - below -0.020
     -
   * - setup
     - 0
     - 0.050781
     - 0.052
     - -1.22
   * - hold
     - 1
     - -0.008301
     - -0.008
     - -0.30
   * - hold
     - 0
     - 0.082520
     - 0.082
     - 0.52

Every boundary is within one sweep step of its search, and each window
changes verdict at most once. For a 1 the whole setup window passes down to
-20 ps, where clock-to-q is 3.1% over its settled value.

5.4 Time step
~~~~~~~~~~~~~

The bench was run at tt with maximum steps of 20, 10 and 5 ps, each as
``python3 benches/dff.py --max-step STEP`` in the environment and on the
netlist of the tt run at
commit ``ae0113a``, at commit ``ae0113a`` from 05:49 UTC
on 2026-12-25. The figures are compared in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - 20 ps
     - 10 ps
     - 5 ps
   * - hold_ns
     - 0.0825195
     - 0.0825195
     - 0.0825195
   * - setup of a 0 (ns)
     - 0.0507812
     - 0.0507812
     - 0.0507812
   * - hold of a 1 (ns)
     - -0.00830078
     - -0.00830078
     - -0.00830078
   * - clk_q_ns
     - 0.355974
     - 0.356068
     - 0.356101
   * - clock-to-q of a 0 (ns)
     - 0.284753
     - 0.285036
     - 0.285180
   * - CPU (s)
     - 3.35
     - 4.41
     - 6.52

Every searched figure is the same at the three steps, and clock-to-q moves
by at most 0.15%. The 20 ps step leaves under three points on each 50 ps
edge, so the bench keeps 10 ps.

6 Row path timing
-----------------

6.1 Bench
~~~~~~~~~

The ``row_path`` bench times the whole row path, from a rising clock edge
through four flip-flops and the decoder to the far end of a word line of the
array. It is a command bench on three cells. The flip-flop ``dff`` and the
decoder ``row_decoder16`` are extracted by signoff, the decoder with wire
resistance, and the array ``array16x16`` runs on its reduced rc netlist,
``build/pex/array16x16.spice``, which ``pex/reduce.py`` writes from Magic's
full extraction (``doc/array.rst``, section 3). ``benches/row_path.py``
checks the ports of the flip-flop and the decoder, finds the far end of the
measured word line, writes the stored states of the array, fills in
``benches/row_path.sp`` and runs ngspice once for each corner.

Four ``dff`` instances register the row-address bits from data sources and
drive a0 to a3 from q and a0b to a3b from qb. The enable en is low at the
start, rises at 100 ps, before the first clock edge, and stays at VDD. Every
bit line and rbl are held at VDD, and every replica word line is held at
ground. The clock has a period of 1.6 ns and edges of 50 ps from 0 to 100%.
Its first rising edge, at 200 ps, loads the rest row, the second loads the
measured row, whose word line rises, and the third loads the rest row again,
so that the measured line falls. Each data source moves a quarter period
after a rising edge, while the master latch is shut.

The measured row is wl12 and the rest row is wl3, so every address bit
changes at the measured edge. The row was chosen with a scratch copy of the
deck on the extracted decoder and flip-flops at tt, with 77 fF on every
word-line port in place of the array and a maximum step of 10 ps. The rise
from wl3 to wl12 reached its port last of the sixteen pairs of rows that
differ in every bit, at 922 ps, and no other rest row made wl12 slower.
Every other measured row was within 6.5 ps of it, except wl3, wl7, wl11 and
wl15, whose low-bit predecoder line is driven from q alone, and which were
about 22 ps faster. The far ends of the sixteen word lines differ by 0.14 ps
in Elmore delay, so the choice rests on the decoder.

The far end is the gate node of the access device that joins wl12 to the
blb15 side of cell x13_16, found as for wl8 in section 3.1 of
``doc/array.rst``, and in the reduced netlist it is ``wl12__label18xt5``.
The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - from
     - to
   * - ``delay_ns``
     - 50% of the second rising clock edge
     - 50% of the far end of wl12, rising
   * - ``port_delay_ns``
     - 50% of the second rising clock edge
     - 50% of wl12 at its port, rising
   * - ``rise_ps``
     - 10% of the far end, rising
     - 90% of the far end, rising
   * - ``fall_ps``
     - 90% of the far end, falling
     - 10% of the far end, falling
   * - ``fall_delay_ns``
     - 50% of the third rising clock edge
     - 50% of the far end, falling

While the operating point is found, switches of the model ``hold`` (ron
100 Ohm, roff 1e12 Ohm), created in the on state, hold the nets listed in
the following table.

.. list-table::
   :header-rows: 1

   * - nets
     - held at
     - reason
   * - a0 to a3 and a0b to a3b
     - the rest row
     - the start does not depend on where the latches would settle
   * - m, mb and s of every flip-flop (``xflop0.m`` and so on)
     - the rest row
     - the master is transparent at the start and holds the data bit, which
       is the rest row's
   * - wl0 to wl15
     - ground
     - en is low at the start
   * - every storage net of the array
     - its stored level
     - a latch left to the operating point can sit near its metastable point

The storage nets include the 142 unnamed latches of the dummy ring and of
the replica rows' cells in the live columns. The driver finds them as
cross-coupled pairs of NMOS pull-downs and stores 1 on the net whose name
sorts first, as in section 3.1 of ``doc/array.rst``. The switch control
falls 1 ps into the transient with the deck's 50 ps edge, so the switches
open at about 26 ps, well before en rises at 100 ps and the first clock
edge at 200 ps. The deck has no ``.ic`` statement.

The switches are needed at -40 C, where Newton's method did not converge
from the all-zero start with an NMOS on at zero drain voltage. The
extracted decoder alone failed at sf_cold with fixed inputs, and converged
in 32 iterations once its 16 word lines were held at 0 V through 100 Ohm,
which fixes the drains of the 2.8 um NMOS of the word-line drivers. A
single inverter of the kit with a 1.5 um NMOS needed gmin stepping at
sf_cold and ff_cold (-40 C) as well, and not at -30 C. At ss_cold and
fs_cold the latches of the flip-flops must be held too. The first signoff
run at commit ``e0b7cf3`` fell back on gmin stepping at those two corners,
and holding m, mb and s removed it.

Switches are used in place of ``.ic``, because ngspice scans every matrix
row for each net listed in ``.ic`` at every Newton iteration of the
operating point, which took about 4 s an iteration with the 816 storage
nets of the array. The switches start on, because a switch that starts off
and closes during the operating point restarts Newton's method. In a trial
with the switches off at the start, the operating point of the array fell
back on gmin stepping.

The driver fails the run if ngspice exits with an error or reports one, if
the operating point falls back from Newton's method to gmin stepping,
source stepping or a transient operating point, if a crossing is missing,
printed twice, not a number or not finite, or if the crossings are out of
order. It refuses a ``dff`` netlist without the nets m, mb and s before
the run, because a switch on a missing net would create a new node and
hold nothing. The port and the far end must cross 10% and 50% after the
second edge, the port before the far end, and the far end must reach 90%
before the third edge and start to fall only after it. The unit tests of
``python3 benches/row_path.py test`` hold every one of these orderings
1 fs either side of its edge, and run from ``tests/benches/run.sh``.

The deck takes KLU and Gear integration from ``benches/array.sp``. The step
is left to the integrator, with breakpoints at the corners of the clock and
data sources and a maximum step of 1 ns. The truncation tolerance is set to 1
in place of 7, for the reason given in section 6.4.

6.2 Figures
~~~~~~~~~~~

The figures of the following table come from ``signoff sim
signoff/sram.toml row_path --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot -j 5`` at
commit ``69660fc``, started at 13:11:51 UTC and ended at 13:16:03 UTC on
2026-12-25, with five runs side by side on the 8-core machine. The CPU time
is that of the ngspice process of each corner as the driver reports it,
with a peak of 2224 MB at every corner. The last two columns give the
Newton iterations of the operating point and its time, the matrix load and
factor time that ngspice reports before the transient.

.. list-table::
   :header-rows: 1

   * - corner
     - delay_ns
     - port_delay_ns
     - rise_ps
     - fall_ps
     - fall_delay_ns
     - CPU (s)
     - time points
     - op iterations
     - op (s)
   * - tt
     - 0.922267
     - 0.918407
     - 201.305
     - 155.993
     - 0.720233
     - 94.8
     - 299
     - 26
     - 2.4
   * - ss_cold
     - 1.07412
     - 1.07022
     - 224.550
     - 153.139
     - 0.832574
     - 96.9
     - 307
     - 29
     - 2.6
   * - ss_hot
     - 1.09232
     - 1.08857
     - 219.434
     - 179.512
     - 0.845071
     - 92.4
     - 285
     - 26
     - 2.7
   * - ff_cold
     - 0.793508
     - 0.789719
     - 185.370
     - 133.677
     - 0.627370
     - 107.3
     - 332
     - 32
     - 2.9
   * - ff_hot
     - 0.804816
     - 0.801152
     - 186.707
     - 152.407
     - 0.631708
     - 100.4
     - 320
     - 33
     - 3.1
   * - sf_cold
     - 0.954265
     - 0.950357
     - 226.575
     - 142.034
     - 0.739998
     - 102.4
     - 319
     - 31
     - 2.2
   * - sf_hot
     - 0.933894
     - 0.930136
     - 214.695
     - 163.837
     - 0.725377
     - 97.1
     - 298
     - 25
     - 2.8
   * - fs_cold
     - 0.899283
     - 0.895413
     - 187.196
     - 144.540
     - 0.706896
     - 109.7
     - 322
     - 32
     - 2.9
   * - fs_hot
     - 0.941547
     - 0.937809
     - 190.081
     - 169.515
     - 0.736639
     - 101.7
     - 302
     - 27
     - 4.6

No corner fell back from Newton's method, and the operating point took 2 to
5% of the analysis time of its run, which was 90 to 132 s a corner. Both
rows of section 6.3 were met in this run.

The previous version of the bench, on Magic's full extraction of the array,
was run at commit ``519c96a`` from 12:05 to 13:35 UTC on 2026-12-25. Every
figure was within 1 ps of the table above, and the largest differences are
in the rise, 0.71 ps shorter at ss_cold and 0.59 ps longer at fs_hot. That
version fell back on gmin stepping at seven of the nine corners, and
``doc/runtime.rst``, section 3, compares the two runs with their CPU time.

The word line itself adds 3.7 to 3.9 ps from its port to its far end, so
almost all of the delay lies in the flip-flops and the decoder. The rising
word line reaches 50% 26 to 29% later after its clock edge than the falling
one, because the rising path waits for the qb inverters of the flip-flops
and pulls the predecoder's NAND3 down through three NMOS in series, while
the falling path starts from q and pulls the NAND3 up through one PMOS
(section 6.5).

Over the nine corners the delay is greatest at ss_hot, 1.7% over ss_cold,
because the NMOS of the ss corner is weaker hot than cold (k'n of 135.65
against 227.07 uA/V2 in ``doc/devices.csv``), and least at ff_cold. The
rise, which ends on the PMOS of the driver, is greatest at sf_cold, 0.9%
over ss_cold.

6.3 Rows
~~~~~~~~

Two rows of ``signoff/sram.toml`` hold the delay and the rise of the far end
at tt, ss_cold and ff_hot, with the limits given in the following table. The
worst figures are those of the run of section 6.2.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - worst of the row's corners
     - margin
   * - row_path_delay
     - row_path.delay_ns
     - at most 1.35 ns
     - 1.07412 ns at ss_cold
     - 26%
   * - row_path_rise
     - row_path.rise_ps
     - at most 280 ps
     - 224.550 ps at ss_cold
     - 25%

Each limit is a design value with margin over the worst of its corners. The
greatest delay over the nine corners, 1.09232 ns at ss_hot, and the greatest
rise, 226.575 ps at sf_cold, are inside the limits as well, so the margin,
not the choice of corners, covers those two.

6.4 Time step
~~~~~~~~~~~~~

The bench was run at tt as it stands and once with a maximum step of 10 ps,
as ``python3 benches/row_path.py [--max-step 10p]`` in the environment that
signoff gives a tt run, with the deck of commit ``06c4179`` and the array's
reduced rc netlist as ``make views`` wrote it at 13:12 UTC, side by side
from 13:16 UTC to 13:20 UTC on 2026-12-25. The figures are compared in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - as set
     - 10 ps
     - difference
   * - delay_ns
     - 0.922267
     - 0.917168
     - 0.55%
   * - port_delay_ns
     - 0.918406
     - 0.913447
     - 0.54%
   * - rise_ps
     - 201.298
     - 199.881
     - 0.70%
   * - fall_ps
     - 155.989
     - 150.452
     - 3.55%
   * - fall_delay_ns
     - 0.720231
     - 0.714972
     - 0.73%
   * - time points
     - 299
     - 573
     -
   * - CPU time (s)
     - 121
     - 195
     -

Both rows move by less than 0.8%, far inside their margins, and the fall
time, which no row holds, by 3.6%. The same comparison on Magic's full
extraction at commit ``855ba81`` gave 0.57% on the delay and 3.65% on the
fall time.

The truncation tolerance was tightened after a trial on a stand-in
schematic of the decoder, with the extracted flip-flop and array, the rest
row wl10 and the measured row wl5. With the default tolerance of 7, the deck
of commit ``0aceae2`` gave at tt, from 06:04 UTC on 2026-12-25, a fall time of
140.85 ps and a rise time of 175.37 ps in 150 time points. The same deck with
a maximum step of 10 ps gave 97.008 ps and 150.005 ps in 559 points and
897 s of CPU. With a tolerance of 1 (commit ``fbf2ff3``, from 06:32 UTC) the
free step gave 100.608 ps and 153.062 ps in 290 points and 564 s of CPU,
and its delay of 0.667353 ns was 0.86% above that of the 10 ps run.

6.5 Hand check at tt
~~~~~~~~~~~~~~~~~~~~

The delay of the rising word line is estimated stage by stage at tt from the
device table (``doc/devices.csv``) and the loads of the extracted cells of
section 6.2. The flip-flop's clock-to-q is taken from section 5.2, 0.3561 ns
for a 1 and 0.2850 ns for a 0 with q at 10 fF, against 10.8 fF of decoder
wiring and gates on q here. Each gate then adds its step delay C VDD / (2 I)
and the ramp term of Sakurai and Newton, (1/2 - (1 - VT / VDD) / (1 + a)) tT,
with a = 2 for the square law of the table and tT the 0 to 100% ramp of its
input, taken as C VDD / I of the stage before.

The NMOS current is the velocity-saturated one of section 5.3 of
``doc/array.rst`` (k'n = 195.13 uA/V2, VTn = 626.96 mV, vsat = 5.60e4 m/s),
339 uA per um of width. The PMOS current is the square law with k'p = 46.808
uA/V2 and a threshold of 615.43 mV, 219 uA per um. A series stack divides
the current of one device by its height, and the row NAND2 is taken as its
1.5 um device on the 3.0 um foot that the two rows share. Each load is the
extracted wiring of the net, its drain junctions with the terms of section
5.1 of ``doc/array.rst``, and 1.571 fF per um of gate width (the channel of
1.08 fF/um and both overlaps). The word line carries 35.13 fF of wiring and
38 gates at 1.12 fF, counted as for wl8 in section 5.2 of ``doc/array.rst``,
and 6.67 fF of the driver's own drains and wiring. The stages of the rising
path are listed in the following table.

.. list-table::
   :header-rows: 1

   * - stage
     - current (uA)
     - load (fF)
     - step (ps)
     - ramp (ps)
     - arrival (ps)
   * - a0 and a1 fall, clock-to-q of a 0
     -
     -
     -
     -
     - 285.0
   * - a0b and a1b rise, PMOS 1.1 um of the qb inverter
     - 241
     - 14.75
     - 55.1
     - 41.1
     - 381.3
   * - low-bit NAND3 falls, three NMOS 0.7 um in series
     - 79
     - 11.44
     - 130.0
     - 31.2
     - 542.5
   * - pa0 rises, PMOS 2 x 1.1 um
     - 482
     - 35.91
     - 67.1
     - 73.0
     - 682.5
   * - a2 and a3 rise, clock-to-q of a 1
     -
     -
     -
     -
     - 356.1
   * - high-bit NAND3 falls, three NMOS 0.7 um in series
     - 79
     - 11.44
     - 130.0
     - 40.9
     - 527.0
   * - pb3 rises, PMOS 2 x 1.1 um
     - 482
     - 26.91
     - 50.3
     - 73.0
     - 650.2
   * - row NAND2 falls, after pa0
     - 339
     - 17.56
     - 46.6
     - 37.9
     - 767.0
   * - wl12 rises at its port, PMOS 6 um
     - 1314
     - 84.36
     - 57.8
     - 26.1
     - 851.0
   * - far end of wl12, Elmore delay
     -
     -
     -
     -
     - 854.8

The low-bit line arrives last at the row NAND2, because pa0 carries 18.6 fF
of bus wiring against 9.6 fF on pb3. The driver's step delay is 0.69 R C with
R = 993 Ohm and C = 84.36 fF. The estimate of 0.855 ns is 7.3% below the
bench's 0.922284 ns at commit ``84c1490``, and that of the port, 0.851 ns, is
7.3% below 0.918426 ns.

The falling word line is estimated in the same way. a2 and a3 fall after the
clock-to-q of a 0, the high-bit NAND3 rises through one PMOS of 1.1 um, pb3
falls through two NMOS of 0.7 um, the row NAND2 rises through one PMOS of
1.1 um, and the 2.8 um NMOS of the driver (R = 1373 Ohm) pulls wl12 down,
with the stages listed in the following table.

.. list-table::
   :header-rows: 1

   * - stage
     - current (uA)
     - load (fF)
     - step (ps)
     - ramp (ps)
     - arrival (ps)
   * - a2 and a3 fall, clock-to-q of a 0
     -
     -
     -
     -
     - 285.0
   * - high-bit NAND3 rises, PMOS 1.1 um
     - 241
     - 11.44
     - 42.7
     - 41.1
     - 368.9
   * - pb3 falls, NMOS 2 x 0.7 um
     - 475
     - 26.91
     - 51.0
     - 24.2
     - 444.1
   * - row NAND2 rises, PMOS 1.1 um
     - 241
     - 17.56
     - 65.6
     - 28.6
     - 538.3
   * - wl12 falls at its port, NMOS 2.8 um
     - 950
     - 84.36
     - 79.9
     - 37.1
     - 655.3
   * - far end of wl12, Elmore delay
     -
     -
     -
     -
     - 659.1

The estimate of 0.659 ns is 8.5% below the bench's fall delay of
0.720227 ns. Both estimates put the rise 30% above the fall, and the bench
puts it 28% above. A factor of 2 would show, and so would an exchanged
edge, which would put the rise estimate 19% above the bench and the fall
estimate 29% below it, against 7 to 9% below for both as measured. The
estimates leave out the coupling of the wiring to nets that switch at the
same time and the current of the opposing device while an input passes,
and the currents of the narrower devices come from the table of the
1.08 um access device and the 0.42 um pull-up.

7 Column cells
--------------

7.1 Pitch
~~~~~~~~~

The column cells are drawn at the array's column pitch of 6.83 um, the
width of ``cell6t``, so a group of four columns is 27.32 um wide. The
precharge serves one column and is 6.83 um wide. The mux, the write driver
and the sense amplifier serve one data bit, four columns, and are 27.32 um
wide. The array mirrors every other column, so in a group that starts on an
even array column the bit lines lie at the x positions in the following
table, from the group's left edge. These are the centres of the array's
met2 bit-line pins (``array16x16`` places live column 0 at 7.015 um, after
the dummy column and the 0.185 um overhang of its outline).

.. list-table::
   :header-rows: 1

   * - column
     - blb (um)
     - bl (um)
   * - 0
     - 1.355
     - 5.475
   * - 1
     - 12.305
     - 8.185
   * - 2
     - 15.015
     - 19.135
   * - 3
     - 25.965
     - 21.845

``precharge`` and ``colmux4`` carry every bit line as a met3 spine from
their bottom edge to their top edge at exactly these x positions, so the
cells stack under the array and meet each met2 pin with one via2. The
precharge of an odd column is placed mirrored. The x positions are given
by ``column::bit_line_x`` and a unit test holds them to the array's LEF.

7.2 Cells
~~~~~~~~~

The precharge, the mux and the write driver are ``Logic`` cells (section 1)
with a fixed width and with the bit-line spines pinned. A segment of a
``Logic`` cell may hold a different number of NMOS and PMOS fingers, or
none of one kind, so the precharge is a single PMOS row. The cells are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - size (um)
     - devices
   * - ``precharge``
     - bl and blb to vdd and to each other while pre_b is low
     - 6.83 x 5.23
     - 3
   * - ``colmux4``
     - column k to sbl and sblb while sel\ *k* is high, and to wbl and
       wblb while sel\ *k* and we are high
     - 27.32 x 14.39
     - 42
   * - ``write_driver``
     - wbl = din and wblb = not din while we is high, both floating
       otherwise
     - 27.32 x 9.11
     - 20
   * - ``sense_amp``
     - latch of bl - blb at the rising edge of sae, dout = not qb and
       doutb = not q
     - 27.32 x 15.56
     - 24

The ports of each cell are listed in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
   * - ``precharge``
     - bl blb pre_b vdd vss
   * - ``colmux4``
     - bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 we sbl sblb
       wbl wblb vdd vss
   * - ``write_driver``
     - din we wbl wblb vdd vss
   * - ``sense_amp``
     - bl blb sae pre_b dout doutb vdd vss

7.3 Devices
~~~~~~~~~~~

Every gate length is 0.15 um except the latch pair's 0.35 um. The NMOS
fingers are 1.5 um and the PMOS fingers 1.1 um, each inside one model bin.
The devices of each cell are listed in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - stage
     - devices (drain, gate, source)
   * - ``precharge``
     - pull-ups and equaliser
     - PMOS bl, pre_b, vdd and vdd, pre_b, blb and blb, pre_b, bl
   * - ``colmux4``
     - write enable inverter
     - web = not we
   * - ``colmux4``
     - select of column k
     - selb\ *k* = not sel\ *k*, wsel\ *k* = not (selb\ *k* or web)
   * - ``colmux4``
     - read pass of column k
     - PMOS bl\ *k*, selb\ *k*, sbl and blb\ *k*, selb\ *k*, sblb
   * - ``colmux4``
     - write pass of column k
     - NMOS bl\ *k*, wsel\ *k*, wbl and blb\ *k*, wsel\ *k*, wblb
   * - ``write_driver``
     - input inverters
     - dinb = not din, web = not we
   * - ``write_driver``
     - tristate inverter on wbl, two stacks in parallel
     - NMOS wbl, we, x and x, dinb, vss; PMOS wbl, web, y and y, dinb, vdd
   * - ``write_driver``
     - tristate inverter on wblb, two stacks in parallel
     - NMOS wblb, we, x and x, din, vss; PMOS wblb, web, y and y, din, vdd
   * - ``sense_amp``
     - isolation
     - PMOS bl, sae, q and qb, sae, blb
   * - ``sense_amp``
     - latch PMOS
     - PMOS q, qb, vdd and qb, q, vdd
   * - ``sense_amp``
     - latch NMOS, ``MatchedPair`` common centroid, four 1.5/0.35 um
       fingers a device and one dummy at each row end
     - NMOS q, qb, tail and qb, q, tail
   * - ``sense_amp``
     - tail, one finger in each half
     - NMOS tail, sae, vss
   * - ``sense_amp``
     - precharge of the latch nodes
     - PMOS q, pre_b, vdd and qb, pre_b, vdd
   * - ``sense_amp``
     - output inverters
     - dout = not qb, doutb = not q

The mux opens its NMOS write pass only while we is high. A write leaves one
write line low, and that line must never meet a bit line during a later
read, which it would discharge. The read pass is PMOS, because an NMOS
cannot pass a bit line near VDD. The write driver drives both lines while
we is high, but the NMOS pass lifts the line of the stored 1 only to about
VDD less a threshold, so the precharge restores both lines after a write
(section 9.2).

The sense amplifier's latch pair sits at the bottom of the cell. Above it
sit two halves of one ``Logic`` block. The q half on the left holds the
isolation device of bl, one tail finger under it on the same poly gate, the
precharge and the latch PMOS of q, and the inverter of q. The qb half on the
right is its mirror image with q and qb, bl and blb, and doutb and dout
exchanged. The halves meet in met4 jumpers across the centre line, ordered
so that sae runs between q and qb. The pair's side connectors run up in met1
into a channel of three met2 jumpers, for q, tail and qb, which the halves'
spines reach from above through via2, and the ties of the pair's dummies run
up its outer edges to the vss rail. Because sae swings while the latch nodes
float, the latch nodes must see the same coupling to it. A first drawing
that routed both nodes in one block coupled 1.76 fF from sae to qb and
0.45 fF to q, and had a systematic offset of +69.95 mV on the extracted
netlist at tt. The mirrored drawing has -0.81 mV (section 8). While pre_b
is low the latch nodes are pulled to VDD. While sae is low the
isolation devices join the latch nodes to the inputs, so they follow the
selected bit lines. When sae rises the inputs are cut off and the tail fires
the latch, so the bit lines never carry its swing. The latch nodes q and qb
are labelled on their met3 spines in the cell's top, so a bench can measure
the differential across them on the extracted cell.

8 Sense amplifier offset
------------------------

8.1 Bench
~~~~~~~~~

The ``sense_offset`` bench (``benches/sense_offset.sp``) searches for the
input offset of the extracted ``sense_amp`` at tt, one mismatch sample a
run. Both inputs are driven from ideal sources at VDD - 60 mV, the middle of
a 120 mV split from a precharged line, and are moved apart by ``diff_mv`` =
v(bl) - v(blb), half on each. The timing of one decision is listed in the
following table.

.. list-table::
   :header-rows: 1

   * - event
     - time (ns)
   * - pre_b low, q and qb at VDD, sae low
     - 0 to 0.3
   * - pre_b rises (50 ps edge), q and qb settle onto the inputs
     - 0.3 to 1.2
   * - sae rises (50 ps edge), the latch fires
     - 1.2
   * - dout and doutb read
     - 4.2

A decision is 1 when dout is above VDD/2. Outputs less than 80% of VDD apart
count as no decision and end the search, because a latch 0.1 mV from its
trip point needs about 1 ns to resolve. The search takes the two ends of the
bracket first, -300 mV (dout must be low) and +300 mV (dout must be high),
then halves the bracket 12 times, to 0.146 mV. Every evaluation is written
to ``sense_offset_steps.txt`` in the run folder, and ``benches/sense_offset.py``,
the bench's post, prints ``offset_mv`` (the middle of the final bracket) and
``abs_offset_mv`` only after it has checked that the log is a valid
bisection: both ends first with the right decisions, every later step at the
middle of the bracket left by the earlier ones, exactly 14 evaluations, a
final bracket that touches neither end, and a run log with no error and no
fallback to gmin or source stepping. Otherwise it prints no figure, so a
search pinned at an end can never pass a row. The bracket reaches 2.5 times
the limit of 120 mV on both sides.

8.2 Results
~~~~~~~~~~~

``signoff sim signoff/sram.toml sense_offset --samples 40 -j 3`` on the
extracted cell at tt, at commit ``ff0db39``, from 18:00 UTC on 2026-12-25,
met both rows. It took 88 s of wall time and 250 s of CPU (6.3 s a sample),
with a peak of 109 MB. The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - value (mV)
     - limit (mV)
   * - mean of offset_mv
     - -3.16
     -
   * - sigma of offset_mv
     - 7.32
     -
   * - mean + 3 sigma, row ``sense_offset``
     - 18.79
     - 120
   * - largest abs_offset_mv (sample 11), row ``sense_offset_abs``
     - 23.22
     - 120
   * - least and greatest offset_mv
     - -23.22, +8.28
     -
   * - systematic offset, extracted, no mismatch
     - -3.30
     -
   * - systematic offset, schematic, no mismatch
     - -0.07
     -

The systematic offsets come from ``--samples 0`` runs of the same commit.
The histogram of the 40 offsets, in bins of 5 mV, is given in the
following table.

.. list-table::
   :header-rows: 1

   * - bin (mV)
     - samples
   * - -25 to -20
     - 1
   * - -20 to -15
     - 1
   * - -15 to -10
     - 4
   * - -10 to -5
     - 8
   * - -5 to 0
     - 13
   * - 0 to +5
     - 7
   * - +5 to +10
     - 6

Note that signoff judges the ``3sigma`` row as the mean plus 3 sigma, so a
negative systematic offset alone would not fail ``sense_offset``. The row
``sense_offset_abs`` bounds both signs sample by sample. The planted fault
``sense_isolation_enable`` gates the isolation devices of the qb half with
pre_b, so qb keeps its precharged level while the inputs settle. ``signoff
sim signoff/sram.toml sense_offset --samples 3`` on a patched copy of
commit ``37b1073`` at 19:14 UTC gave 151.68 to 174.68 mV, and on a patched
copy of the cell before its resize (commit ``8b07a7c``) 182.15 to
190.36 mV, so both rows missed.

Two earlier drawings were measured the same way. The first, which routed
both latch nodes in one block (commit ``b3ecdb2``), gave a mean of
+70.42 mV, a sigma of 5.23 mV and a largest magnitude of 80.35 mV. The
mirrored halves with a 1.5 um pair and one isolation finger a side (commit
``0c79a44``) gave -0.43, 4.69 and 10.91 mV, but the latch nodes followed the
inputs with a time constant of about 130 ps, and when the inputs fell by
120 mV in 59 ps the latch held only 19 mV of it (section 9.4). The drawn
cell doubles the isolation and tail devices and narrows the pair to 0.9 um,
and the latch holds 36 mV in the same test, at the cost of a wider offset.

8.3 Hand check
~~~~~~~~~~~~~~

The kit applies mismatch to the threshold alone. For ``nfet_01v8`` it adds
``3.356 mV um * AGAUSS(0, 1, 1) / sqrt(W L)``, scaled by
``(0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999)``, and for
``pfet_01v8`` it adds ``5.856 mV um * AGAUSS(0, 1, 1) / sqrt(W L)`` with no
geometry factor. A latch finger of 0.9/0.35 um then has an area term of
5.980 mV and factors of 1.1749, 1.2372 and 1.1768, so a sigma of
10.229 mV. A device of four fingers has 5.115 mV and the pair 7.23 mV, by
the same steps as section 4.3 of ``doc/primitives.rst``. The sensitivity of
the offset to each device's threshold was measured on the 1.5 um pair of
commit ``0c79a44``, by a 20 mV source in series with each gate, searched in
both signs on the nominal netlists at tt. The contributions are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - devices
     - sigma a finger (mV)
     - sensitivity, extracted
     - contribution, schematic (mV)
     - contribution, extracted (mV)
   * - NMOS pair, 8 fingers of 1.5/0.35 um
     - 6.789
     - 0.245
     - 4.64
     - 4.71
   * - PMOS latch pair, 1.1/0.15 um
     - 14.416
     - 0.048
     - 1.42
     - 0.97
   * - isolation PMOS
     - 14.416
     - 0.007
     - 0.37
     - 0.15
   * - output inverter PMOS
     - 14.416
     - 0.007
     - 0.52
     - 0.15
   * - root sum of squares
     -
     -
     - 4.90
     - 4.82

The pair carries about 96% of the variance, and the other devices add 2 to
5% to the sigma. For the drawn 0.9 um pair the estimate is therefore 7.2 to
7.4 mV, against 7.32 mV from the 40 samples, and the 1.5 um pair's estimate
of 4.8 mV stood against its measured 4.69 mV. A factor of 2 either way lies
outside the 95% range of a sigma from 40 samples (0.82 to 1.28 times the
measured value) in both cases.

8.4 Second method
~~~~~~~~~~~~~~~~~

``benches/sense_offset_sweep.sp`` holds the same circuit and timing and
takes one decision every 1 mV from -300 to +300 mV. It prints
``sweep_offset_mv``, halfway between the two steps where dout first goes
high, and ``sweep_flips``, the number of changes of decision.
``benches/sense_offset_crosscheck.sh``, run by ``make test``, runs both
benches on the same two mismatch samples (seed 11) and fails unless each
figure is printed once, the sweep changes its decision exactly once, the two
runs share their seed, circuit and netlist, and the two offsets agree within
one sweep step. Seed 11 gives two samples six or more sweep steps from
zero and more than one step from each other, so a swapped sign, a factor of
2 or swapped samples would show. The run at commit ``ff0db39``, from 18:09
UTC on 2026-12-25, gave the figures in the following table.

.. list-table::
   :header-rows: 1

   * - sample
     - search (mV)
     - sweep (mV)
     - difference (mV)
   * - 110001
     - -6.3721
     - -6.5000
     - -0.1279
   * - 110002
     - -7.9834
     - -7.5000
     - +0.4834

9 Column path timing
--------------------

9.1 Bench
~~~~~~~~~

The ``column_path`` bench (``benches/column_path.py`` with its deck
``benches/column_path.sp``) runs one data bit of the column path on the
extracted cells, loaded by the far column of the array's reduced rc
netlist. A ``precharge`` cell sits on each of the 16 live columns, and one
``colmux4`` joins columns 12 to 15 to one ``write_driver`` and one
``sense_amp``. sel3 is held high, so bl15 and blb15 are the selected pair
and cell x9_16 on wl8 is the cell written and read. wl8 is driven at its
port by an ideal ramp of 20 ps, every other word line and the replica word
lines are held at ground, and rbl is held at VDD. we rises and falls with
wl8. pre_b, din and sae come from ideal sources with 50 ps edges, and dout
and doutb carry 10 fF each.

The first transient holds three cycles, listed in the following table. Each
starts as pre_b rises, the word line rises 200 ps later and falls 1.5 ns
after that, and pre_b falls 200 ps after the word line. The precharge after
each write lasts 6 ns, longer than the 5 ns of the 10 ns clock, so that a
precharge which misses its row is still measured.

.. list-table::
   :header-rows: 1

   * - cycle
     - pre_b rises (ns)
     - wl8 rises (ns)
     - action
   * - read
     - 0.5
     - 0.7
     - x9_16 holds 0 on the bl15 side, sae low
   * - write 1
     - 4.4
     - 4.6
     - din = 1, blb15 pulled to ground
   * - write 0
     - 12.3
     - 12.5
     - din = 0, bl15 pulled to ground

The read finds the time at which v(sblb) - v(sbl) reaches 120 mV, the
offset limit. A second transient repeats the read and starts the rise of
sae at that time. The far end of wl8 is found as in section 3.1 of
``doc/array.rst``, and the far end of each bit line is the piece at the
drain of the access device of the top live cell, x16_16. The figures are
defined in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - from
     - to
   * - precharge_ns
     - pre_b falling through VDD/2 after a write
     - the last rise of the far end of the line that the write pulled to
       ground through VDD - 10 mV, worse of blb15 and bl15
   * - write1_ns, write0_ns
     - far end of wl8 rising through VDD/2
     - the far cell's storage nodes crossing
   * - write_ns
     -
     - the larger of write0_ns and write1_ns
   * - sense_ns
     - sae rising through VDD/2
     - doutb rising through 90% of VDD

The driver prints no figure when a line is not discharged before its
precharge or does not settle within 10 mV of VDD in its window, when the
cell does not hold the opposite value before a write or the written value
after it, when the inputs at the start of sae are more than 5 mV from
120 mV, when dout and doutb do not end at the rails, when a pair of
crossings is out of order, when a measure fails or ngspice reports an
error, and when the operating point falls back on gmin or source stepping.
Every storage net of the array, dout, doutb and the inner nets m0 to m2 of
the mux's select gates are held through switches released 1 ps into the
transient, because at ff_cold the mux and the sense amplifier each fell back
on gmin stepping without them. The deck uses Gear integration with
trtol = 1 and a maximum step of 50 ps. With the default trtol and a 100 ps
step the precharge time came out 15% short of a run with a 10 ps step.

9.2 Figures
~~~~~~~~~~~

``signoff sim signoff/sram.toml column_path --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot -j 5`` at
commit ``ff0db39``, from 18:02 to 18:08 UTC on 2026-12-25, gave the figures
in the following table (ns). Every corner is at 1.8 V, and every operating
point was reached by Newton's method.

.. list-table::
   :header-rows: 1

   * - corner
     - precharge_ns
     - write0_ns
     - write1_ns
     - write_ns
     - sense_ns
   * - tt
     - 0.679
     - 0.546
     - 0.545
     - 0.546
     - 0.415
   * - ss_cold
     - 0.791
     - 0.628
     - 0.628
     - 0.628
     - 0.506
   * - ss_hot
     - 0.770
     - 0.653
     - 0.654
     - 0.654
     - 0.476
   * - ff_cold
     - 0.618
     - 0.467
     - 0.467
     - 0.467
     - 0.369
   * - ff_hot
     - 0.589
     - 0.485
     - 0.485
     - 0.485
     - 0.358
   * - sf_cold
     - 0.763
     - 0.552
     - 0.551
     - 0.552
     - 0.472
   * - sf_hot
     - 0.718
     - 0.543
     - 0.542
     - 0.543
     - 0.431
   * - fs_cold
     - 0.637
     - 0.539
     - 0.540
     - 0.540
     - 0.393
   * - fs_hot
     - 0.629
     - 0.588
     - 0.589
     - 0.589
     - 0.395

The project rows on these figures are listed in the following table. Both
hold at all nine corners, so ``signoff run`` runs the bench at every corner.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - worst corner
   * - ``precharge_time``
     - column_path.precharge_ns
     - 5.0 ns, half the 10 ns clock
     - 0.791 ns at ss_cold
   * - ``write_time``
     - column_path.write_ns
     - 0.81 ns, the design value
     - 0.654 ns at ss_hot

The write is slowest at the ss corners. sf_cold and fs_cold, where a slow
PMOS or a weak access device works against the write, gave 0.552 and
0.540 ns. The write time is set by the mux select rather than by the cell:
wsel3 rises through the two series PMOS of its NOR and reaches the pass
device's threshold about 186 ps after the word line at tt, and the read
pass, which stays on during a write, pulls sblb and the sense amplifier's qb
down with the line. The line of the pair that should stay high is read down
to about 0.2 V by the cell before it flips, and the NMOS pass restores it
only to about 1.05 V, so the precharge restores both lines after a write.
pre_b rising lifts both bit lines about 90 mV above VDD through the gate
overlap of the precharge devices, so every read starts near 1.89 V at tt.

A run of the same bench at tt with a 10 ps maximum step, on the netlist of
commit ``0c79a44`` at 17:38 UTC, changed precharge_ns by 3.0% (the 50 ps
run is 21 ps shorter), write_ns by 0.7% and sense_ns by 2.1%.

9.3 Hand check
~~~~~~~~~~~~~~

The hand checks use the device figures of ``doc/devices.csv`` at tt and the
junction and overlap terms of section 5.1 of ``doc/array.rst``, and they are
compared with a run of the bench on the same cells (commit ``0c79a44``,
before the sense amplifier's resize, tt, 10 ps step, 17:38 UTC), whose
figures were 0.708, 0.536 and 0.461 ns. A PMOS of 1.1/0.15 um has
2.46 kOhm in its linear region and 241 uA in saturation.

While pre_b is low after a write, bl15, blb15, sbl, sblb and the latch nodes
are joined by devices that are on, and four PMOS pull them up, the two of
the precharge cell and the two of the latch precharge. The network holds
136.3 fF (38.0 fF of bit lines, 19.3 fF in the precharge cell and the mux,
21.3 fF on sbl and sblb and 57.8 fF on q and qb), and the four pull-ups with
their contacts give 740 Ohm, so its time constant is 101 ps. The written
line starts at -0.07 V, and its own pull-up is saturated up to the PMOS
threshold, which takes 28.6 fF x 0.685 V / 241 uA = 81 ps. The tail to
within 10 mV then takes 101 ps x ln(1.185 V / 10 mV) = 481 ps, so the
estimate is 0.563 ns, 1.26 times under the bench.

The write of a 1 passes four stages, listed in the following table, timed
from the far end of wl8 at half the supply.

.. list-table::
   :header-rows: 1

   * - stage
     - hand estimate
     - bench
   * - web falls, 30.2 fF through 1.5 um NMOS at 514 uA
     - 106 ps
     - 43 ps to half the supply
   * - wsel3 rises to the pass threshold, two series 1.1 um PMOS at
       120.5 uA on 14.8 fF
     - 86 ps, at 192 ps
     - at 186 ps
   * - blb15 falls from VDD to 0.6 V through the pass device at 211 uA on
       33.6 fF
     - 192 ps, at 383 ps
     - at about 474 ps
   * - the cell's qb (3 fF) falls by half the supply, access device
       (318 uA) against the pull-up (92 uA)
     - 12 ps, at 395 ps
     - flip at 545 ps

The estimate of 0.395 ns is 1.36 times under the bench. Most of the
difference lies in the third stage, where wsel3 is still rising and the read
pass drags sblb and qb down with the line.

The sense delay is estimated in stages: sae from half the supply to the
rail (25 ps), the common-mode fall of q, qb and the tail (64 fC at 1.03 mA,
62 ps), regeneration from 53 mV to 0.3 V with gm = 1.44 mS on 47.0 fF
(32.6 ps x ln(0.3 / 0.053) = 56 ps), the fall of q to 0.06 V through the NMOS
whose gate qb is left near 1.0 V (127 + 63 ps), and the output inverter
(17 ps), in all 0.350 ns, 1.32 times under the bench. qb stays near 1.0 V
while q falls, because the latch PMOS pair is about ten times weaker than
the NMOS pair. Regeneration alone would give 0.157 ns, three times under,
so a check on gm and node capacitance alone would not hold this figure.
A factor of 2 either way would fall outside every one of these ratios.

9.4 Latch tracking
~~~~~~~~~~~~~~~~~~

The latch nodes follow the inputs through the isolation devices with a time
constant of their resistance and the latch node's capacitance. In a read at
the far column the inputs move apart by about 2 mV a ps, so the latch lags
them, and the differential it holds when sae rises is less than that of the
bit lines. The ``sense_track`` bench (``benches/sense_track.sp``) drops blb
by 120 mV in 59 ps with bl at VDD and prints ``latch_diff_mv``, v(q) - v(qb)
at the moment the inputs are 120 mV apart, and ``settled_mv``, the same
difference 200 ps later. ``signoff sim signoff/sram.toml sense_track`` at
the nine corners on the extracted cell of commit ``ff0db39``, at 18:09 UTC
on 2026-12-25, gave the figures in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - latch_diff_mv
     - settled_mv
   * - tt
     - 35.7
     - 113.3
   * - ss_cold
     - 33.1
     - 111.1
   * - ss_hot
     - 32.8
     - 111.0
   * - ff_cold
     - 38.6
     - 115.0
   * - ff_hot
     - 38.4
     - 115.0
   * - sf_cold
     - 32.9
     - 110.8
   * - sf_hot
     - 33.5
     - 111.6
   * - fs_cold
     - 38.4
     - 114.9
   * - fs_hot
     - 37.3
     - 114.3

For a first-order lag behind a ramp of slope s that lasts t, the latch holds
s (t - tau (1 - exp(-t / tau))). The tt figure of 35.7 mV fits tau = 80 ps.
Two isolation fingers of 1.1/0.15 um with their contacts give about
1.5 kOhm, and the latch node about 45 fF, so 68 ps by hand. The cell of
commit ``0c79a44``, with one isolation finger a side and the 1.5 um pair,
was run once in the same stimulus by ngspice outside signoff (an earlier
form of this deck, with the tt header of the column_path run) on
2026-12-25, and held 18.7 mV at tt, which fits tau = 130 ps, as does the
hand figure of 2.76 kOhm x 47 fF. The bank's sense timing must therefore be
set from the differential across the latch nodes, which the bank bench
prints as ``latch_diff_mv``, and not from the bit lines alone.
