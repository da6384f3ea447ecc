* sense_offset -- input offset of the latch sense amplifier by bisection

* ============================================================================
* Timing
* ============================================================================
* A latch 0.1 mV from its trip point needs about 1 ns to reach the rails,
* and the last steps of the search come closer, so dout is read 3 ns after
* sae rises.
.param slope = 50p
.param tpre  = 0.3n
.param tsae  = 1.2n
.param tread = 4.2n
.param tmax  = 5p

* ============================================================================
* Supplies, bit lines and cell
* ============================================================================
* Both bit lines sit at the middle of a 120 mV split from VDD, and the search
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
* Search
* ============================================================================
* Both ends come first, then 12 halvings of the bracket, to 0.146 mV. Each
* evaluation adds a line to sense_offset_steps.txt, which
* benches/sense_offset.py checks before it prints any figure. Outputs less
* than 80% of VDD apart at tread count as no decision, and end the search.
let low      = -300
let high     = 300
let halvings = 12
let index    = 0
let diff_mv  = 0
let expected = 0
let last     = 0
let dout_v   = 0
let doutb_v  = 0
let decision = 0
let resolved = 0
echo "diff_mv decision" > sense_offset_steps.txt

while index < halvings + 2
  if index eq 0
    let diff_mv = low
    let expected = 0
  else
    if index eq 1
      let diff_mv = high
      let expected = 1
    else
      let diff_mv = (low + high) / 2
    end
  end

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

  * log and bracket
  if resolved eq 0
    echo "$&diff_mv unresolved" >> sense_offset_steps.txt
    echo "sense_offset: no decision at $&diff_mv mV"
    break
  end
  echo "$&diff_mv $&decision" >> sense_offset_steps.txt
  if index lt 2
    if decision ne expected
      echo "sense_offset: dout is wrong at the bracket end $&diff_mv mV"
      break
    end
  else
    if decision
      let high = diff_mv
    else
      let low = diff_mv
    end
  end
  let index = index + 1
end
.endc
.end
