* decoder -- every address selects its own word line and no other
*
* The row address steps through 0 to 15 every 2 ns with en high, then en falls
* for one more slot. Every word line is read 1.5 ns into every slot, and a
* line that is high where it should be low, or low where it should be high,
* counts as one wrong row. Each word line carries 76 fF, the load of an array
* row.

* ============================================================================
* Supplies, address and cell
* ============================================================================
.param slot = 2n
.param edge = 50p
Vdd   vdd   0  {vdd}
Vss   vss   0  0
* a0 toggles every slot, a1 every two, a2 every four, a3 every eight
Va0   a0    0  pulse(0 {vdd} {slot} {edge} {edge} {slot - edge} {2 * slot})
Va1   a1    0  pulse(0 {vdd} {2 * slot} {edge} {edge} {2 * slot - edge} {4 * slot})
Va2   a2    0  pulse(0 {vdd} {4 * slot} {edge} {edge} {4 * slot - edge} {8 * slot})
Va3   a3    0  pulse(0 {vdd} {8 * slot} {edge} {edge} {8 * slot - edge} {16 * slot})
Ea0b  a0b   0  vol='{vdd} - v(a0)'
Ea1b  a1b   0  vol='{vdd} - v(a1)'
Ea2b  a2b   0  vol='{vdd} - v(a2)'
Ea3b  a3b   0  vol='{vdd} - v(a3)'
Ven   en    0  pwl(0 {vdd} {16 * slot} {vdd} {16 * slot + edge} 0)
xdut  a0 a0b a1 a1b a2 a2b a3 a3b en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+     wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder16
C0  wl0  0 76f
C1  wl1  0 76f
C2  wl2  0 76f
C3  wl3  0 76f
C4  wl4  0 76f
C5  wl5  0 76f
C6  wl6  0 76f
C7  wl7  0 76f
C8  wl8  0 76f
C9  wl9  0 76f
C10 wl10 0 76f
C11 wl11 0 76f
C12 wl12 0 76f
C13 wl13 0 76f
C14 wl14 0 76f
C15 wl15 0 76f

.tran 0.5n 34n 0 0.5n

.control
run
* samples every 0.5 ns, so slot k is read at index 4k + 3
linearize
let wrong = 0
let half = v(vdd)[0] / 2
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let slot = 0
  while slot < 17
    let high = v(wl$row)[4 * slot + 3] gt half
    let expect = slot eq $row
    if high ne expect
      let wrong = wrong + 1
    end
    let slot = slot + 1
  end
end
let wrong_rows = wrong
print wrong_rows
.endc
.end
