* ncurve_op -- operating points of the tile in read, against the N-curve
*
* benches/ncurve_op.sh fills in the header and cells of an ncurve bench run and
* the peak voltages that sirlay ncurve found in it (sinm_q_v, wti_q_v,
* sinm_qb_v, wti_qb_v as .csparam). The circuit is the bench's own.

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
* Forcing sources, open until a peak is held
* ============================================================================
Vfq    fq       0    0
Vfqb   fqb      0    0
Rfq    xdut.q   fq   1e12
Rfqb   xdut.qb  fqb  1e12

* Starting state as fractions of the supply; q low, qb high gives A of q and C of qb
.param q_set=0 qb_set=1
.nodeset v(xdut.q)={q_set*vdd} v(xdut.qb)={qb_set*vdd}

* An op from a distant start stops once a step falls under reltol, which is
* 0.5 uA at the SINM peak with the bench's default, while the bench's sweep
* creeps up from a converged point. The tolerances are tightened so that every
* operating point here is settled to under 0.1 nA and 1 nV.
.option reltol=1e-8 vntol=1e-12 abstol=1e-15

.control

* ============================================================================
* Zero crossings, both nodes free
* ============================================================================
op
let a_q_v = v(xdut.q)
let c_qb_v = v(xdut.qb)
print a_q_v c_qb_v

alterparam q_set=0.5
alterparam qb_set=0.5
reset
op
let b_q_v = v(xdut.q)
let b_qb_v = v(xdut.qb)
print b_q_v b_qb_v

alterparam q_set=1
alterparam qb_set=0
reset
op
let c_q_v = v(xdut.q)
let a_qb_v = v(xdut.qb)
print c_q_v a_qb_v

* ============================================================================
* Peaks, q held through 1 mOhm, then 1 mV to either side
* ============================================================================
alter rfq = 1e-3
alter vfq dc = sinm_q_v
op
let sinm_q_ua = -i(vfq) * 1e6
print sinm_q_ua

alter vfq dc = sinm_q_v - 1e-3
op
let sinm_q_below_ua = -i(vfq) * 1e6
print sinm_q_below_ua

alter vfq dc = sinm_q_v + 1e-3
op
let sinm_q_above_ua = -i(vfq) * 1e6
print sinm_q_above_ua

alter vfq dc = wti_q_v
op
let wti_q_ua = i(vfq) * 1e6
print wti_q_ua

alter vfq dc = wti_q_v - 1e-3
op
let wti_q_below_ua = i(vfq) * 1e6
print wti_q_below_ua

alter vfq dc = wti_q_v + 1e-3
op
let wti_q_above_ua = i(vfq) * 1e6
print wti_q_above_ua

* ============================================================================
* Peaks, qb held
* ============================================================================
alter rfq = 1e12
alter rfqb = 1e-3
alter vfqb dc = sinm_qb_v
op
let sinm_qb_ua = -i(vfqb) * 1e6
print sinm_qb_ua

alter vfqb dc = sinm_qb_v - 1e-3
op
let sinm_qb_below_ua = -i(vfqb) * 1e6
print sinm_qb_below_ua

alter vfqb dc = sinm_qb_v + 1e-3
op
let sinm_qb_above_ua = -i(vfqb) * 1e6
print sinm_qb_above_ua

alter vfqb dc = wti_qb_v
op
let wti_qb_ua = i(vfqb) * 1e6
print wti_qb_ua

alter vfqb dc = wti_qb_v - 1e-3
op
let wti_qb_below_ua = i(vfqb) * 1e6
print wti_qb_below_ua

alter vfqb dc = wti_qb_v + 1e-3
op
let wti_qb_above_ua = i(vfqb) * 1e6
print wti_qb_above_ua
.endc
.end
