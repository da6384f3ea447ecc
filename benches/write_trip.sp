* write_trip -- write margin from a slow word-line ramp
*
* The word line rises from 0 V to VDD in 4 us with one bit line low, once for
* each stored state. The flip lags the static trip point by a time that grows
* as the ramp slows, so the ramp is kept slow enough that halving its rate
* moves the margin by less than 1 mV. sirlay write-trip takes the word-line
* voltage where q and qb cross.

* ============================================================================
* Stored state and ramp
* ============================================================================
* stored = 1 holds q high and writes it low through bl, stored = 0 holds qb
* high and writes it low through blb.
.param stored = 1
.param ramp   = 4u

* ============================================================================
* Supplies and cell
* ============================================================================
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vwl   wl    0  pwl(0 0 {ramp} {vdd})
Vbl   bl    0  {(1 - stored) * vdd}
Vblb  blb   0  {stored * vdd}
xdut  bl blb wl vdd vss cell6t_tile

* The operating point holds the inner nets here, then releases them, so uic
* must not be added.
.ic v(xdut.q)={stored * vdd} v(xdut.qb)={(1 - stored) * vdd}

.tran 1n {ramp} 0 {ramp / 20000}

.control
set wr_singlescale
set wr_vecnames

* q high, written through bl
run
wrdata write_q1.dat v(wl) v(xdut.q) v(xdut.qb) v(vdd)

* qb high, written through blb
alterparam stored = 0
reset
run
wrdata write_q0.dat v(wl) v(xdut.q) v(xdut.qb) v(vdd)
.endc
.end
