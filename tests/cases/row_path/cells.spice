* cells.spice -- the three cells, each word line reaching its far cell's qb side once
.subckt dff d clk q qb vdd vss
X0 qb q vss vss sky130_fd_pr__nfet_01v8 ad=0.1855 pd=1.93 as=0.1855 ps=1.93 w=0.7 l=0.15
X1 mb m vss vss sky130_fd_pr__nfet_01v8 ad=0.1155 pd=1.03 as=0.1155 ps=1.03 w=0.7 l=0.15
X2 q s vss vss sky130_fd_pr__nfet_01v8 ad=0.217 pd=2.02 as=0.1155 ps=1.03 w=0.7 l=0.15
.ends dff
.subckt row_decoder16 a0 a0b a1 a1b a2 a2b a3 a3b en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
X0 wl5 n5 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.73 as=0.29 ps=2.73 w=1.1 l=0.15
.ends row_decoder16
.subckt array16x16 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 vdd vss
X0 blb15__label57xt0 wl0__label6xt5 xx1_16_qb__a_21922_2612t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X1 blb14__label55xt0 wl0__label6xt7 xx1_15_qb__a_20582_2547t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X2 blb15__label57xt1 wl1__label7xt5 xx2_16_qb__a_21922_2974t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X3 blb14__label55xt1 wl1__label7xt7 xx2_15_qb__a_20582_2909t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X4 blb15__label57xt2 wl2__label8xt5 xx3_16_qb__a_21922_3336t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X5 blb14__label55xt2 wl2__label8xt7 xx3_15_qb__a_20582_3271t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X6 blb15__label57xt3 wl3__label9xt5 xx4_16_qb__a_21922_3698t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X7 blb14__label55xt3 wl3__label9xt7 xx4_15_qb__a_20582_3633t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X8 blb15__label57xt4 wl4__label10xt5 xx5_16_qb__a_21922_4060t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X9 blb14__label55xt4 wl4__label10xt7 xx5_15_qb__a_20582_3995t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X10 blb15__label57xt5 wl5__label11xt5 xx6_16_qb__a_21922_4422t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X11 blb14__label55xt5 wl5__label11xt7 xx6_15_qb__a_20582_4357t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X12 blb15__label57xt6 wl6__label12xt5 xx7_16_qb__a_21922_4784t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X13 blb14__label55xt6 wl6__label12xt7 xx7_15_qb__a_20582_4719t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X14 blb15__label57xt7 wl7__label13xt5 xx8_16_qb__a_21922_5146t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X15 blb14__label55xt7 wl7__label13xt7 xx8_15_qb__a_20582_5081t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X16 blb15__label57xt8 wl8__label14xt5 xx9_16_qb__a_21922_5508t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X17 blb14__label55xt8 wl8__label14xt7 xx9_15_qb__a_20582_5443t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X18 blb15__label57xt9 wl9__label15xt5 xx10_16_qb__a_21922_5870t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X19 blb14__label55xt9 wl9__label15xt7 xx10_15_qb__a_20582_5805t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X20 blb15__label57xt10 wl10__label16xt5 xx11_16_qb__a_21922_6232t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X21 blb14__label55xt10 wl10__label16xt7 xx11_15_qb__a_20582_6167t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X22 blb15__label57xt11 wl11__label17xt5 xx12_16_qb__a_21922_6594t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X23 blb14__label55xt11 wl11__label17xt7 xx12_15_qb__a_20582_6529t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X24 blb15__label57xt12 wl12__label18xt5 xx13_16_qb__a_21922_6956t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X25 blb14__label55xt12 wl12__label18xt7 xx13_15_qb__a_20582_6891t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X26 blb15__label57xt13 wl13__label19xt5 xx14_16_qb__a_21922_7318t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X27 blb14__label55xt13 wl13__label19xt7 xx14_15_qb__a_20582_7253t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X28 blb15__label57xt14 wl14__label20xt5 xx15_16_qb__a_21922_7680t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X29 blb14__label55xt14 wl14__label20xt7 xx15_15_qb__a_20582_7615t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X30 blb15__label57xt15 wl15__label21xt5 xx16_16_qb__a_21922_8042t0 vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X31 blb14__label55xt15 wl15__label21xt7 xx16_15_qb__a_20582_7977t0 vss__label0xt70 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
Rw0 wl0 wl0__label6xt7 1509.51
Rw1 wl0__label6xt7 wl0__label6xt5 1509.51
Rw2 wl1 wl1__label7xt7 1509.51
Rw3 wl1__label7xt7 wl1__label7xt5 1509.51
Rw4 wl2 wl2__label8xt7 1509.51
Rw5 wl2__label8xt7 wl2__label8xt5 1509.51
Rw6 wl3 wl3__label9xt7 1509.51
Rw7 wl3__label9xt7 wl3__label9xt5 1509.51
Rw8 wl4 wl4__label10xt7 1509.51
Rw9 wl4__label10xt7 wl4__label10xt5 1509.51
Rw10 wl5 wl5__label11xt7 1509.51
Rw11 wl5__label11xt7 wl5__label11xt5 1509.51
Rw12 wl6 wl6__label12xt7 1509.51
Rw13 wl6__label12xt7 wl6__label12xt5 1509.51
Rw14 wl7 wl7__label13xt7 1509.51
Rw15 wl7__label13xt7 wl7__label13xt5 1509.51
Rw16 wl8 wl8__label14xt7 1509.51
Rw17 wl8__label14xt7 wl8__label14xt5 1509.51
Rw18 wl9 wl9__label15xt7 1509.51
Rw19 wl9__label15xt7 wl9__label15xt5 1509.51
Rw20 wl10 wl10__label16xt7 1509.51
Rw21 wl10__label16xt7 wl10__label16xt5 1509.51
Rw22 wl11 wl11__label17xt7 1509.51
Rw23 wl11__label17xt7 wl11__label17xt5 1509.51
Rw24 wl12 wl12__label18xt7 1509.51
Rw25 wl12__label18xt7 wl12__label18xt5 1509.51
Rw26 wl13 wl13__label19xt7 1509.51
Rw27 wl13__label19xt7 wl13__label19xt5 1509.51
Rw28 wl14 wl14__label20xt7 1509.51
Rw29 wl14__label20xt7 wl14__label20xt5 1509.51
Rw30 wl15 wl15__label21xt7 1509.51
Rw31 wl15__label21xt7 wl15__label21xt5 1509.51
.ends array16x16
