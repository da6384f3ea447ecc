* sense_offset_sweep -- sense amplifier offset from a fixed-step sweep

* The lines up to .control must stay those of benches/sense_offset.sp,
* because a seed draws the same mismatch only in the same circuit.
* benches/sense_offset_crosscheck.sh compares them in the two runs.

* ============================================================================
* Timing
* ============================================================================
* A latch 0.1 mV from its trip point needs about 1 ns to reach the rails,
* and the last steps of the bisection in benches/sense_offset.sp come
* closer, so dout is read 3 ns after sae rises.
.param slope = 50p
.param tpre  = 0.3n
.param tsae  = 1.2n
.param tread = 4.2n
.param tmax  = 5p

* ============================================================================
* Supplies, bit lines and cell
* ============================================================================
* Both bit lines sit at the middle of a 120 mV split from VDD, and the sweep
* moves them apart by diff_mv about it.
.param vcm = {vdd - 0.06}
Vdd     vdd     0  {vdd}
Vss     vss     0  0
Vbl     bl      0  {vcm}
Vblb    blb     0  {vcm}
Vpre    pre_b   0  pwl(0 0 {tpre - slope/2} 0 {tpre + slope/2} {vdd})
Vsae    sae     0  pwl(0 0 {tsae - slope/2} 0 {tsae + slope/2} {vdd})
xdut    bl blb sae pre_b dout doutb vdd vss sense_amp
Cdout   dout    0  5f
Cdoutb  doutb   0  5f

* read back by the control block
.csparam vcm  = {vcm}
.csparam half = {vdd / 2}

.save v(dout) v(doutb)
.tran 10p {tread} 0 {tmax}

.control
* ============================================================================
* Sweep
* ============================================================================
* One latch decision every 1 mV from -300 to +300 mV. The offset is taken
* halfway between the two steps where dout first goes from low to high, and
* every change of decision counts in sweep_flips. A step with no decision
* ends the sweep without figures.
let low      = -300
let high     = 300
let step_mv  = 1
let count    = (high - low) / step_mv + 1
let index    = 0
let diff_mv  = 0
let last     = 0
let dout_v   = 0
let doutb_v  = 0
let decision = 0
let previous = 0
let resolved = 1
let flips    = 0
let found    = 0
let sweep_offset_mv = 0
echo "diff_mv decision" > sense_offset_sweep.txt

while index < count
  let diff_mv = low + index * step_mv

  * one latch decision
  alter vbl  dc = vcm + diff_mv / 2000
  alter vblb dc = vcm - diff_mv / 2000
  run
  let last = length(v(dout)) - 1
  let dout_v = v(dout)[last]
  let doutb_v = v(doutb)[last]
  let decision = dout_v gt half
  let resolved = abs(dout_v - doutb_v) gt 1.6 * half
  destroy $curplot
  if resolved eq 0
    echo "$&diff_mv unresolved" >> sense_offset_sweep.txt
    echo "sense_offset_sweep: no decision at $&diff_mv mV"
    break
  end
  echo "$&diff_mv $&decision" >> sense_offset_sweep.txt

  * changes of decision
  if index gt 0
    if decision ne previous
      let flips = flips + 1
      if found eq 0
        if decision
          let sweep_offset_mv = diff_mv - step_mv / 2
          let found = 1
        end
      end
    end
  end
  let previous = decision
  let index = index + 1
end

* figures
if resolved
  let sweep_step_mv = step_mv
  let sweep_flips = flips
  print sweep_step_mv
  print sweep_flips
  if found
    print sweep_offset_mv
  end
end
.endc
.end
