write_trip_dc
* ============================================================================
* write_trip_dc -- write trip point of the tile schematic by DC sweep
* ============================================================================
*
* Cross-check of the write_trip bench, run alone from any folder with
* ngspice -b benches/write_trip_dc.sp. It is set up like the tt corner
* of signoff sim signoff/sram.toml write_trip --corner tt --schematic.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../views/spice/cell6t_tile.spice
.temp 27
.param vdd    = 1.8
.param stored = 1

* ============================================================================
* Supplies and cell
* ============================================================================
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vwl   wl    0  0
Vbl   bl    0  {(1 - stored) * vdd}
Vblb  blb   0  {stored * vdd}
xdut  bl blb wl vdd vss cell6t_tile

* Only the first point of each sweep starts from here.
.nodeset v(xdut.q)={stored * vdd} v(xdut.qb)={(1 - stored) * vdd}

.control
* OpenMP threads are fixed when the circuit is parsed, so a plain set here
* would come too late.
pre_set num_threads=1
set noaskquit

* Each point of a DC sweep starts from the solution of the one before, so the
* stored state is followed up the word line until it vanishes at the fold.
* There the solution jumps to the written state, and the crossing of q and qb
* places the fold within one 0.1 mV step.
op
let supply = v(vdd)
set top = "$&supply"

* q high, written through bl
dc vwl 0 $top 1e-4
meas dc trip_q1 when v(xdut.q)=v(xdut.qb) cross=1
set trip_q1 = "$&trip_q1"

* qb high, written through blb
alterparam stored = 0
reset
dc vwl 0 $top 1e-4
meas dc trip_q0 when v(xdut.q)=v(xdut.qb) cross=1
set trip_q0 = "$&trip_q0"

* figures in mV
let write_margin_q1_mv = 1000 * ($top - $trip_q1)
let write_margin_q0_mv = 1000 * ($top - $trip_q0)
let write_margin_mv = min(write_margin_q1_mv, write_margin_q0_mv)
print write_margin_q1_mv write_margin_q0_mv
print write_margin_mv
.endc
.end
