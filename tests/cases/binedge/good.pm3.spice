* ============================================================================
* good.pm3.spice -- two nfet bins and a model of another device
* ============================================================================
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l = {l} w = {w}
.ends
.model sky130_fd_pr__nfet_01v8__model.0 nmos
* Model Flag Parameters
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7
+ rdswmin = 0.0
+ rdwmin = 0.0
.model sky130_fd_pr__nfet_01v8__model.1 nmos
* Model Flag Parameters
+ lmin=1.5e-07 lmax=1.8e-07 wmin=4.2e-07 wmax=5.2e-7
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 5.2e-7
