* ============================================================================
* nosize.pm3.spice -- an nfet model without its size line
* ============================================================================
.model sky130_fd_pr__nfet_01v8__model.0 nmos
* Model Flag Parameters
+ rdswmin = 0.0
+ rdwmin = 0.0
+ rswmin = 0.0
