* cell6t_tile.spice -- written by sirlay build from the Rust source, not by hand

.subckt cell6t bl blb wl vdd vss
XN1 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN4 blb wl qb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends cell6t

.subckt cell6t_tile bl blb wl vdd vss
XN1 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN4 blb wl qb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends cell6t_tile
