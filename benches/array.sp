* array -- bit-line and word-line loads of the extracted 16x16 array
*
* benches/array.py fills in the fields in angle brackets and runs the deck.
* One transient holds three phases. With every word line low, a 40 uA step
* discharges bl15 and rbl from VDD, and each capacitance is the charge over
* the swing from VDD - 0.1 V to VDD - 0.4 V. After both lines are precharged
* again, wl8 is driven at its port by a 20 ps ramp (0 to 100%) with bl15 and
* blb15 floating. The cell x9_16 stores 0 on the bl15 side, and every other
* live cell stores 1 there. Next, bl15 and blb15 are held at VDD with wl8
* still high, and the read current is the current into bl15 250 ps later.
* Last, the four replica word lines rise together with rbl held at VDD, and
* the replica current is the current into rbl 250 ps later.

.include "<header>"
.include "<netlist>"

* Sparse 1.3, which ngspice takes here unless told, ran for over 11 minutes
* on this netlist, so KLU is chosen. The trapezoidal rule rang for
* nanoseconds in the current of the 1 Ohm precharge switch after it closed on
* a discharged bit line, and gave read currents from 223 to 441 uA, so Gear
* integration is used.
.option klu noinit method=gear

* ============================================================================
* Timing and stimulus
* ============================================================================
.param icap     = 40u
.param cap_on   = 20p
.param cap_off  = 320p
.param pc_on    = 330p
.param pc_off   = 400p
.param wl_start = 420p
.param wl_rise  = 20p
.param read_on  = 1.45n
.param read_at  = 1.7n
.param rwl_on   = 1.75n
.param rwl_at   = 2.0n
.param edge     = 10p
.csparam icap    = {icap}
.csparam read_at = {read_at}
.csparam rwl_at  = {rwl_at}

* ============================================================================
* Supplies, array and word line
* ============================================================================
* Every bit line but bl15, blb15 and rbl is tied to the supply, as in
* precharge, and every word line but wl8 to ground. One source drives the
* four replica word lines at their ports.
Vdd  vdd  0  {vdd}
Vss  vss  0  0
Vwl  wl8  0  pwl(0 0 {wl_start} 0 {wl_start + wl_rise} {vdd})
Vrwl rwl  0  pwl(0 0 {rwl_on} 0 {rwl_on + wl_rise} {vdd})

xdut vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+    vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl15 blb15 rbl
+    vss vss vss vss vss vss vss vss wl8 vss vss vss vss vss vss vss
+    rwl rwl rwl rwl
+    vdd vss array16x16

* ============================================================================
* Capacitance steps
* ============================================================================
Icap_bl   bl15  0  pwl(0 0 {cap_on} 0 {cap_on + edge} {icap} {cap_off} {icap} {cap_off + edge} 0)
Icap_rbl  rbl   0  pwl(0 0 {cap_on} 0 {cap_on + edge} {icap} {cap_off} {icap} {cap_off + edge} 0)

* ============================================================================
* Precharge switches
* ============================================================================
* blb15 is held during the steps, so that its coupling to bl15 counts in
* full.
.model precharge sw vt=0.5 vh=0 ron=1 roff=1e12
Vpc_bl    pc_bl    0  pwl(0 0 {pc_on} 0 {pc_on + edge} 1 {pc_off} 1 {pc_off + edge} 0 {read_on} 0 {read_on + edge} 1)
Vpc_blb   pc_blb   0  pwl(0 1 {pc_off} 1 {pc_off + edge} 0 {read_on} 0 {read_on + edge} 1)
Vpc_rbl   pc_rbl   0  pwl(0 0 {pc_on} 0 {pc_on + edge} 1)
Vsup_bl   sup_bl   0  {vdd}
Vsup_blb  sup_blb  0  {vdd}
Vsup_rbl  sup_rbl  0  {vdd}
Sbl       sup_bl   bl15   pc_bl   0  precharge
Sblb      sup_blb  blb15  pc_blb  0  precharge
Srbl      sup_rbl  rbl    pc_rbl  0  precharge

* ============================================================================
* Stored states
* ============================================================================
* The operating point holds the three floating lines, then releases them, so
* uic must not be added. Every storage net is held instead through a switch
* that opens 1 ps into the transient, because ngspice scans every matrix row
* for each net given in .ic at every Newton iteration of the operating point,
* which cost about 4 s an iteration with the storage nets listed there. The
* switches start on, because one that closes during the operating point
* restarts Newton's method.
.ic v(bl15)={vdd} v(blb15)={vdd} v(rbl)={vdd}
.param release = 1p
.model hold sw vt=0.5 vh=0 ron=100 roff=1e12
Vhold       hold       0  pwl(0 1 {release} 1 {release + edge} 0)
Vheld_high  held_high  0  {vdd}
Vheld_low   held_low   0  0
<states>

.control
save v(vdd) v(wl8) v(xdut.<far>) v(bl15) v(blb15) v(rbl) i(vsup_bl) i(vsup_rbl)
tran 1p $&rwl_at 0 <step>

let supply = v(vdd)
let upper  = supply - 0.1
let lower  = supply - 0.4
let half   = supply / 2

* ============================================================================
* Bit-line and replica capacitance
* ============================================================================
meas tran bl_upper   when v(bl15)=$&upper  fall=1
meas tran bl_lower   when v(bl15)=$&lower  fall=1
meas tran rbl_upper  when v(rbl)=$&upper   fall=1
meas tran rbl_lower  when v(rbl)=$&lower   fall=1
let bl_cap_ff      = 1e15 * icap * (bl_lower - bl_upper) / 0.3
let replica_cap_ff = 1e15 * icap * (rbl_lower - rbl_upper) / 0.3

* ============================================================================
* Word-line delay and bit-line differential
* ============================================================================
meas tran wl_near  when v(wl8)=$&half              rise=1
meas tran wl_far   when v(xdut.<far>)=$&half  rise=1
let wl_delay_ps = 1e12 * (wl_far - wl_near)

let sense_at   = wl_near + 1n
let early_at   = wl_far + 10p
let difference = v(blb15) - v(bl15)
meas tran diff_10ps     find difference  at=$&early_at
meas tran diff_1ns      find difference  at=$&sense_at
meas tran bl_at_sense   find v(bl15)     at=$&sense_at
meas tran blb_at_sense  find v(blb15)    at=$&sense_at
let diff_10ps_mv = 1000 * diff_10ps
let diff_1ns_mv  = 1000 * diff_1ns

* ============================================================================
* Read current
* ============================================================================
let settle_at = read_at - 100p
meas tran read_current  find i(vsup_bl)  at=$&read_at
meas tran read_earlier  find i(vsup_bl)  at=$&settle_at
let read_current_ua = -1e6 * read_current
let read_drift_pct  = 100 * (read_earlier - read_current) / read_current

* ============================================================================
* Replica current
* ============================================================================
let replica_settle_at  = rwl_at - 100p
meas tran replica_current  find i(vsup_rbl)  at=$&rwl_at
meas tran replica_earlier  find i(vsup_rbl)  at=$&replica_settle_at
let replica_current_ua = -1e6 * replica_current
let replica_drift_pct  = 100 * (replica_earlier - replica_current) / replica_current

print bl_cap_ff replica_cap_ff wl_delay_ps diff_10ps_mv diff_1ns_mv read_current_ua replica_current_ua
print read_drift_pct replica_drift_pct
rusage all
.endc
.end
