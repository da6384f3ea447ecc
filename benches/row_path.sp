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
* the operating point. With the rest row's line high there, most corners fell
* back on gmin stepping, which about doubled their CPU time and stopped
* sf_cold at 30 minutes. Some corners still need it with en low.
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
* The slave latches would otherwise start from an arbitrary operating point,
* so their outputs are held at the rest row. The operating point holds these
* nets and then releases them, so uic must not be added.
.ic v(a0)={rest0 * vdd} v(a0b)={(1 - rest0) * vdd} v(a1)={rest1 * vdd} v(a1b)={(1 - rest1) * vdd}
.ic v(a2)={rest2 * vdd} v(a2b)={(1 - rest2) * vdd} v(a3)={rest3 * vdd} v(a3b)={(1 - rest3) * vdd}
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
