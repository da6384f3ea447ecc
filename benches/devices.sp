* devices -- thresholds and transconductance ratio of the bit-cell devices
*
* Each device of the cell is drawn here on its own at its size in the tile,
* with its body tied to its source, and all three share one swept gate. The
* square-law threshold is where the tangent of sqrt(|Id|) at its steepest
* point crosses zero, with |Vds| at VDD. The constant-current threshold is the
* |Vgs| at which |Id| reaches 100 nA * W/L, with |Vds| at 50 mV. PMOS
* thresholds are printed as |VTp|, a positive number. mu_ratio is k'n / k'p
* of the access device and the pull-up, each k' = 2 m^2 L / W from the
* steepest slope m of sqrt(|Id|), so it stands for mu_n / mu_p at equal Cox.

* ============================================================================
* Supply and cell at rest
* ============================================================================
* signoff takes no deck without the tile, so one is held here with the word
* line low and both bit lines at VDD. It shares only the supply.
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Vwl   wl   0  0
Vbl   bl   0  {vdd}
Vblb  blb  0  {vdd}
xdut  bl blb wl vdd vss cell6t_tile

* ============================================================================
* Devices, one gate for all
* ============================================================================
* The pull-up's source and body sit on vdd, so |Vgs| = VDD - v(g) for it.
Vg    g    0  0
Vdpd  dpd  0  {vdd}
Vdax  dax  0  {vdd}
Vdpu  dpu  0  0
XMpd  dpd  g  0    0    sky130_fd_pr__nfet_01v8  w=1.62  l=0.15
XMax  dax  g  0    0    sky130_fd_pr__nfet_01v8  w=1.08  l=0.15
XMpu  dpu  g  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15

.control
op
let supply = v(vdd)
set top = "$&supply"
let low = supply - 0.05
set near_top = "$&low"

* ============================================================================
* Square-law thresholds and k', |Vds| = VDD
* ============================================================================
dc vg 0 $top 0.001
let vgs_n = v(g)
let vgs_p = v(vdd) - v(g)

* slopes of sqrt(|Id|) against |Vgs|
let root_pd = sqrt(abs(i(vdpd)))
let root_ax = sqrt(abs(i(vdax)))
let root_pu = sqrt(abs(i(vdpu)))
let slope_pd = deriv(root_pd)
let slope_ax = deriv(root_ax)
let slope_pu = -deriv(root_pu)
let m_pd = vecmax(slope_pd)
let m_ax = vecmax(slope_ax)
let m_pu = vecmax(slope_pu)

* tangent at the steepest point, extrapolated to zero current
let steep_pd = slope_pd ge m_pd
let steep_ax = slope_ax ge m_ax
let steep_pu = slope_pu ge m_pu
let vtn_pd_mv = 1000 * mean(steep_pd * (vgs_n - root_pd / m_pd)) / mean(steep_pd)
let vtn_ax_mv = 1000 * mean(steep_ax * (vgs_n - root_ax / m_ax)) / mean(steep_ax)
let vtp_mv    = 1000 * mean(steep_pu * (vgs_p - root_pu / m_pu)) / mean(steep_pu)

* k' = 2 m^2 L / W
let kn_ua_per_v2 = 1e6 * 2 * m_ax^2 * 0.15 / 1.08
let kp_ua_per_v2 = 1e6 * 2 * m_pu^2 * 0.15 / 0.42
let mu_ratio = kn_ua_per_v2 / kp_ua_per_v2

print vtn_pd_mv vtn_ax_mv vtp_mv
print kn_ua_per_v2 kp_ua_per_v2 mu_ratio

* ============================================================================
* Constant-current thresholds, |Vds| = 50 mV
* ============================================================================
* Each crossing is interpolated in log |Id| between the two samples around
* it. A target that is never reached gives an index off the sweep, which
* ngspice reports as an error, so the run is void rather than wrong.
alter vdpd dc = 0.05
alter vdax dc = 0.05
alter vdpu dc = $near_top
dc vg 0 $top 0.001
let vgs_n = v(g)
let vgs_p = v(vdd) - v(g)
let id_pd = abs(i(vdpd))
let id_ax = abs(i(vdax))
let id_pu = abs(i(vdpu))
let target_pd = 100e-9 * 1.62 / 0.15
let target_ax = 100e-9 * 1.08 / 0.15
let target_pu = 100e-9 * 0.42 / 0.15

* NMOS current rises along the sweep, PMOS current falls
let k_pd = floor(mean(id_pd lt target_pd) * length(id_pd) + 0.5)
let k_ax = floor(mean(id_ax lt target_ax) * length(id_ax) + 0.5)
let k_pu = floor(mean(id_pu ge target_pu) * length(id_pu) + 0.5)
let f_pd = (ln(target_pd) - ln(id_pd[k_pd - 1])) / (ln(id_pd[k_pd]) - ln(id_pd[k_pd - 1]))
let f_ax = (ln(target_ax) - ln(id_ax[k_ax - 1])) / (ln(id_ax[k_ax]) - ln(id_ax[k_ax - 1]))
let f_pu = (ln(target_pu) - ln(id_pu[k_pu - 1])) / (ln(id_pu[k_pu]) - ln(id_pu[k_pu - 1]))
let vtn_pd_cc_mv = 1000 * (vgs_n[k_pd - 1] + f_pd * (vgs_n[k_pd] - vgs_n[k_pd - 1]))
let vtn_ax_cc_mv = 1000 * (vgs_n[k_ax - 1] + f_ax * (vgs_n[k_ax] - vgs_n[k_ax - 1]))
let vtp_cc_mv    = 1000 * (vgs_p[k_pu - 1] + f_pu * (vgs_p[k_pu] - vgs_p[k_pu - 1]))

print vtn_pd_cc_mv vtn_ax_cc_mv vtp_cc_mv
.endc
.end
