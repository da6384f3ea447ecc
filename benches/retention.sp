* retention -- data retention voltage of the bit-cell tile
*
* The cell is held as a bank holds it in standby, with the word line low and
* both bit lines precharged to the array supply, so they follow the supply
* down. Each trial ramps the supply from 1.8 V to the trial value, dwells
* there, ramps back and reads the state. Every trial is written to
* retention.dat, which sirlay retention reads.

* ============================================================================
* Trial timing
* ============================================================================
.param vtrial = {vdd}
.param stored = 1
.param tstart = 1u
.param tramp  = 1m
.param tdwell = 100m
.param thold  = 100u

* ============================================================================
* Supplies and cell
* ============================================================================
Vdd   vdd  0    pwl(0 {vdd} {tstart} {vdd} {tstart + tramp} {vtrial}
+                     {tstart + tramp + tdwell} {vtrial}
+                     {tstart + 2*tramp + tdwell} {vdd}
+                     {tstart + 2*tramp + tdwell + thold} {vdd})
Vss   vss  0    0
Vwl   wl   0    0
Vbl   bl   vdd  0
Vblb  blb  vdd  0
xdut  bl blb wl vdd vss cell6t_tile

.ic v(xdut.q)={stored*vdd} v(xdut.qb)={(1 - stored)*vdd}

* Trapezoidal integration rings on the differential mode of a cell near its
* retention voltage and can flip it on the return ramp, so Gear is used.
.option method=gear

.control
op
let supply = v(vdd)
set top = "$&supply"

* ============================================================================
* Trial table
* ============================================================================
setplot new
set table = $curplot
let supply   = vector(64)
let state    = vector(64)
let survived = vector(64)
let held     = vector(64)
let drift    = vector(64)
let restored = vector(64)
let row      = 0

let corners  = vector(12)
let check_at = 0
let end_at   = 0
let stop     = 0
let step_max = 0
let trial    = 0
let measured = 0
let at_check = 0
let at_end   = 0
let at_stop  = 0

* ============================================================================
* Search, q high then q low
* ============================================================================
* A cell below its retention voltage falls towards its metastable point but
* keeps the sign of the stored state in an exponentially small residue, which
* the return ramp would restore. A trial therefore passes only if the state is
* still resolved (10 mV) and settled (1 mV over the last quarter of the dwell)
* at the trial supply, and the stored state is back at full supply. A trial
* that is still drifting counts as lost, which can only raise the figure.
foreach bit 1 0
  let step = 0
  let low  = 0
  let high = 0
  while 1

    * 1.8 V, 100 mV steps from 0.9 V to 0.1 V and 50 mV, then bisection to 1 mV
    if step = 0
      let trial = $top
    else
      if step < 10
        let trial = 1 - 0.1*step
      else
        if step = 10
          let trial = 0.05
        else
          if (low = 0) or (high = 0) or (high - low < 1.00001m)
            break
          end
          let trial = floor(5000*(low + high) + 0.5)/10000
        end
      end
    end

    alterparam vtrial = $&trial
    alterparam stored = $bit
    reset
    let corners  = @vdd[coeffs]
    let check_at = corners[4] + 0.75*(corners[6] - corners[4])
    let end_at   = corners[6]
    let stop     = corners[10]
    let step_max = (corners[4] - corners[2])/100
    tran $&step_max $&stop 0 $&step_max
    set run = $curplot

    * state toward the stored one at the end of the dwell and at full supply
    let sense = 2*$bit - 1
    let d = sense*(v(xdut.q) - v(xdut.qb))
    let check = length(time) - length(time)*mean(time ge {$table}.check_at)
    let last = length(time) - length(time)*mean(time ge {$table}.end_at)
    let {$table}.at_check = d[check]
    let {$table}.at_end   = d[last]
    let {$table}.at_stop  = d[length(d) - 1]
    let {$table}.measured = v(vdd)[last]
    setplot $table
    destroy $run

    let pass = (at_end ge 10m) and (abs(at_end - at_check) le 1m) and (at_stop ge 0.5*$top)
    let supply[row]   = measured
    let state[row]    = $bit
    let survived[row] = pass
    let held[row]     = at_end
    let drift[row]    = at_end - at_check
    let restored[row] = at_stop
    let row = row + 1

    * the first failure on the grid closes the bracket
    if step < 11
      if low = 0
        if pass
          let high = trial
        else
          let low = trial
        end
      end
    else
      if pass
        let high = trial
      else
        let low = trial
      end
    end
    let step = step + 1
  end
end

* ============================================================================
* Output
* ============================================================================
let supply   = supply[0, row - 1]
let state    = state[0, row - 1]
let survived = survived[0, row - 1]
let held     = held[0, row - 1]
let drift    = drift[0, row - 1]
let restored = restored[0, row - 1]
set wr_singlescale
set wr_vecnames
wrdata retention.dat state survived held drift restored
.endc
.end
