* SOURCE: lines kept from cells.spice of 'signoff sim signoff/sram.toml column_path' at tt, started
* 17:27 UTC on 2026-12-25 on commit 8b07a7c with the bench files uncommitted; every other element left out
.subckt precharge bl blb pre_b vdd vss
X0 vdd__label4xt3 pre_b__label2xt2 bl__label0xt1 vdd__label4xt2 sky130_fd_pr__pfet_01v8 ad=0.1815 pd=1.43 as=0.341 ps=2.82 w=1.1 l=0.15
X1 bl__label0xt0 pre_b__label2xt0 blb__label1xt0 vdd__label4xt4 sky130_fd_pr__pfet_01v8 ad=0.341 pd=2.82 as=0.1815 ps=1.43 w=1.1 l=0.15
.ends precharge
.subckt colmux4 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 we sbl sblb wbl wblb vdd vss
X2 m3__a_2244_1842t0 selb3 vdd__label18xt3 vdd__label18xt2 sky130_fd_pr__pfet_01v8 ad=0.1815 pd=1.43 as=0.1815 ps=1.43 w=1.1 l=0.15
X16 wsel2__a_1844_816t2 web__a_40_816t7 m2 vdd__label18xt21 sky130_fd_pr__pfet_01v8 ad=0.341 pd=2.82 as=0.1815 ps=1.43 w=1.1 l=0.15
X23 wsel0__a_436_816t2 web m0__a_436_1842t0 vdd__label18xt14 sky130_fd_pr__pfet_01v8 ad=0.341 pd=2.82 as=0.1815 ps=1.43 w=1.1 l=0.15
X24 m2__a_1844_1842t0 selb2 vdd__label18xt6 vdd__label18xt5 sky130_fd_pr__pfet_01v8 ad=0.1815 pd=1.43 as=0.1815 ps=1.43 w=1.1 l=0.15
X26 wsel1__a_836_816t1 web__a_40_816t8 m1 vdd__label18xt13 sky130_fd_pr__pfet_01v8 ad=0.341 pd=2.82 as=0.1815 ps=1.43 w=1.1 l=0.15
X31 wsel3__a_2244_816t2 web__a_40_816t6 m3 vdd__label18xt12 sky130_fd_pr__pfet_01v8 ad=0.341 pd=2.82 as=0.1815 ps=1.43 w=1.1 l=0.15
X36 m0 selb0 vdd__label18xt16 vdd__label18xt15 sky130_fd_pr__pfet_01v8 ad=0.1815 pd=1.43 as=0.1815 ps=1.43 w=1.1 l=0.15
X40 m1__a_836_1842t0 selb1 vdd__label18xt11 vdd__label18xt10 sky130_fd_pr__pfet_01v8 ad=0.1815 pd=1.43 as=0.1815 ps=1.43 w=1.1 l=0.15
.ends colmux4
.subckt write_driver din we wbl wblb vdd vss
X0 wbl__label1xt2 web__a_228_376t4 net_3_14_6_13__a_628_1226t0 vdd__label5xt0 sky130_fd_pr__pfet_01v8 ad=0.341 pd=2.82 as=0.1815 ps=1.43 w=1.1 l=0.15
X1 net_5_62_6_13 din__label0xt3 vdd__label5xt15 vdd__label5xt14 sky130_fd_pr__pfet_01v8 ad=0.1815 pd=1.43 as=0.1815 ps=1.43 w=1.1 l=0.15
.ends write_driver
.subckt sense_amp bl blb sae pre_b dout doutb vdd vss
X0 vdd__label9xt1 q__label5xt15 doutb__label2xt0 vdd__label9xt0 sky130_fd_pr__pfet_01v8 ad=0.341 pd=2.82 as=0.341 ps=2.82 w=1.1 l=0.15
X1 tail__a_1880_1834t6 qb__label6xt12 q__label5xt0 vss__label8xt4 sky130_fd_pr__nfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=0.35
.ends sense_amp
.subckt array16x16 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 vdd vss
X224 blb15__label57xt2 wl8__label14xt5 xx9_16_qb__a_21922_2612t0 vss__label0xt81 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X675 xx16_16_qb__a_21922_3784t2 wl15__label21xt4 blb15__label57xt1 vss__label0xt81 sky130_fd_pr__nfet_01v8 ad=0.243 pd=1.945 as=0.1512 ps=1.36 w=1.08 l=0.15
X681 bl15__label56xt2 wl15__label21xt5 xx16_16_q__a_21948_3814t0 vss__label0xt80 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 ps=1.945 w=1.08 l=0.15
X976 xx9_16_q__a_21948_2562t2 wl8__label14xt4 bl15__label56xt1 vss__label0xt80 sky130_fd_pr__nfet_01v8 ad=0.243 pd=1.945 as=0.3078 ps=2.73 w=1.08 l=0.15
Rw1258 bl15 bl15__label56xn16 1.34906
Rw1952 blb15 blb15__label57xn15 1.79313
Rw1953 blb15 blb15__label57xt8 193.352
.ends array16x16
