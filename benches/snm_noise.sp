snm_noise
* ============================================================================
* snm_noise -- read and hold SNM by the noise-source method
* ============================================================================
*
* Method of Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS
* SRAM cells", IEEE JSSC SC-22(5), 1987. The vn at which the held state is
* lost equals the side of the largest square in that lobe of the butterfly.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

* ============================================================================
* Supplies and lines
* ============================================================================
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vwl   wl    0  0
Vbl   bl    0  {vdd}
Vblb  blb   0  {vdd}

* ============================================================================
* Bit cell, loop broken at the inverter inputs
* ============================================================================
XN1 q qb_in vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15
XN2 qb q_in vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15
XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XN4 blb wl qb vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XP5 q qb_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 qb q_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* ============================================================================
* Noise sources
* ============================================================================
* qb_in = qb + vn and q_in = q - vn. Positive vn works against the state with
* q high, negative vn against the state with q low. Both series sources follow
* the one swept source to keep them equal.
Vnoise  vn     0     0
En1     qb_in  qb    vn  0  1
En2     q      q_in  vn  0  1

.control
* OpenMP threads are fixed when the circuit is parsed, so a plain set here
* would come too late.
pre_set num_threads=1
set noaskquit

* Each sweep starts with 1.8 V against the other state, where only the state
* under test exists, so the DC continuation follows it to the fold without a
* nodeset. At the fold the solution jumps to the other state, and the first
* crossing of q and qb places the fold within one 0.1 mV step.

* hold, word line low
alter vwl dc = 0
dc vnoise -1.8 1.8 1e-4
meas dc hold_fold_q_high when v(q)=v(qb) cross=1
set hold_fold_q_high = "$&hold_fold_q_high"
dc vnoise 1.8 -1.8 -1e-4
meas dc hold_fold_q_low when v(q)=v(qb) cross=1
set hold_fold_q_low = "$&hold_fold_q_low"

* read, word line and both bit lines at VDD
alter vwl dc = 1.8
dc vnoise -1.8 1.8 1e-4
meas dc read_fold_q_high when v(q)=v(qb) cross=1
set read_fold_q_high = "$&read_fold_q_high"
dc vnoise 1.8 -1.8 -1e-4
meas dc read_fold_q_low when v(q)=v(qb) cross=1
set read_fold_q_low = "$&read_fold_q_low"

* figures in mV
let hold_snm_q_high_mv = 1000 * $hold_fold_q_high
let hold_snm_q_low_mv  = -1000 * $hold_fold_q_low
let read_snm_q_high_mv = 1000 * $read_fold_q_high
let read_snm_q_low_mv  = -1000 * $read_fold_q_low
let hold_snm_mv = min(hold_snm_q_high_mv, hold_snm_q_low_mv)
let read_snm_mv = min(read_snm_q_high_mv, read_snm_q_low_mv)
print hold_snm_q_high_mv hold_snm_q_low_mv
print read_snm_q_high_mv read_snm_q_low_mv
print hold_snm_mv
print read_snm_mv
quit
.endc
.end
