* dff -- setup, hold and clock-to-q of the flip-flop
*
* The deck holds no analysis. benches/dff.py loads it into ngspice in pipe
* mode and runs every trial of a corner in that one process, with alterparam
* and reset between trials.

.include "<header>"
.include "<netlist>"

.option noinit

* ============================================================================
* Trial
* ============================================================================
.param bit    = 1
.param tright = 2n
.param twrong = 100n

* ============================================================================
* Timing
* ============================================================================
.param slope  = 50p
.param tfirst = 0.5n
.param tfall  = 1.5n
.param tedge  = 4n
.param tstop  = 5.5n
.param tmax   = 10p

* read back by the driver
.csparam tfall = {tfall}
.csparam tedge = {tedge}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}
.csparam slope = {slope}

* ============================================================================
* Supplies, stimulus and flip-flop
* ============================================================================
Vdd   vdd  0  {vdd}
Vss   vss  0  0

* The edge at tfirst stores the opposite of bit, and the edge at tedge is the
* one measured. d crosses 50% towards bit at tright and back at twrong.
Vclk  clk  0  pwl(0 0 {tfirst - slope/2} 0 {tfirst + slope/2} {vdd}
+                 {tfall - slope/2} {vdd} {tfall + slope/2} 0
+                 {tedge - slope/2} 0 {tedge + slope/2} {vdd})
Vd    d    0  pwl(0 {(1 - bit)*vdd}
+                 {tright - slope/2} {(1 - bit)*vdd} {tright + slope/2} {bit*vdd}
+                 {twrong - slope/2} {bit*vdd} {twrong + slope/2} {(1 - bit)*vdd})

xdut  d clk q qb vdd vss dff
Cq    q    0  10f
Cqb   qb   0  10f

.end
