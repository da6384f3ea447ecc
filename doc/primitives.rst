.. ===========================================================================
.. primitives.rst -- datasheet of the layout primitives
.. ===========================================================================

Layout primitives
=================

The primitives are the transistor-level building blocks that the periphery
of the banks is drawn from, and that other blocks of the chip can reuse on
their own. Each is a typed Rust value in ``sirlay::prim``. Its constructor
checks the parameters against the kit's logic rules, and its ``build``
returns one cell whose GDS layout, SPICE schematic and LEF abstract come from
the same geometry. Only ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8`` are drawn.

Unless a figure names another run, every figure below comes from
``signoff run signoff/primitives.toml`` at commit ``46188b1``, started at
01:52 UTC on 2026-12-25, which ended in ``SIGNOFF OPEN`` with only the
listed row ``primitives:lvs:demo_tapring`` open (section 5). The same run at
commit ``9ed8dba``, which adds the variant cells of section 3 and mends the
dummy ties, gave the same figures to every printed digit, and so did the
run at 02:50 UTC on 2026-12-25 on the tree of commit ``f660260``, which adds
``StrapRow``, ``Mosaic`` and ``demo_mosaic`` and moves four variant cells off
the model-bin edges (``SIGNOFF OPEN``, the same open row). Every bench ran
on the demo cells extracted by Magic with their wiring capacitance, at
1.8 V.

1 Construction
--------------

Every transistor primitive is drawn as rows of gate fingers on shared
diffusion. A row runs along x, its gates vertical, and neighbouring fingers
share the source/drain column between them. Each column carries its
contacts, an li stripe and a met1 stripe. The nets of a row run over it as
horizontal met2 tracks, and a column joins its net through one via1 where
its stripe crosses that track. Gate pads sit above the diffusion (and below
it when both sides are contacted), each with its own poly contact, so
fingers of different devices can alternate in one row. The fixed dimensions
of a row are listed in the following table.

.. list-table::
   :header-rows: 1

   * - dimension
     - value (nm)
     - set by
   * - finger pitch
     - max(L + 290, max(L, 270) + 210), rounded up to keep the column on grid
     - licon.11 and licon.5c in the column, poly.2 between gate pads
   * - end of diffusion to the centre of the end column
     - 145
     - licon.5c, and poly.7 (at least 285 nm from gate to diffusion edge)
   * - gate contact above the diffusion
     - 290
     - licon.14, licon.9 + psd.5a on a pfet, li.3 diagonally to the column
   * - met1 stripe, met2 track width
     - 260
     - via.4a, m2.4 around a 150 nm via1
   * - met2 track pitch
     - 400
     - m2.2
   * - poly extension past the diffusion, uncontacted side
     - 130
     - poly.8

A row holds as many met2 tracks as its stripes allow. With gates contacted on
one side only, the stripes reach below the diffusion for more tracks. With
both sides contacted they cannot, and a finger too narrow for the tracks it
needs is refused.

2 Primitives
------------

2.1 Mos
~~~~~~~

``Mos`` is one multi-finger transistor. The columns alternate source and
drain, starting with a source, so an even finger count has sources at both
ends. The gate pads are joined by a met1 bar, and with both sides contacted
the two bars are joined by a met1 strap at the left. The parameters are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - parameter
     - values
     - refused with
   * - kind
     - nfet, pfet
     - a kind other than these
   * - W per finger, L
     - W at least 420 nm, L at least 150 nm, both on the 5 nm grid
     - difftap.2, poly.1a, grid
   * - fingers
     - 1 or more
     - no finger
   * - gate contacts
     - top, both
     - both sides on a finger that cannot carry two tracks
   * - contacts a column
     - 1 up to as many as fit, or as many as fit
     - licon.5a and licon.2 (too many), licon.16 (none)

The pins are ``g`` (met1 bar), ``s`` and ``d`` (met2 tracks). The body is
not drawn. A pfet carries its own n-well 180 nm around the diffusion
(difftap.8), which a tap ring or the block around it must tap.

2.2 MatchedPair
~~~~~~~~~~~~~~~

``MatchedPair`` is two devices A and B of one kind and size with a common
source. Each row holds ABBA between dummy fingers. The common-centroid
pattern places BAAB under it, as the first row turned half a turn with A and
B exchanged, across a gate channel that holds the gate tracks of both rows.
The rows are joined by met1 connectors at the sides (ga and da on the left,
gb and db on the right, the source on both), so the whole layout maps onto
itself under a half turn with A and B exchanged. Both devices therefore see
the same gate, drain and source metal, and both drains carry the same
diffusion. A dummy's gate and outer column are tied in li to the body, which
leaves the cell as a met1 pad at each row end.

