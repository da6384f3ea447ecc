* garbled.spice -- a device line cut short
* dff
.subckt dff d clk q qb vdd vss
XM0 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XM1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XM2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XM3 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XM4 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XM5 d ck m vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XM6 m ck x1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XM7 x1 mb vss
XM8 m ckb x2 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XM9 x2 mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XM10 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XM11 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XM12 mb ck s vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XM13 mb ckb s vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XM14 s ckb y1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XM15 y1 q vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XM16 s ck y2 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XM17 y2 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XM18 q s vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XM19 q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XM20 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XM21 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
.ends dff
