.. ===========================================================================
.. periphery.rst -- datasheet of the row path
.. ===========================================================================

Periphery: the row path
=======================

The row path registers the four row-address bits at the rising clock edge,
predecodes them in two 2-to-4 predecoders gated by the word-line enable, and
drives one of 16 word lines through a NAND2 and an inverter pitch-matched to
the array. Every cell is drawn by the crate from the ``Row`` of the ``Mos``
primitive, signed off in ``signoff/sram.toml`` with DRC, LVS and extraction,
and placed by the bank of a later step.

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

The gates use the same fingers. ``nand2`` and ``nand3`` stack their NMOS
in series from y to vss and place their PMOS in parallel from vdd to y.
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
