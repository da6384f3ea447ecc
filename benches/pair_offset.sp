* pair_offset -- input-referred offset of the demo_pair input pair
*
* Both drains are held at one voltage and a tail current sinks from the
* common source, as for a latch sense amplifier's input pair at the start of
* evaluation. The gate difference ga - gb is swept over +-200 mV, and
* offset_mv is the difference at which the two drain currents are equal.
* The swept source counts in mV, so the measure prints mV with no scaling.
* With no crossing inside the sweep the measure fails, so no figure is
* printed.

* ============================================================================
* Bias
* ============================================================================
.param vdrain  = {vdd - 0.6}
.param vcommon = 0.95
.param itail   = 40u

* ============================================================================
* Supplies and cell
* ============================================================================
Vss     vss     0      0
Vdrain  drain   0      {vdrain}
Vsensea drain   da     0
Vsenseb drain   db     0
Itail   s       vss    {itail}
xdut    da db ga gb s vss demo_pair

* ============================================================================
* Gate drive, ga - gb = diff_mv / 1000
* ============================================================================
Vcommon  cm       0   {vcommon}
Vdiff    diff_mv  0   0
Ega      ga       cm  diff_mv  0  0.0005
Egb      gb       cm  diff_mv  0  -0.0005

.control
dc vdiff -200 200 0.25
let imbalance = i(vsensea) - i(vsenseb)
meas dc offset_mv when imbalance=0
.endc
.end
