* sense_track -- how far the latch nodes follow a falling input

* The latch nodes follow the inputs through the isolation devices while sae
* is low. blb falls by 120 mV in 59 ps, the rate of the far column's read at
* tt in the column_path bench, and latch_diff_mv is v(q) - v(qb) at the moment
* the inputs are 120 mV apart, when the bank would raise sae. settled_mv is
* the same difference 200 ps later, with the inputs held.

* ============================================================================
* Timing
* ============================================================================
.param tpre  = 1n
.param tfall = 1.5n
.param ramp  = 58.8p
.param drop  = 0.12

* ============================================================================
* Supplies, inputs and cell
* ============================================================================
Vdd     vdd     0  {vdd}
Vss     vss     0  0
Vbl     bl      0  {vdd}
Vblb    blb     0  pwl(0 {vdd} {tfall} {vdd} {tfall + ramp} {vdd - drop})
Vpre    pre_b   0  pwl(0 0 {tpre} 0 {tpre + 50p} {vdd})
Vsae    sae     0  0
xdut    bl blb sae pre_b dout doutb vdd vss sense_amp
Cdout   dout    0  10f
Cdoutb  doutb   0  10f

.save v(xdut.q) v(xdut.qb) v(bl) v(blb)
.tran 1p {tfall + ramp + 250p} 0 1p

.control
run
let latch = (v(xdut.q) - v(xdut.qb)) * 1000
let inputs = (v(bl) - v(blb)) * 1000
meas tran input_diff_mv find inputs at=1.5588n
meas tran latch_diff_mv find latch at=1.5588n
meas tran settled_mv find latch at=1.7588n
.endc
.end
