<!-- ======================================================================
     README.md -- sirlay, SKY130 layout primitives and SRAM banks
     ====================================================================== -->

# sirlay

sirlay is a Rust crate that draws layout primitives and SRAM bit cells for the
SkyWater SKY130 process at 1.8 V. Every cell is one Rust value that emits its
SPICE netlist, its GDS layout and its LEF abstract together, so the three
views cannot drift apart. Only `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8` are drawn, under the logic design rules, on the
5 nm grid.

## 1 Set-up

Two commands set the project up, from a clone with the tools of section 5 on
the PATH and `PDK_ROOT` pointing at the kits.

| command      | what it does |
|--------------|--------------|
| `make views` | builds the crate, writes GDS, LEF and SPICE of every signed-off cell into `build/`, and the array's reduced rc netlist into `build/pex/` |
| `make test`  | rebuilds the views, runs `cargo test` and the script tests, then the whole sign-off runs `signoff run signoff/sram.toml` and `signoff run signoff/primitives.toml`, and compares the array bench on the reduced and the full netlist at ff_cold |

CI runs `.ci/run`, which installs what is missing, calls `make test` and
prints `signoff/pending`.

## 2 Cells

The cells that are built are listed in the following table.

| cell           | contents | views |
|----------------|----------|-------|
| `cell6t`       | full-CMOS 6T bit cell, tapless, at array pitch (6.83 um by 0.905 um) | GDS, LEF (size and obstructions), SPICE |
| `cell6t_strap` | one slice of the array's strap row (p taps, n tap, VSS and VDD bars) above one cell | GDS (inside the tile) |
| `cell6t_tile`  | one `cell6t` with its strap, flat schematic with inner nets `q` and `qb` | GDS, LEF, SPICE |
| `array16x16`   | 16 by 16 `cell6t` in a dummy ring, three strap rows, a replica column and four replica rows | GDS, LEF, SPICE |
| `inv`, `nand2`, `nand3` | static gates on two device rows, one height (5.59 um) | GDS, LEF, SPICE |
| `predecode2to4` | 2-to-4 predecoder of two address bits, gated by the word-line enable | GDS, LEF, SPICE |
| `dff`          | static master-slave flip-flop on the rising edge, outputs q and qb, no reset | GDS, LEF, SPICE |
| `row_driver`   | NAND2 and word-line driver for a mirrored pair of rows, 1.81 um tall, gates along the row | GDS, LEF, SPICE |
| `row_decoder16` | two predecoders and eight row drivers in the array's frame, word lines at the array's pins | GDS, LEF, SPICE |
| `precharge`    | PMOS pull-ups and equaliser of one column, 6.83 um wide, bit lines through as met3 at the array's pin x | GDS, LEF, SPICE |
| `colmux4`      | four columns to one data bit, PMOS read pass and NMOS write pass, 27.32 um wide | GDS, LEF, SPICE |
| `write_driver` | tristate drivers of the write lines of one data bit, 27.32 um wide | GDS, LEF, SPICE |
| `sense_amp`    | latch sense amplifier with isolated inputs on a common-centroid NMOS pair, latch nodes `q` and `qb` labelled, 27.32 um wide | GDS, LEF, SPICE |
| `demo_pair`, `demo_mirror`, `demo_mos`, `demo_tapring`, `demo_mosaic` | one demo cell for each primitive of section 3 | GDS, LEF, SPICE |

The device sizes are pull-down 1.62/0.15 um, access 1.08/0.15 um and
pull-up 0.42/0.15 um, each inside one of the kit's model bins. The n-well runs along the column, through the middle
of the cell, so strap rows of the array run across the wells. Bit lines
(met2), supplies (met2) and the n-well run along the column. The word line
runs along the row in poly, is contacted at both cell edges and is strapped
in met1 across every cell. The datasheet of the cell is `doc/cell6t.rst`,
that of the array, with the loads that size the periphery, is
`doc/array.rst`, and that of the row path (flip-flop, gates, predecoder and
word-line drivers) and the column path (precharge, mux, write driver and
sense amplifier) is `doc/periphery.rst`.

`views/` holds the committed SPICE and LEF views, which the sign-off runs
hold equal to the built ones. GDS and extraction output are never committed.

The array is signed off on a reduced rc netlist, because Magic's full
extraction made each timepoint of an array simulation cost about 14 times
its device evaluation. `make views` extracts the array with
`signoff extract signoff/sram_full.toml array16x16`, a second configuration
that lists the array without a netlist of its own, and `pex/reduce.py`
drops the supply resistors above 10 kOhm that run beside a metal path and
grounds the coupling capacitors that touch no word line. `signoff/sram.toml`
names the result with `extracted`. `make test` runs the array bench at
ff_cold on the reduced netlist and, through `signoff/sram_full.toml`, on the
full extraction it was made from, and `benches/netlist_compare.py` fails
unless every compared figure is within 2%. The study that chose the reduction is in
`doc/runtime.rst`, and `make pex-study` rebuilds the netlists of its other
attempts.

## 3 Primitives

The primitives are typed Rust values in `sirlay::prim`. Each constructor
checks its parameters against the kit's logic rules and names the rule it
refuses, and `build` returns one `Cell` whose layout, schematic and LEF
abstract come from the same geometry. The datasheet is `doc/primitives.rst`.

