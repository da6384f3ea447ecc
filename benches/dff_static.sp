* dff_static -- flip-flop state with the clock stopped in either phase
*
* The clock stops for 1 us in each phase with a 1 and then a 0 stored, while
* d toggles every 25 ns, so a latch that leaks or is transparent in the wrong
* phase shows on q or qb. The figure is the largest excursion of q and qb
* from the rail that they should hold, over the four windows.

* ============================================================================
* Supplies, stimulus and cell
* ============================================================================
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vd    d     0  pulse(0 {vdd} 0 50p 50p 24.95n 50n)
Vclk  clk   0  pwl(0 0 5n 0 5.05n {vdd} 1005n {vdd} 1005.05n 0 2035n 0 2035.05n {vdd}
+                3035n {vdd} 3035.05n 0 4040n 0)
xdut  d clk q qb vdd vss dff
Cq    q     0  10f
Cqb   qb    0  10f

.tran 0.1n 4040n 0 1n

.control
run
* windows: clock high with 1, low with 1, high with 0, low with 0
meas tran q1h_min  min v(q)  from=25n   to=1005n
meas tran qb1h_max max v(qb) from=25n   to=1005n
meas tran q1l_min  min v(q)  from=1025n to=2035n
meas tran qb1l_max max v(qb) from=1025n to=2035n
meas tran q0h_max  max v(q)  from=2055n to=3035n
meas tran qb0h_min min v(qb) from=2055n to=3035n
meas tran q0l_max  max v(q)  from=3055n to=4035n
meas tran qb0l_min min v(qb) from=3055n to=4035n
let rail = v(vdd)[0]
let droop = rail - q1h_min
if (rail - q1l_min) > droop
  let droop = rail - q1l_min
end
if qb1h_max > droop
  let droop = qb1h_max
end
if qb1l_max > droop
  let droop = qb1l_max
end
if q0h_max > droop
  let droop = q0h_max
end
if q0l_max > droop
  let droop = q0l_max
end
if (rail - qb0h_min) > droop
  let droop = rail - qb0h_min
end
if (rail - qb0l_min) > droop
  let droop = rail - qb0l_min
end
let droop_mv = droop * 1000
print droop_mv
.endc
.end
