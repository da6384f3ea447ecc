* retention_snm -- hold butterflies of the bit-cell tile near its retention voltage
*
* Standalone cross-check of the retention search at tt, on the schematic.
* Run it from an empty folder, which receives the data:
*   mkdir -p build/retention_snm && cd build/retention_snm
*   ngspice -b ../../benches/retention_snm.sp
* The supply is stepped from 130 mV to 134 mV with word line low and the bit
* lines at the supply, and hold_fwd_MV.dat and hold_rev_MV.dat are written for
* each step. The retention voltage lies between the last supply whose
* butterfly has no eyes and the first that has two.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../views/spice/cell6t_tile.spice

* ============================================================================
* Supplies and cell
* ============================================================================
.param supply = 0.136
Vdd   vdd   0    {supply}
Vss   vss   0    0
Vwl   wl    0    0
Vbl   bl    vdd  0
Vblb  blb   vdd  0
xdut  bl blb wl vdd vss cell6t_tile

* ============================================================================
* Forcing source, switched between q and qb by resistance
* ============================================================================
* Near the retention voltage the cell currents are below a picoampere, so the
* open forcing path is 1e16 ohm. The 1e12 ohm of the butterfly bench moves the
* point where the eyes close by about 2 mV here.
Vforce  force    0      0
Rfq     xdut.q   force  1e-3
Rfqb    xdut.qb  force  1e16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach millivolts 130.0 130.5 131.0 131.5 132.0 132.5 133.0 133.5 134.0
  alterparam supply = {$millivolts/1000}
  reset
  let top  = $millivolts/1000
  let step = top/1000

  alter rfq = 1e-3
  alter rfqb = 1e16
  dc vforce 0 $&top $&step
  wrdata hold_fwd_{$millivolts}.dat v(xdut.qb)

  alter rfq = 1e16
  alter rfqb = 1e-3
  dc vforce 0 $&top $&step
  wrdata hold_rev_{$millivolts}.dat v(xdut.q)
end
.endc
.end
