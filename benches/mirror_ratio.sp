* mirror_ratio -- current ratio of the demo_mirror 1:4 mirror
*
* A fixed current from the supply feeds the diode-connected reference, the
* common source is grounded and the output is held at 0.5 V, which keeps it
* at least 0.25 V above its saturation voltage at every corner. The output
* drain is then well below the reference drain, so the ratio sits under 4,
* and vref_mv and vout_mv are printed beside it to show that difference.

* ============================================================================
* Bias
* ============================================================================
.param iref = 10u
.param vout = 0.5

* ============================================================================
* Supplies and cell
* ============================================================================
Vdd      vdd      0        {vdd}
Vss      vss      0        0
Vsource  s        0        0
Iref     vdd      refin    {iref}
Vsenser  refin    ref      0
Vout     outin    0        {vout}
Vsenseo  outin    out      0
xdut     ref out s vss demo_mirror

.control
op
let ratio   = i(vsenseo) / i(vsenser)
let vref_mv = 1000 * v(ref)
let vout_mv = 1000 * v(out)
print ratio vref_mv vout_mv
.endc
.end
