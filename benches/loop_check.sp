sulharmix loop bench method check on a two-pole loop with a known return ratio
.option num_threads=1

* first stage: differential transconductance into kit R and C
gxp 0 XP FP FN 1m
gxn XN 0 FP FN 1m
xr1p XP 0 0 sky130_fd_pr__res_high_po W=1 L=60
xr1n XN 0 0 sky130_fd_pr__res_high_po W=1 L=60
xc1p XP 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xc1n XN 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
* common-mode feedback into the first stage
gcp XP 0 CMS 0 0.3m
gcn XN 0 CMS 0 0.3m
* second stage
gap 0 AP XP 0 5m
gan 0 AN XN 0 5m
xr2p AP 0 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xr2n AN 0 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xc2p AP 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xc2n AN 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* probes
vprobep AP BP dc 0 ac 0
vproben AN BN dc 0 ac 0
iprobep 0 BP dc 0 ac 0
iproben 0 BN dc 0 ac 0
* feedback and sense
xrfp BN FP 0 sky130_fd_pr__res_high_po W=1.41 L=48.7
xrfn BP FN 0 sky130_fd_pr__res_high_po W=1.41 L=48.7
xrinp FP 0 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xrinn FN 0 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xrsp BP CMS 0 sky130_fd_pr__res_high_po W=1 L=60
xrsn BN CMS 0 sky130_fd_pr__res_high_po W=1 L=60

* reference copy: second stage driven from test sources, return read at its control nodes
vtp TP 0 dc 0 ac 0
vtn TN 0 dc 0 ac 0
gxpr 0 XPR FPR FNR 1m
gxnr XNR 0 FPR FNR 1m
xr1pr XPR 0 0 sky130_fd_pr__res_high_po W=1 L=60
xr1nr XNR 0 0 sky130_fd_pr__res_high_po W=1 L=60
xc1pr XPR 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xc1nr XNR 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
gcpr XPR 0 CMSR 0 0.3m
gcnr XNR 0 CMSR 0 0.3m
gapr 0 APR TP 0 5m
ganr 0 ANR TN 0 5m
xr2pr APR 0 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xr2nr ANR 0 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xc2pr APR 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xc2nr ANR 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xrfpr ANR FPR 0 sky130_fd_pr__res_high_po W=1.41 L=48.7
xrfnr APR FNR 0 sky130_fd_pr__res_high_po W=1.41 L=48.7
xrinpr FPR 0 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xrinnr FNR 0 0 sky130_fd_pr__res_high_po W=1.41 L=7.45
xrspr APR CMSR 0 sky130_fd_pr__res_high_po W=1 L=60
xrsnr ANR CMSR 0 sky130_fd_pr__res_high_po W=1 L=60

.control
set num_threads=1
op
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 40 1e4 1e10
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 1e4 1e10
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @iproben[acphase] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 0
alter @vtn[acphase] = 0
ac dec 40 1e4 1e10
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 1e4 1e10

let tv_dm = -(ac1.v(ap) - ac1.v(an)) / (ac1.v(bp) - ac1.v(bn))
let ia_dm = -(ac2.i(vprobep) - ac2.i(vproben))
let ti_dm = ia_dm / (2 - ia_dm)
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -(ac3.v(ap) + ac3.v(an)) / (ac3.v(bp) + ac3.v(bn))
let ia_cm = -(ac4.i(vprobep) + ac4.i(vproben))
let ti_cm = ia_cm / (2 - ia_cm)
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let r_dm = -(ac1.v(xpr) - ac1.v(xnr)) / (ac1.v(tp) - ac1.v(tn))
let r_cm = -(ac3.v(xpr) + ac3.v(xnr)) / (ac3.v(tp) + ac3.v(tn))
let t_dm_db = db(t_dm)
let t_cm_db = db(t_cm)
let r_dm_db = db(r_dm)
let r_cm_db = db(r_cm)
let t_dm_deg = cph(t_dm) * 180 / pi
let t_cm_deg = cph(t_cm) * 180 / pi
let r_dm_deg = cph(r_dm) * 180 / pi
let r_cm_deg = cph(r_cm) * 180 / pi
let err_dm = mag(t_dm / r_dm - 1)
let err_cm = mag(t_cm / r_cm - 1)
meas ac tian_dm_unity when t_dm_db=0 fall=1
meas ac ref_dm_unity when r_dm_db=0 fall=1
meas ac tian_cm_unity when t_cm_db=0 fall=1
meas ac ref_cm_unity when r_cm_db=0 fall=1
meas ac tian_dm_phase find t_dm_deg at=tian_dm_unity
meas ac ref_dm_phase find r_dm_deg at=ref_dm_unity
meas ac tian_cm_phase find t_cm_deg at=tian_cm_unity
meas ac ref_cm_phase find r_cm_deg at=ref_cm_unity
meas ac tian_dm_dc find t_dm_db at=1e4
meas ac ref_dm_dc find r_dm_db at=1e4
meas ac tian_cm_dc find t_cm_db at=1e4
meas ac ref_cm_dc find r_cm_db at=1e4
meas ac worst_dm_error max err_dm
meas ac worst_cm_error max err_cm
let tian_dm_margin = 180 + tian_dm_phase
let ref_dm_margin = 180 + ref_dm_phase
let tian_cm_margin = 180 + tian_cm_phase
let ref_cm_margin = 180 + ref_cm_phase
print tian_dm_margin ref_dm_margin tian_cm_margin ref_cm_margin
* voltage ratio alone, for comparison
let tv_dm_db = db(tv_dm)
meas ac tv_dm_unity when tv_dm_db=0 fall=1
.endc
.end
