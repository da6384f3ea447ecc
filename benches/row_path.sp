* row_path -- clock edge to the far end of a word line, through decoder and array
*
* benches/row_path.py fills in the fields in angle brackets and runs the deck.
* Four flip-flops register the row address from data sources, the decoder
* drives the extracted array, and en is high at every clock edge. The first
* edge loads the rest row, the second loads the measured row, whose word line
* rises, and the third loads the rest row again, so the measured line falls.
* Every bit line and rbl are held at VDD and every replica word line at
* ground.

.include "<header>"
.include "<netlist>"

* KLU and Gear integration, as in benches/array.sp, which runs the same
* extracted array. The step is left to the integrator, but with its default
* truncation tolerance (trtol = 7) the fall time at the far end came out 45%
* longer than with a 10 ps maximum step, so the tolerance is tightened to 1.
.option klu noinit method=gear trtol=1

* ============================================================================
* Timing
* ============================================================================
.param edge      = 50p
.param period    = 1.6n
.param first     = 200p
.param second    = {first + period}
.param third     = {first + 2 * period}
.param width     = {period / 2}
.param change    = {period / 4}
.param stop      = {third + period}
.csparam stop    = {stop}
.csparam supply  = {vdd}

* ============================================================================
* Address bits, rest row then measured row
* ============================================================================
<levels>

* ============================================================================
* Supplies, clock and data
* ============================================================================
* Each address bit moves a quarter period after a rising edge, while the
* master latch is shut, and is sampled at the next rising edge.
*
* en rises 100 ps before the first edge, so that every word line is low at
* the operating point, where the switches below hold them.
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Ven   en   0  pwl(0 0 {first / 2} 0 {first / 2 + edge} {vdd})
Vclk  clk  0  pwl(0 0 {first} 0 {first + edge} {vdd}
+                 {first + width} {vdd} {first + width + edge} 0
+                 {second} 0 {second + edge} {vdd}
+                 {second + width} {vdd} {second + width + edge} 0
+                 {third} 0 {third + edge} {vdd}
+                 {third + width} {vdd} {third + width + edge} 0)
Vd0   d0   0  pwl(0 {rest0 * vdd} {first + change} {rest0 * vdd} {first + change + edge} {measured0 * vdd}
+                 {second + change} {measured0 * vdd} {second + change + edge} {rest0 * vdd})
Vd1   d1   0  pwl(0 {rest1 * vdd} {first + change} {rest1 * vdd} {first + change + edge} {measured1 * vdd}
+                 {second + change} {measured1 * vdd} {second + change + edge} {rest1 * vdd})
Vd2   d2   0  pwl(0 {rest2 * vdd} {first + change} {rest2 * vdd} {first + change + edge} {measured2 * vdd}
+                 {second + change} {measured2 * vdd} {second + change + edge} {rest2 * vdd})
Vd3   d3   0  pwl(0 {rest3 * vdd} {first + change} {rest3 * vdd} {first + change + edge} {measured3 * vdd}
+                 {second + change} {measured3 * vdd} {second + change + edge} {rest3 * vdd})

* ============================================================================
* Flip-flops, decoder and array
* ============================================================================
xflop0  d0  clk  a0  a0b  vdd  vss  dff
xflop1  d1  clk  a1  a1b  vdd  vss  dff
xflop2  d2  clk  a2  a2b  vdd  vss  dff
xflop3  d3  clk  a3  a3b  vdd  vss  dff

xdecoder a0 a0b a1 a1b a2 a2b a3 a3b en
+        wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+        vdd vss row_decoder16

xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+      vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+      wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+      vss vss vss vss
+      vdd vss array16x16

* ============================================================================
* Starting states
* ============================================================================
* Switches hold both latches of every flip-flop at the rest row, every word
* line low and every storage net of the array at its stored level while the
* operating point is found, and open 1 ps into the transient. At -40 C,
* Newton's method did not converge from the all-zero start with an NMOS on
* at zero drain voltage (the word-line drivers, and the latches at ss and fs),
* and ngspice fell back on gmin stepping, which took most of a run. The
* master is transparent at the start, so it holds the data bit, which is the
* rest row's. The switches start on, because a switch that starts off and
* closes during the operating point restarts Newton's method. They replace
* .ic, which made ngspice scan every matrix row for each listed net at every
* Newton iteration.
.param release = 1p
.model hold sw vt=0.5 vh=0 ron=100 roff=1e12
Vhold       hold       0  pwl(0 1 {release} 1 {release + edge} 0)
Vheld_high  held_high  0  {vdd}
Vheld_low   held_low   0  0
Vheld_a0    held_a0    0  {rest0 * vdd}
Vheld_a1    held_a1    0  {rest1 * vdd}
Vheld_a2    held_a2    0  {rest2 * vdd}
Vheld_a3    held_a3    0  {rest3 * vdd}
Vheld_a0b   held_a0b   0  {(1 - rest0) * vdd}
Vheld_a1b   held_a1b   0  {(1 - rest1) * vdd}
Vheld_a2b   held_a2b   0  {(1 - rest2) * vdd}
Vheld_a3b   held_a3b   0  {(1 - rest3) * vdd}
Shold_a0    a0    held_a0   hold 0 hold on
Shold_a1    a1    held_a1   hold 0 hold on
Shold_a2    a2    held_a2   hold 0 hold on
Shold_a3    a3    held_a3   hold 0 hold on
Shold_a0b   a0b   held_a0b  hold 0 hold on
Shold_a1b   a1b   held_a1b  hold 0 hold on
Shold_a2b   a2b   held_a2b  hold 0 hold on
Shold_a3b   a3b   held_a3b  hold 0 hold on
Shold_m0    xflop0.m   held_a0   hold 0 hold on
Shold_m1    xflop1.m   held_a1   hold 0 hold on
Shold_m2    xflop2.m   held_a2   hold 0 hold on
Shold_m3    xflop3.m   held_a3   hold 0 hold on
Shold_mb0   xflop0.mb  held_a0b  hold 0 hold on
Shold_mb1   xflop1.mb  held_a1b  hold 0 hold on
Shold_mb2   xflop2.mb  held_a2b  hold 0 hold on
Shold_mb3   xflop3.mb  held_a3b  hold 0 hold on
Shold_s0    xflop0.s   held_a0b  hold 0 hold on
Shold_s1    xflop1.s   held_a1b  hold 0 hold on
Shold_s2    xflop2.s   held_a2b  hold 0 hold on
Shold_s3    xflop3.s   held_a3b  hold 0 hold on
<lines>
<states>

.control
save v(clk) v(<port>) v(xarray.<far>)
tran 1p $&stop 0 <step>
rusage all

let half  = supply / 2
let lower = 0.1 * supply
let upper = 0.9 * supply

* ============================================================================
* Clock edges and word-line crossings
* ============================================================================
meas tran clock_second  when v(clk)=$&half             rise=2
meas tran clock_third   when v(clk)=$&half             rise=3
meas tran port_rise     when v(<port>)=$&half          rise=1
meas tran far_rise_10   when v(xarray.<far>)=$&lower   rise=1
meas tran far_rise_50   when v(xarray.<far>)=$&half    rise=1
meas tran far_rise_90   when v(xarray.<far>)=$&upper   rise=1
meas tran far_fall_90   when v(xarray.<far>)=$&upper   fall=1
meas tran far_fall_50   when v(xarray.<far>)=$&half    fall=1
meas tran far_fall_10   when v(xarray.<far>)=$&lower   fall=1
.endc
.end
