* column_path -- precharge, write and sense of the far column
*
* benches/column_path.py fills in the fields in angle brackets. Every live
* column of the extracted array has its own precharge cell, and columns 12
* to 15 reach the write driver and the sense amplifier through one colmux4.
* sel3 is high throughout, so bl15 and blb15 are the selected pair and
* x9_16 on wl8 is the cell read and written. wl8 is driven at its port and
* every other word line is at ground.

.include "<header>"
.include "<netlist>"

* KLU and Gear integration, as in benches/array.sp, which runs the same
* extracted array. The precharge time ends on a slow tail, where a voltage
* error of 1 mV moves the crossing by about 13 ps. With the default
* truncation tolerance (trtol = 7) and a 100 ps maximum step it came out
* 15% short of a run with a 10 ps step, so the tolerance is tightened to 1
* and the driver holds the step to 50 ps, which leaves it 3% short at tt.
.option klu noinit method=gear trtol=1

* ============================================================================
* Timing
* ============================================================================
* The first run holds three cycles: a read of the 0 that x9_16 stores, a
* write of 1 and a write of 0. The second run repeats the read alone and
* fires sae. Each cycle starts as pre_b rises. wl8, and we in a write, rise
* one gap later and fall after width, and pre_b falls one gap after that.
* The precharge after each write lasts 6 ns, longer than the 5 ns that the
* clock leaves it, so a slow precharge is still measured.
.param edge        = 50p
.param wl_rise     = 20p
.param gap         = 200p
.param width       = 1.5n
.param read_at     = 500p
.param read_rest   = 2n
.param after_write = 6n
.param write1_at   = {read_at + 2 * gap + width + read_rest}
.param write0_at   = {write1_at + 2 * gap + width + after_write}
.param stop        = {write0_at + 2 * gap + width + after_write}
.param read_end    = {read_at + gap + width}
<sense>

.csparam fire       = {fire}
.csparam supply     = {vdd}
.csparam read_at    = {read_at}
.csparam read_end   = {read_end}
.csparam sae_start  = {sae_start}
.csparam sense_stop = {read_end + gap / 2}
.csparam write1_at  = {write1_at}
.csparam write0_at  = {write0_at}
.csparam write1_end = {write1_at + gap + width}
.csparam write0_end = {write0_at + gap + width}
.csparam stop       = {stop}

* ============================================================================
* Supplies and controls
* ============================================================================
* din moves as each cycle starts, a gap ahead of we. In the first run fire
* is 0 and sae stays low. In the second, sae leaves ground at sae_start,
* the time at which the first run found v(sblb) - v(sbl) at 120 mV. Up to
* that moment both runs are the same circuit. The tail device conducts
* well before sae reaches half the supply, so sae must not be centred on
* that time, or the latch itself adds to the differential that it is given.
Vdd    vdd    0  {vdd}
Vss    vss    0  0
Vsel3  sel3   0  {vdd}
Vpre   pre_b  0  pwl(0 0 {read_at} 0 {read_at + edge} {vdd}
+                    {read_end + gap} {vdd} {read_end + gap + edge} 0
+                    {write1_at} 0 {write1_at + edge} {vdd}
+                    {write1_at + 2 * gap + width} {vdd} {write1_at + 2 * gap + width + edge} 0
+                    {write0_at} 0 {write0_at + edge} {vdd}
+                    {write0_at + 2 * gap + width} {vdd} {write0_at + 2 * gap + width + edge} 0)
Vwl    wl8    0  pwl(0 0 {read_at + gap} 0 {read_at + gap + wl_rise} {vdd}
+                    {read_end} {vdd} {read_end + wl_rise} 0
+                    {write1_at + gap} 0 {write1_at + gap + wl_rise} {vdd}
+                    {write1_at + gap + width} {vdd} {write1_at + gap + width + wl_rise} 0
+                    {write0_at + gap} 0 {write0_at + gap + wl_rise} {vdd}
+                    {write0_at + gap + width} {vdd} {write0_at + gap + width + wl_rise} 0)
Vwe    we     0  pwl(0 0 {write1_at + gap} 0 {write1_at + gap + wl_rise} {vdd}
+                    {write1_at + gap + width} {vdd} {write1_at + gap + width + wl_rise} 0
+                    {write0_at + gap} 0 {write0_at + gap + wl_rise} {vdd}
+                    {write0_at + gap + width} {vdd} {write0_at + gap + width + wl_rise} 0)
Vdin   din    0  pwl(0 0 {write1_at} 0 {write1_at + edge} {vdd}
+                    {write0_at} {vdd} {write0_at + edge} 0)
Vsae   sae    0  pwl(0 0 {sae_start} 0 {sae_start + edge} {fire * vdd})

* ============================================================================
* Array and precharge
* ============================================================================
* rbl is tied to the supply and the replica word lines to ground.
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+      bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+      vdd
+      vss vss vss vss vss vss vss vss wl8 vss vss vss vss vss vss vss
+      vss vss vss vss
+      vdd vss array16x16

