* ncurve -- read N-curves of the bit-cell tile
*
* Each storage node in turn is held by a swept voltage source through a
* milliohm while the other node is left free, with the word line high and both
* bit lines at VDD. The current that the source drives into the held node is
* written out against its voltage. The source holds the node on the unstable
* branch as well, so the curve stays continuous through the trip point.

* ============================================================================
* Supplies and cell, read condition
* ============================================================================
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vwl   wl    0  {vdd}
Vbl   bl    0  {vdd}
Vblb  blb   0  {vdd}
xdut  bl blb wl vdd vss cell6t_tile

* ============================================================================
* Forcing sources, one a node, switched in by resistance
* ============================================================================
Vfq    fq       0    0
Vfqb   fqb      0    0
Rfq    xdut.q   fq   1e-3
Rfqb   xdut.qb  fqb  1e12

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set top = "$&supply"

* q held, qb free
alter rfq = 1e-3
alter rfqb = 1e12
dc vfq 0 $top 0.001
let i_in = -i(vfq)
wrdata ncurve_q.dat i_in v(xdut.qb)

* qb held, q free
alter rfq = 1e12
alter rfqb = 1e-3
dc vfqb 0 $top 0.001
let i_in = -i(vfqb)
wrdata ncurve_qb.dat i_in v(xdut.q)
.endc
.end
