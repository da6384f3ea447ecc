* ============================================================================
* garbled.pm3.spice -- an nfet bin whose wmin has a letter O for a zero
* ============================================================================
.model sky130_fd_pr__nfet_01v8__model.0 nmos
* Model Flag Parameters
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-O7 wmax = 5.2e-7