The constructor refuses an arrangement whose two devices differ in finger
count or centroid, and a row in which a finger would not join one drain and
the common source. The unit tests build both patterns and check that the
drawn gate areas of A and B have the same centroid to the nanometre, and
that an order with two fingers exchanged (BABA over BAAB) is refused.

.. list-table::
   :header-rows: 1

   * - parameter
     - values
     - refused with
   * - kind, W per finger, L, contacts
     - as for ``Mos``
     - as for ``Mos``
   * - pattern
     - interdigitated (ABBA), common-centroid (ABBA over BAAB)
     - a pattern whose centroids differ
   * - dummies
     - 0 or more at each end of every row
     - none

The pins are ``da``, ``db``, ``ga``, ``gb``, ``s`` (met2 tracks) and ``b``
(the dummies' met1 pads). Note that the interdigitated pattern in one row is
not symmetric in its drains: da takes both end columns and db the middle
one, so da carries twice the drain diffusion of db, and the dummies add
their junctions to da. Use the common-centroid pattern where the two drains
must load alike, as in a latch.

2.3 Mirror
~~~~~~~~~~

``Mirror`` is a diode-connected reference and an output, both made of unit
devices of two fingers around their own drain. The units are placed in a
symmetric order with the reference in the middle, so the two share a
centroid along the row (O O R O O for 1:4). The gate bar is joined to the
reference drain track by a met1 connector at the right.

.. list-table::
   :header-rows: 1

   * - parameter
     - values
     - refused with
   * - kind, W per finger, L, contacts
     - as for ``Mos``
     - as for ``Mos``
   * - reference and output units
     - 1 or more each, not both odd
     - no symmetric order
   * - dummies
     - 0 or more at each end
     - none

The pins are ``ref`` (met1 gate bar, which is the reference drain), ``out``
and ``s`` (met2 tracks) and ``b`` (the dummies' met1 pads).

2.4 TapRing
~~~~~~~~~~~

``TapRing`` is a ring of p+ taps in the substrate, or of n+ taps in an
n-well that covers the ring and everything inside it, around a given box.
Each bar is contacted along its length in licon, li, mcon and met1, and the
vertical bars leave their corners to the horizontal ones. Any side but all
four may be left open for routing.

.. list-table::
   :header-rows: 1

   * - parameter
     - values
     - refused with
   * - kind
     - substrate (p-tap), well (n-tap)
     - a kind other than these
   * - box, enclosure
     - a non-empty box and a gap of 0 or more, on grid
     - an empty or off-grid box, a negative or off-grid gap
   * - tap width
     - at least 410 nm
     - licon.7 (a contact with 120 nm on both sides)
   * - open sides
     - any of bottom, right, top, left, not all four
     - every side open
   * - net
     - the net name of the pin
     - an empty name or one with spaces

The n-well of a well ring reaches 180 nm past the taps (difftap.10). The pin
is every met1 bar of the ring. A ring is drawn in the frame of the box it
encloses.

2.5 StrapRow
~~~~~~~~~~~~

``StrapRow`` is a row of substrate and well taps at the pitch of the tiles
that it serves, with a vss bar and a vdd bar in met1 along its whole
length. It is placed across the wells, so each slice taps the n-well strip
and the p regions of one tile column. The vertical met2 supply lines of the
tiles meet their bar through a via1, and the bit lines pass through in met2.
The taps sit 665 nm from both edges of the row, which clears a bit-cell
edge with its shared contacts and implants on either side (psd.2
diagonally), so the row is 2.15 um tall and may face a tile, flipped or not,
above and below. The parameters are listed in the following table.

.. list-table::
   :header-rows: 1

   * - parameter
     - values
     - refused with
   * - pitch, length
     - the tile pitch and the number of slices
     - no slice
   * - slice
     - n-well span, p-tap and n-tap spans, vss and vdd line positions, lines
       that pass through
     - a tap under 410 nm (licon.7), an n-tap less than 180 nm inside the
       well (difftap.10), a p-tap less than 130 nm from it (difftap.11),
       lines closer than 140 nm (m2.2), a slice with no tap of either kind
   * - mirrored
     - every second slice mirrored in x, as the tile columns are
     -
   * - supplies
     - the names of the two bars
     -
   * - orientation
     - bars along x, or turned a quarter turn for wells along the rows
     -

2.6 Mosaic
~~~~~~~~~~

``Mosaic`` places a tile in rows and columns, every second row flipped and
every second column mirrored, so that neighbours share the contacts on
their common edge. It adds one ring of dummy tiles and strap rows at the
bottom, after every given number of body rows, and at the top, the outer
two outside the ring. Each place reports its site (body, dummy row, dummy
column or corner), so the cell that uses the mosaic chooses the tile and
its ties. The outline is the columns times the tile width by the rows times
the tile height plus the strap rows, and the unit test
``prim::mosaic::tests::size_is_tiles_ring_and_straps`` holds it.
``check_taps`` applies the latch-up rule of Magic's full deck to the drawn
shapes before DRC: every diffusion within 15 um of a tap of its own well
(LU.2, measured from the farthest corner), and a tap in every n-well. It is
tested just inside and just past 15 um along both axes and on a well with
no tap. The layout of ``demo_mosaic`` (section 3) is shown below, with the
strap rows at the bottom and top and the dummy ring around the 4 by 4 body.

.. image:: img/demo_mosaic.png
   :alt: layout of demo_mosaic

3 Demo cells
------------

One demo cell signs off each primitive in ``signoff/primitives.toml``, with
DRC in Magic (full rules) and KLayout, LVS with ports and device sizes,
extraction and the LEF checks. A transistor primitive sits inside a tap ring
at 300 nm, with the dummies' body pads joined to the ring in li. The cells
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - ports
     - size (um)
     - DRC, LVS
   * - ``demo_pair``
     - common-centroid nfet pair, fingers 1.5/0.45 um, four a device, one
       dummy at each row end, p-tap ring
     - da db ga gb s vss
     - 9.63 by 6.94
     - clean, 12 devices match
   * - ``demo_mirror``
     - 1:4 nfet mirror, fingers 1.5/1.5 um, 2 reference and 8 output
       fingers, one dummy at each end, p-tap ring
     - ref out s vss
     - 24.67 by 3.86
     - clean, 12 devices match
   * - ``demo_mos``
     - pfet of four 1.5/0.15 um fingers, gates contacted on both sides,
       n-tap ring
     - d g s vdd
     - 4.555 by 4.40
     - clean, 4 devices match
   * - ``demo_tapring``
     - bare n-tap ring around a 5 by 3 um box, bottom side open
     - vdd
     - 6.18 by 4.18
     - clean, no LVS (section 5)
   * - ``demo_mosaic``
     - 4 by 4 bit cells (``cell6t``) in a dummy ring, a strap row below
       and above, dummy rows' word lines and dummy columns' bit lines tied
     - bl0 blb0 ... bl3 blb3 wl0 ... wl3 vdd vss
     - 41.35 by 9.73
     - clean, 216 devices match

Eight further cells in the same file draw other sizes and options of the
transistor primitives, each in its tap ring, so that the parameter space that
``sirlay prim`` offers is drawn and checked beyond the demo cells. They are
clean in DRC in Magic and KLayout, match in LVS and pass the LEF checks, and
carry no bench. They are listed in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
   * - ``var_pair_abba``
     - interdigitated nfet pair, 1.5/0.45 um, one dummy at each end
   * - ``var_pair_pfet``
     - common-centroid pfet pair, 2.5/0.35 um, two dummies at each row end
   * - ``var_pair_bare``
     - common-centroid nfet pair, 0.7/0.15 um, no dummy
   * - ``var_mirror_pfet``
     - 2:3 pfet mirror, 1.5/0.9 um, two dummies at each end
   * - ``var_mirror_narrow``
     - 1:2 nfet mirror at a narrow finger, 0.45/0.15 um
   * - ``var_mos_narrow``
     - nfet of three 0.45/0.15 um fingers, one contact a column, stripes
       reaching below the diffusion for the second track
   * - ``var_mos_long``
     - one nfet finger of 4.8/1.8 um, gates contacted on both sides
   * - ``var_mos_pfet``
     - pfet of two 0.8/0.45 um fingers, two contacts a column

These cells were first run in a copy of the project before they joined the
sign-off, and two faults of the primitives showed there. With two dummies at
an end, the inner body column was joined to nothing but the dummy gate beside
it, which left a floating net in LVS and an li.3 notch in DRC. With no dummy,
the body tie still left from the end column, which is then a drain, and
shorted it to the body. Both were mended, and the unit tests
``prim::tests::dummy_bar_joins_every_body_column_and_pad`` and
``prim::pair::tests::no_body_tie_without_dummies`` hold them.

Every width and length drawn in the demo and variant cells lies inside one
of the kit's model bins, or on a device's lowest edge (0.15 um in length,
0.42 um for a pfet's width), because a size on the edge between two bins
may be simulated with either. The narrowest nfet finger of 0.42 um is such
an edge, so the narrow variants draw 0.45 um, and the long and pfet
variants moved off the 5.0 um width and the 2.0, 1.0 and 0.5 um lengths.
The unit test ``tech::tests::signed_off_devices_are_off_bin_edges`` reads the
bins from the kit's model files at all five process corners and holds every
device of every signed-off cell to this.
The demo pair's layout is shown below, with row ABBA above the gate channel
and BAAB under it.

.. image:: img/demo_pair.png
   :alt: layout of demo_pair

The picture is made by ``$PYTHON_EXE doc/plot_primitives.py`` from the GDS
that ``make views`` writes.

4 Figures
---------

4.1 Pair offset
~~~~~~~~~~~~~~~

``benches/pair_offset.sp`` holds both drains at 1.2 V and sinks a 40 uA tail
from the common source, with the gates at a common mode of 0.95 V, as an
input pair of a latch sees them at the start of evaluation. It sweeps
ga - gb over -200 to 200 mV in 0.25 mV steps and prints the signed offset
``offset_mv``, the gate difference at which the two drain currents are equal.
A sample with no crossing inside the sweep prints no figure. The tail is
shared by eight active fingers, so each carries 5 uA. The project's rows were set
from the hand calculation of section 4.3 and are listed with the figures in
the following table (40 fixed seeds at tt).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
   * - ``pair_offset``, 3 sigma about the mean
     - -18 to 18 mV
     - -13.35 and 13.12 mV (met)
   * - ``pair_offset_sigma``
     - 3.4 to 6.2 mV
     - 4.41 mV (met)

The mean of the 40 samples is -0.12 mV and the largest offset is -10.21 mV.
A run of 300 seeds (``signoff sim signoff/primitives.toml pair_offset
--samples 300`` at commit ``deebe15``, the same design) gave a sigma of
4.26 mV and a 3-sigma span of -12.75 to 12.80 mV.

The demo pair was first drawn with 0.35 um fingers, for a hand sigma of
4.80 mV. With the primitive code of commit ``50a194b`` and the benches and
rows later committed in ``46188b1``, ``signoff sim signoff/primitives.toml
pair_offset --samples 300`` gave a sigma of 4.95 mV, but the 40 fixed seeds
of ``signoff run signoff/primitives.toml`` gave 6.14 mV and a lower 3-sigma
bound of -19.57 mV, which misses the row. The
fingers were lengthened to 0.45 um, and the rows were kept as they were set.

4.2 Mirror ratio
~~~~~~~~~~~~~~~~

``benches/mirror_ratio.sp`` feeds 10 uA into ``ref``, grounds the source and
holds ``out`` at 0.5 V, which keeps the output in saturation at every
corner (at tt the ratio moves by only 0.9% from 0.5 V to 0.6 V, section
4.4). The bench prints ``ratio`` with the reference gate voltage ``vref_mv``. The
project row and the figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - ratio
     - vref (mV)
   * - tt
     - 3.9141
     - 773.2
   * - ss_cold
     - 3.8953
     - 820.6
   * - ss_hot
     - 3.9154
     - 775.9
   * - ff_cold
     - 3.9063
     - 777.5
   * - ff_hot
     - 3.9265
     - 731.0
   * - sf_cold
     - 3.9101
     - 767.0
   * - sf_hot
     - 3.9294
     - 721.0
   * - fs_cold
     - 3.8916
     - 831.0
   * - fs_hot
     - 3.9127
     - 785.8

The row ``mirror_ratio`` asks for 3.85 to 3.97 at every corner and is met
(3.8916 to 3.9294). The bounds were set before the layout was drawn, from
the hand window of section 4.4 widened by 1% of the drawn ratio on each
side.

4.3 Hand check of the pair offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit applies mismatch to ``sky130_fd_pr__nfet_01v8`` through its
threshold alone (``libs.tech/combined/continuous/models_fet.spice``, the
subcircuit of the device). For each instance it adds
``3.356 mV um * AGAUSS(0, 1, 1) / sqrt(W L)`` and scales the result by
``(0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999)``, with W and L
in um. The mobility, saturation velocity and oxide terms are commented out,
so the model has no current-factor mismatch, and the input-referred offset is
the threshold difference. The calculation is listed in the following table.

.. list-table::
   :header-rows: 1

   * - term
     - value
   * - area term, 3.356 / sqrt(1.5 x 0.45)
     - 4.085 mV
   * - length, width and area factors
     - 1.1342, 1.1283, 1.0820
   * - sigma of one finger
     - 5.656 mV
   * - sigma of one device, four independent fingers
     - 2.828 mV
   * - sigma of the offset, two devices
     - 4.00 mV

Each finger is its own instance in the extracted netlist, so it draws its own
sample and a device's sigma is the finger's over the square root of four.
The 40-seed sigma of 4.41 mV and the 300-seed sigma of 4.26 mV lie 10% and
6.5% above the hand figure, inside the sampling spread of the two runs, and
a factor of two either way (2.0 or 8.0 mV) falls outside both. The planted
fault ``pair_minimum_length`` draws the pair at 0.15 um, for which the same
calculation gives 9.98 mV. ``signoff sim signoff/primitives.toml
pair_offset`` on a copy of commit ``deebe15`` with that patch applied, run
once before the fault was listed, gave 9.91 mV.

4.4 Hand check of the mirror ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn ratio is 8 output fingers to 2 reference fingers of one size, 4.
The output drain sits below the reference drain, so the expected ratio is
4 (1 + lambda Vout) / (1 + lambda Vref). A sweep of the output voltage on the
extracted cell at tt (``signoff sim signoff/primitives.toml mirror_ratio
--corner tt --at vout=0.5,0.6,0.7,0.773,0.9`` at commit ``46188b1``) gave
the figures in the following table.

.. list-table::
   :header-rows: 1

   * - vout (V)
     - ratio
   * - 0.5
     - 3.9141
   * - 0.6
     - 3.9491
   * - 0.7
     - 3.9795
   * - 0.773 (vref)
     - 3.9999
   * - 0.9
     - 4.0330

With both drains at one voltage the ratio is the drawn 4 to 0.003%, so the
bench measures out over ref and counts every finger. The chord between
0.6 V and vref gives lambda = 0.078 /V, from which the ratio at 0.5 V is
expected at 3.920, 2.0% under 4, against the 3.914 (2.15% under) that the
bench prints. The error of the drain-voltage difference is therefore
confirmed in sign and size. The same formula, with each corner's vref and
lambda taken from a schematic stand-in of one output finger before the
layout was drawn, gave a window of 3.892 to 3.932, which the nine extracted
corners fill (3.8916 to 3.9294). The planted fault ``mirror_extra_units``
draws 1:6, and ``signoff sim signoff/primitives.toml mirror_ratio`` on a
copy of commit ``deebe15`` with that patch applied gave 5.84 to 5.89 over
the nine corners.

5 Checks that stand in for sign-off
-----------------------------------

``signoff`` refuses LVS on a schematic that holds no device, so the bare
ring ``demo_tapring`` has no LVS. It stays open in ``signoff/pending`` as
``primitives:lvs:demo_tapring``, a 'tool:' row. The unit test
``prim::tapring::tests::ring_is_one_labelled_net`` stands in. It joins the
ring's tap, li and met1 through their licons and mcons and requires one
piece that carries every label, for the demo cell and for rings with no,
one and two open sides, and ``a_cut_ring_is_two_nets`` shows that it finds a
ring in two pieces.

The testbench decks are tested by ``tests/benches/run.sh`` on copies of the
committed schematic views: a planted offset of 195 mV and 10 mV is printed
with its sign, one of 205 mV prints no figure, a missing cell or an unknown
model fails the run, and one output finger more or less moves the ratio by
its share.

6 Cells the benches do not measure
----------------------------------

``demo_mos``, ``demo_tapring``, ``demo_mosaic`` and the eight variant cells
carry no bench. The array built from ``Mosaic`` and ``StrapRow`` is measured
in ``doc/array.rst``.
They are signed off in DRC, LVS (all but ``demo_tapring``), extraction and
LEF only.