xpre0   bl0   blb0   pre_b  vdd  vss  precharge
xpre1   bl1   blb1   pre_b  vdd  vss  precharge
xpre2   bl2   blb2   pre_b  vdd  vss  precharge
xpre3   bl3   blb3   pre_b  vdd  vss  precharge
xpre4   bl4   blb4   pre_b  vdd  vss  precharge
xpre5   bl5   blb5   pre_b  vdd  vss  precharge
xpre6   bl6   blb6   pre_b  vdd  vss  precharge
xpre7   bl7   blb7   pre_b  vdd  vss  precharge
xpre8   bl8   blb8   pre_b  vdd  vss  precharge
xpre9   bl9   blb9   pre_b  vdd  vss  precharge
xpre10  bl10  blb10  pre_b  vdd  vss  precharge
xpre11  bl11  blb11  pre_b  vdd  vss  precharge
xpre12  bl12  blb12  pre_b  vdd  vss  precharge
xpre13  bl13  blb13  pre_b  vdd  vss  precharge
xpre14  bl14  blb14  pre_b  vdd  vss  precharge
xpre15  bl15  blb15  pre_b  vdd  vss  precharge

* ============================================================================
* Column mux, write driver and sense amplifier
* ============================================================================
* dout and doutb each carry 10 fF, as q and qb do in the flip-flop bench.
xmux   bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vss vss vss sel3 we
+      sbl sblb wbl wblb vdd vss colmux4
xwrite din we wbl wblb vdd vss write_driver
xsense sbl sblb sae pre_b dout doutb vdd vss sense_amp
Cdout  dout   0  10f
Cdoutb doutb  0  10f

* ============================================================================
* Starting states
* ============================================================================
* Every storage net of the array is held through a switch that opens 1 ps
* into the transient, as in benches/array.sp. x9_16 starts with 0 on the
* bl15 side and every other live cell with 1 there.
.param release = 1p
.model hold sw vt=0.5 vh=0 ron=100 roff=1e12
Vhold       hold       0  pwl(0 1 {release} 1 {release + 10p} 0)
Vheld_high  held_high  0  {vdd}
Vheld_low   held_low   0  0
<states>

* At ff_cold Newton's method fell back on gmin stepping from its all-zero
* start, with the mux or the sense amplifier alone as well. Two more groups
* of nets are held, so it converges: the sense amplifier's outputs, which
* are low while its latch nodes are precharged, and in the mux the node
* between the two series PMOS of each unselected column's NOR, where both
* devices are off.
Shold_dout   dout      held_low  hold 0 hold on
Shold_doutb  doutb     held_low  hold 0 hold on
Shold_m0     xmux.m0   held_low  hold 0 hold on
Shold_m1     xmux.m1   held_low  hold 0 hold on
Shold_m2     xmux.m2   held_low  hold 0 hold on

.control
save v(pre_b) v(sae) v(sbl) v(sblb) v(dout) v(doutb) v(xarray.<far>)
save v(xarray.<bl_far>) v(xarray.<blb_far>) v(xarray.xx9_16_q) v(xarray.xx9_16_qb)

let half   = supply / 2
let upper  = 0.9 * supply
let offset = 0.12

if fire = 0
  tran 1p $&stop 0 <step>
  rusage all
  let settled  = supply - 0.01
  let cell     = v(xarray.xx9_16_q) - v(xarray.xx9_16_qb)
  let inputs   = v(sblb) - v(sbl)

* ============================================================================
* Read, differential at the sense amplifier
* ============================================================================
  meas tran read_wordline     when v(xarray.<far>)=$&half            rise=1  from=$&read_at
  meas tran sense_at          when inputs=$&offset                   rise=1  from=$&read_at

* ============================================================================
* Write 1, then precharge of blb15
* ============================================================================
  meas tran write1_wordline   when v(xarray.<far>)=$&half            rise=1  from=$&write1_at
  meas tran write1_flip       when cell=0                            rise=1  from=$&write1_at
  meas tran write1_before     find cell                              at=$&write1_at
  meas tran write1_after      find cell                              at=$&write1_end
  meas tran blb_precharge_at  when v(pre_b)=$&half                   fall=1  from=$&write1_end
  meas tran blb_settled_at    when v(xarray.<blb_far>)=$&settled     rise=last  from=$&write1_end  to=$&write0_at
  meas tran blb_start         find v(xarray.<blb_far>)               at=$&blb_precharge_at
  meas tran blb_end           find v(xarray.<blb_far>)               at=$&write0_at

* ============================================================================
* Write 0, then precharge of bl15
* ============================================================================
  meas tran write0_wordline   when v(xarray.<far>)=$&half            rise=1  from=$&write0_at
  meas tran write0_flip       when cell=0                            fall=1  from=$&write0_at
  meas tran write0_before     find cell                              at=$&write0_at
  meas tran write0_after      find cell                              at=$&write0_end
  meas tran bl_precharge_at   when v(pre_b)=$&half                   fall=1  from=$&write0_end
  meas tran bl_settled_at     when v(xarray.<bl_far>)=$&settled      rise=last  from=$&write0_end  to=$&stop
  meas tran bl_start          find v(xarray.<bl_far>)                at=$&bl_precharge_at
  meas tran bl_end            find v(xarray.<bl_far>)                at=$&stop
  print supply
else
  tran 1p $&sense_stop 0 <step>
  rusage all
  let inputs = v(sblb) - v(sbl)

* ============================================================================
* Sense
* ============================================================================
  meas tran sae_at            when v(sae)=$&half                     rise=1
  meas tran doutb_at          when v(doutb)=$&upper                  rise=1
  meas tran fired_diff        find inputs                            at=$&sae_start
  meas tran dout_end          find v(dout)                           at=$&read_end
  meas tran doutb_end         find v(doutb)                          at=$&read_end
  print supply
end
.endc
.end
