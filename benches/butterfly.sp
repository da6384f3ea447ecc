* butterfly -- hold and read static noise margin of the bit-cell tile
*
* One storage node at a time is forced through a milliohm from a swept source
* while the other is recorded, so both transfer curves come from the same
* device instance (and the same mismatch sample). sirlay snm takes the largest
* square of each butterfly.

* ============================================================================
* Supplies and cell
* ============================================================================
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vwl   wl    0  0
Vbl   bl    0  {vdd}
Vblb  blb   0  {vdd}
xdut  bl blb wl vdd vss cell6t_tile

* ============================================================================
* Forcing source, switched between q and qb by resistance
* ============================================================================
Vforce  force    0      0
Rfq     xdut.q   force  1e-3
Rfqb    xdut.qb  force  1e12

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set top = "$&supply"

* hold, word line low
alter rfq = 1e-3
alter rfqb = 1e12
dc vforce 0 $top 0.002
wrdata hold_fwd.dat v(xdut.qb)
alter rfq = 1e12
alter rfqb = 1e-3
dc vforce 0 $top 0.002
wrdata hold_rev.dat v(xdut.q)

* read, word line high with both bit lines at VDD
alter vwl dc = $top
alter rfq = 1e-3
alter rfqb = 1e12
dc vforce 0 $top 0.002
wrdata read_fwd.dat v(xdut.qb)
alter rfq = 1e12
alter rfqb = 1e-3
dc vforce 0 $top 0.002
wrdata read_rev.dat v(xdut.q)
.endc
.end
