* found_once.spice -- wl8 reaches the far cell's qb side once
.subckt array16x16 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 vdd vss
X0 blb15__label57xt3 wl8__label14xt5 xx9_16_qb__a_21922_2612t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X1 xx9_16_q__a_21948_2562t1 wl8__label14xt4 bl15__label56xt3 vss__label0xt76 sky130_fd_pr__nfet_01v8 ad=0.243 pd=1.945 as=0.3078 ps=2.73 w=1.08 l=0.15
X2 blb14__label55xt2 wl8__label14xt7 xx9_15_qb__a_20582_2547t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X3 blb15__label57xt4 wl9__label15xt5 xx10_16_qb__a_21922_2974t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X4 xx9_16_qb__a_21922_2612t1 xx9_16_q vss__label0xt391 vss__label0xt5 sky130_fd_pr__nfet_01v8 ad=0.243 pd=1.945 as=0.2268 ps=1.9 w=1.62 l=0.15
X5 xx9_16_qb xx9_16_q vdd__label1xt525 vdd__label1xt525 sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
Rw0 wl8 wl8__label14xn5 7.24572
Rw1 wl8__label14xn5 wl8__label14xt7 1509.51
Rw2 wl8__label14xn5 wl8__label14xt4 751.12
Rw3 wl8__label14xn5 wl8__label14xt5 1509.51
Rw4 wl8__label14xt4 wl8__label14xt5 1812.94
Rw5 xx9_16_qb xx9_16_qb__a_21922_2612t0 12.5
Rw6 xx9_16_qb__a_21922_2612t0 xx9_16_qb__a_21922_2612t1 8.2
Cw0 wl8__label14xn5 vss__label0xt74 8.342e-15
Cw1 bl15__label56xt3 blb15__label57xt3 2.83525e-17
.ends array16x16
