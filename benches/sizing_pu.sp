sizing_pu
* ============================================================================
* sizing_pu -- word-line write against pull-up width
* ============================================================================
*
* The cell is the schematic of cell6t_tile with the swept width as a
* parameter. benches/sizing_study.py checks it against
* views/spice/cell6t_tile.spice and writes a copy per corner with the .lib,
* .temp and foreach lines replaced.
* Run alone (ngspice -b benches/sizing_pu.sp) it simulates the drawn cell at tt.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.param wpu = 0.42

* ============================================================================
* Cell
* ============================================================================
* The drawn widths lie inside model bins. A swept width on a bin edge (1.00,
* 2.00 or 5.00 um, among others) can take another bin here than in the HSPICE
* mode of the sign-off.
.subckt cell6t_sized bl blb wl vdd vss
XN1 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15
XN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15
XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XN4 blb wl qb vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XP5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w={wpu} l=0.15
XP6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w={wpu} l=0.15
.ends cell6t_sized

* ============================================================================
* Supplies and cells, q high written through bl
* ============================================================================
* xdut takes the word line up with bl at 0 V, xbit takes bl down with the word
* line at VDD. Both ramps last 2 us and end at the same bias.
Vdd    vdd    0  {vdd}
Vss    vss    0  0
Vwl    wl     0  pwl(0 0 0.1u 0 2.1u {vdd} 3.1u {vdd})
Vbl    bl     0  0
Vblb   blb    0  {vdd}
xdut   bl blb wl vdd vss cell6t_sized

Vwlbit wlbit  0  {vdd}
Vblbit blbit  0  pwl(0 {vdd} 0.1u {vdd} 2.1u 0 3.1u 0)
xbit   blbit blb wlbit vdd vss cell6t_sized

.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xbit.q)={vdd} v(xbit.qb)=0

.control
* OpenMP threads are fixed when the circuit is parsed, so a plain set here
* would come too late.
pre_set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames

* The cell is written when q ends below qb. reset rebuilds the circuit with
* the new width.
foreach width 0.420
  alterparam wpu = $width
  reset
  tran 1n 3.1u 0 2n
  wrdata write_wl_{$width}.dat v(xdut.q) v(xdut.qb) v(wl)
  wrdata write_bl_{$width}.dat v(xbit.q) v(xbit.qb) v(blbit)
end
.endc
.end
