gm_fb transfer over the output swing

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vocm vocm 0 {vdd/2}
Ibp vbp 0 2.5u
XPU vbp vbp vdd vdd sg13_hv_pmos w=12u l=12u ng=1  $ one PU
Ibn 0 vbn 2.5u
XNU vbn vbn 0 0 sg13_hv_nmos w=5u l=25u ng=1     $ one NU

* DRIVE AND FOLD NODES
Vod od 0 0
Efbp fbp vocm od 0 0.5
Efbn fbn vocm od 0 -0.5
Vfp fp 0 0.7
Vfn fn 0 0.7

X1 vdd 0 fbp fbn vocm vbp vbn fp fn gm_fb

.control
optran 1 1 1 0 10u 0

* TRANSFER SWEEP
* The droop is the larger deviation at either end, so a rise counts as well as a fall.
dc Vod -0.5 0.5 0.005
let gfb = -deriv(i(Vfp))
meas dc g_zero find gfb at=0
meas dc g_high find gfb at=0.4
meas dc g_low find gfb at=-0.4
let fb_main_us = g_zero*1e6
let fb_droop_pct = 100*max(abs(g_high/g_zero-1), abs(g_low/g_zero-1))
print fb_main_us fb_droop_pct
.endc
.end