| primitive     | what it draws |
|---------------|---------------|
| `Mos`         | a multi-finger nfet_01v8 or pfet_01v8 on shared diffusion, gates contacted on one or both sides |
| `MatchedPair` | two devices with a common source, interdigitated (ABBA) or common-centroid (ABBA over BAAB), with dummies |
| `Mirror`      | a diode-connected reference and an output of whole unit devices in a symmetric order, with dummies |
| `TapRing`     | a p-tap ring in the substrate or an n-tap ring in an n-well around a box, with open sides |
| `StrapRow`    | substrate and well taps with vss and vdd bars across the wells, at the pitch of the tiles it serves |
| `Mosaic`      | a tile in rows and columns with mirroring, a ring of dummy tiles and strap rows at an interval |

A common-centroid pair of 1.5/0.45 um fingers is built from Rust as follows.

```rust
use sirlay::cell::{Library, MosKind};
use sirlay::emit;
use sirlay::prim::{MatchedPair, Pattern};

let pair = MatchedPair::new(MosKind::Nfet, 1500, 450, Pattern::CommonCentroid, 1)?;
let cell = pair.build();
let name = cell.name.clone();
let mut lib = Library::default();
lib.add(cell);

let spice = emit::spice(&lib, &name);
assert!(spice.contains(".subckt pair_nfet_w1500_l450_cc_d1 da db ga gb s b"));
let lef = emit::lef_text(&lib, &name)?;
assert!(lef.contains("PIN ga"));
let gds = std::env::temp_dir().join(format!("{name}.gds"));
emit::gds(&lib, &name).save(&gds).map_err(|e| format!("{e:?}"))?;
# Ok::<(), String>(())
```

The same cell is written from the command line, sizes in um, with
`sirlay prim pair kind=nfet w=1.5 l=0.45 pattern=cc --out DIR`. `sirlay prim`
alone lists the parameters of every primitive.

## 4 Sign-off

The project is signed off by `signoff`, a tool the project needs, with
`signoff run signoff/sram.toml` and `signoff run signoff/primitives.toml`
from the project root. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the list of rows, cells, benches and faults that are not
yet built or not yet met, each with its reason.

`signoff/sram.limits.toml` and `signoff/primitives.limits.toml` are exact
copies of the locked specification and are never edited. The benches are
plain ngspice decks in `benches/`, some with a `sirlay` subcommand as their
post-processor. They are listed in the following table.

| bench        | figures | post |
|--------------|---------|------|
| butterfly    | hold_snm_mv, read_snm_mv | `sirlay snm` |
| write_trip   | write_margin_mv | `sirlay write-trip` |
| retention    | drv_mv | `sirlay retention` |
| ncurve       | svnm_mv, sinm_ua, wtv_mv, wti_ua (datasheet only) | `sirlay ncurve` |
| cellarea     | bitcell_um2 | `sirlay cellarea` (a command bench) |
| devices      | square-law and constant-current thresholds, mu_n/mu_p (no row) | none |
| pair_offset  | offset_mv of `demo_pair`, 40 mismatch samples | none |
| mirror_ratio | ratio of `demo_mirror`, nine corners | none |
| array        | bl_cap_ff, replica_cap_ff, wl_delay_ps, diff_10ps_mv, diff_1ns_mv, read_current_ua, replica_current_ua of `array16x16` | `benches/array.py` (a command bench) |
| dff          | setup_ns, hold_ns, clk_q_ns of `dff`, bounded searches at nine corners | `benches/dff.py` (a command bench) |
| dff_static   | droop_mv of `dff` with the clock stopped in either phase | none |
| decoder      | wrong_rows of `row_decoder16` over the 16 addresses and en low | none |
| row_path     | delay_ns, port_delay_ns, rise_ps, fall_ps, fall_delay_ns from a clock edge through `dff` and `row_decoder16` to the far end of a word line of `array16x16` | `benches/row_path.py` (a command bench) |

`benches/snm_crosscheck.sh` compares the butterfly SNM with the noise-source
method at tt, and `write_trip_dc.sp` and `retention_snm.sp` are the second
simulations of the write margin and retention voltage. `benches/ncurve_op.sh`
compares the crossings and peaks of an `ncurve` run with operating points of
the same tile (`benches/ncurve_op.sp`, run after `signoff sim
signoff/sram.toml ncurve --corner tt`). The planted faults
under `tests/faults/` are tried in every sign-off run: `bl_blb_short` must
fail LVS, `pulldown_below_eq1` the read SNM row, `dff_keeper_phase` the
flip-flop's `dff_static` row, `decoder_lines_swapped` the decoder's
function row, `pair_minimum_length` the pair offset row and
`mirror_extra_units` the mirror ratio row.

`sirlay sizing` checks the drawn sizes against eq. 1 and eq. 2 of section 3
of *Low Power SRAM Design Using Block Partitioning* at every corner, from the
device table `doc/devices.csv`. `make devices` rewrites that table and
`make study` reruns the sizing study of `doc/sizing.rst`. Neither runs in CI.

## 5 Tools

The tools and crates used are listed in the following table.

| tool or crate | version |
|---------------|---------|
| Rust          | 1.95 |
| gds21, lef21  | 3.0.0-pre.2 (the newest the registry serves) |
| rust_decimal  | 1 |
| ngspice       | 45 |
| Magic, Netgen | 8.3.629, 1.5.321 |
| KLayout       | 0.30 |
| Python, numpy | 3.11, 2 (numpy for `pex/reduce.py check` and its tests) |
| signoff       | 1.6 |
| PDK           | sky130A under `$PDK_ROOT` |
