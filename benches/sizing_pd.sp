sizing_pd
* ============================================================================
* sizing_pd -- read SNM and read disturb against pull-down width
* ============================================================================
*
* The cell is the schematic of cell6t_tile with the swept width as a
* parameter. benches/sizing_study.py checks it against
* views/spice/cell6t_tile.spice and writes a copy per corner with the .lib,
* .temp and foreach lines replaced.
* Run alone (ngspice -b benches/sizing_pd.sp) it simulates the drawn cell at tt.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.param wpd = 1.62

* ============================================================================
* Cell
* ============================================================================
* The drawn widths lie inside model bins. A swept width on a bin edge (0.42,
* 0.52, 1.00 or 1.26 um, among others) can take another bin here than in the
* HSPICE mode of the sign-off.
.subckt cell6t_sized bl blb wl vdd vss
XN1 q qb vss vss sky130_fd_pr__nfet_01v8 w={wpd} l=0.15
XN2 qb q vss vss sky130_fd_pr__nfet_01v8 w={wpd} l=0.15
XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XN4 blb wl qb vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XP5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends cell6t_sized

* ============================================================================
* Supplies and cell
* ============================================================================
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vwl   wl    wlramp  0
Vramp wlramp 0  pwl(0 0 0.1u 0 2.1u {vdd} 3.1u {vdd})
Vbl   bl    0  {vdd}
Vblb  blb   0  {vdd}
xdut  bl blb wl vdd vss cell6t_sized

* ============================================================================
* Forcing source, switched between q and qb by resistance
* ============================================================================
Vforce  force    0      0
Rfq     xdut.q   force  1e12
Rfqb    xdut.qb  force  1e12

* The disturb run starts with q low. The forced sweeps do not need it.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
* OpenMP threads are fixed when the circuit is parsed, so a plain set here
* would come too late.
pre_set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set top = "$&supply"

* reset rebuilds the circuit from the deck, so every source and resistor is
* set again before each analysis.
foreach width 1.620
  alterparam wpd = $width
  reset

* read disturb, word line ramped to VDD in 2 us with q low, then 1 us to settle
  alter rfq = 1e12
  alter rfqb = 1e12
  alter vwl dc = 0
  tran 1n 3.1u 0 2n
  wrdata disturb_{$width}.dat v(xdut.q) v(xdut.qb)

* hold, word line low
  alter vwl dc = 0
  alter rfq = 1e-3
  alter rfqb = 1e12
  dc vforce 0 $top 0.002
  wrdata hold_fwd_{$width}.dat v(xdut.qb)
  alter rfq = 1e12
  alter rfqb = 1e-3
  dc vforce 0 $top 0.002
  wrdata hold_rev_{$width}.dat v(xdut.q)

* read, word line high with both bit lines at VDD
  alter vwl dc = $top
  alter rfq = 1e-3
  alter rfqb = 1e12
  dc vforce 0 $top 0.002
  wrdata read_fwd_{$width}.dat v(xdut.qb)
  alter rfq = 1e12
  alter rfqb = 1e-3
  dc vforce 0 $top 0.002
  wrdata read_rev_{$width}.dat v(xdut.q)
end
.endc
.end
