rt_stage and cmfb block test

* SUPPLIES
Vdd vdd 0 {vdd}
Vcore vdd vddcore 0
Vcmfb vdd vddcmfb 0
Vocm vocm 0 {vdd/2}

* BIAS LINES
Ibp vbp 0 2.5u
XBIASP vbp vbp vdd vdd sg13_hv_pmos w=12u l=12u ng=1
Ibn vdd vbn 2.5u
XBIASN vbn vbn 0 0 sg13_hv_nmos w=5u l=25u ng=1
Icp vcp 0 2.5u
XBIASCP vcp vcp vdd vdd sg13_hv_pmos w=3u l=12u ng=1   $ quarter-width PU diode, leaves the loads about 0.25 V above Vdsat
Icn vdd vcn 2.5u
XBIASCN vcn vcn 0 0 sg13_hv_nmos w=1.5u l=25u ng=1    $ narrow NU diode, leaves the sinks about 0.25 V above Vdsat

* INPUT AND FEEDBACK TRANSCONDUCTORS
Iinp vdd fp 20u
Iinn vdd fn 20u
Irep vdd rep 10u
Imainp vdd fp 3.75u
Imainn vdd fn 3.75u
Gfbp fp 0 outp outn 2.2u
Gfbn fn 0 outn outp 2.2u

* TEST CURRENTS
Isig fn fp 0
Icmp 0 outp 0
Icmn 0 outn 0

* LOADS
Cloadp outp 0 10p
Cloadn outn 0 10p
Cadcp outp 0 2p
Cadcn outn 0 2p

* DEVICES UNDER TEST
X1 vddcore 0 fp fn outp outn rep vcmcstage vbp vbn vcp vcn vdd 0 0 vdd rt_stage
X2 vddcmfb 0 outp outn vocm vbp vbn vcmc cmfb

* CM LOOP PROBE
Vprobe vcmcstage vcmc dc 0 ac 0
Iprobe 0 vcmc dc 0 ac 0

.control
optran 1 1 1 0 10u 0
save all
+ @n.x1.xtrackp.nsg13_hv_nmos[vdss] @n.x1.xtrackn.nsg13_hv_nmos[vdss]
+ @n.x1.xfixedp.nsg13_hv_nmos[vdss] @n.x1.xfixedn.nsg13_hv_nmos[vdss]
+ @n.x1.xcascodep.nsg13_hv_nmos[vdss] @n.x1.xcascoden.nsg13_hv_nmos[vdss]
+ @n.x1.xloadp.nsg13_hv_pmos[vdss] @n.x1.xloadn.nsg13_hv_pmos[vdss]
+ @n.x1.xsplitp.nsg13_hv_pmos[vdss] @n.x1.xsplitn.nsg13_hv_pmos[vdss]
+ @n.x1.xloadcasp.nsg13_hv_pmos[vdss] @n.x1.xloadcasn.nsg13_hv_pmos[vdss]
+ @n.x2.xtailp.nsg13_hv_nmos[vdss] @n.x2.xtailn.nsg13_hv_nmos[vdss]
+ @n.x2.xsensep.nsg13_hv_nmos[vdss] @n.x2.xrefp.nsg13_hv_nmos[vdss]
+ @n.x2.xsensen.nsg13_hv_nmos[vdss] @n.x2.xrefn.nsg13_hv_nmos[vdss]
+ @n.x2.xmirror.nsg13_hv_pmos[vdss] @n.x2.xbiassource.nsg13_hv_pmos[vdss]
+ @n.x2.xsensep.nsg13_hv_nmos[gm] @n.x2.xsensep.nsg13_hv_nmos[ids]
+ @n.x1.xsplitp.nsg13_hv_pmos[ids] @n.x1.xcascodep.nsg13_hv_nmos[ids]
+ @n.x1.xfixedp.nsg13_hv_nmos[gm] @n.x1.xfixedp.nsg13_hv_nmos[ids]
+ @n.x1.xloadp.nsg13_hv_pmos[gm] @n.x1.xloadp.nsg13_hv_pmos[ids]

* OPERATING POINT
op
let rt_vcm_err_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
let rt_vfold_v = v(fp)
let rt_idd_ua = 1e6*(i(vcore) + i(vcmfb))
let cm_idd_ua = 1e6*i(vcmfb)
let cm_gmid_pair = @n.x2.xsensep.nsg13_hv_nmos[gm]/@n.x2.xsensep.nsg13_hv_nmos[ids]
let rt_branch_ua = 1e6*@n.x1.xcascodep.nsg13_hv_nmos[ids]
let rt_split_ua = 1e6*@n.x1.xsplitp.nsg13_hv_pmos[ids]
let rt_gmid_sink = @n.x1.xfixedp.nsg13_hv_nmos[gm]/@n.x1.xfixedp.nsg13_hv_nmos[ids]
let rt_gmid_load = @n.x1.xloadp.nsg13_hv_pmos[gm]/@n.x1.xloadp.nsg13_hv_pmos[ids]
let rt_vcmc_v = v(vcmc)
let rt_vcn_v = v(vcn)
let rt_vcp_v = v(vcp)
print rt_vcm_err_mv rt_vfold_v rt_idd_ua cm_idd_ua cm_gmid_pair rt_branch_ua rt_split_ua rt_gmid_sink rt_gmid_load rt_vcmc_v rt_vcn_v rt_vcp_v
set opplot = $curplot

* HEADROOM
let margin = vector(12)
let margin[0] = v(fp) - @n.x1.xtrackp.nsg13_hv_nmos[vdss]
let margin[1] = v(fn) - @n.x1.xtrackn.nsg13_hv_nmos[vdss]
let margin[2] = v(fp) - @n.x1.xfixedp.nsg13_hv_nmos[vdss]
let margin[3] = v(fn) - @n.x1.xfixedn.nsg13_hv_nmos[vdss]
let margin[4] = v(outp) - v(fp) - @n.x1.xcascodep.nsg13_hv_nmos[vdss]
let margin[5] = v(outn) - v(fn) - @n.x1.xcascoden.nsg13_hv_nmos[vdss]
let margin[6] = v(vdd) - v(x1.loadp) - @n.x1.xloadp.nsg13_hv_pmos[vdss]
let margin[7] = v(vdd) - v(x1.loadn) - @n.x1.xloadn.nsg13_hv_pmos[vdss]
let margin[8] = v(vdd) - v(x1.loadp) - @n.x1.xsplitp.nsg13_hv_pmos[vdss]
let margin[9] = v(vdd) - v(x1.loadn) - @n.x1.xsplitn.nsg13_hv_pmos[vdss]
let margin[10] = v(x1.loadp) - v(outp) - @n.x1.xloadcasp.nsg13_hv_pmos[vdss]
let margin[11] = v(x1.loadn) - v(outn) - @n.x1.xloadcasn.nsg13_hv_pmos[vdss]
let rt_headroom_v = vecmin(margin)
print rt_headroom_v

* COMMON-MODE STIFFNESS
alter icmp dc = 0.5u
alter icmn dc = 0.5u
op
let rt_cm_sens_mv_ua = 2000*((v(outp) + v(outn))/2 - v(vocm)) - 2*{$opplot}.rt_vcm_err_mv
print rt_cm_sens_mv_ua
alter icmp dc = 0
alter icmn dc = 0

* DIFFERENTIAL SWING
* The feedback transconductance turns 0.88 uA into 0.4 V of differential output, 0.2 V per side.
* The sweep runs to 0.45 V, because a measure whose crossing falls in the first step fails.
dc isig -1u 1u 0.05u
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2 - v(vocm)
let rt_vdiff_max_v = vecmax(vdiff)
let rt_vcm_swing_mv = 1000*(vecmax(vcm) - vecmin(vcm))
let swing = vector(12)
let swing[0] = vecmin(v(fp) - @n.x1.xtrackp.nsg13_hv_nmos[vdss])
let swing[1] = vecmin(v(fn) - @n.x1.xtrackn.nsg13_hv_nmos[vdss])
let swing[2] = vecmin(v(fp) - @n.x1.xfixedp.nsg13_hv_nmos[vdss])
let swing[3] = vecmin(v(fn) - @n.x1.xfixedn.nsg13_hv_nmos[vdss])
let swing[4] = vecmin(v(outp) - v(fp) - @n.x1.xcascodep.nsg13_hv_nmos[vdss])
let swing[5] = vecmin(v(outn) - v(fn) - @n.x1.xcascoden.nsg13_hv_nmos[vdss])
let swing[6] = vecmin(v(vdd) - v(x1.loadp) - @n.x1.xloadp.nsg13_hv_pmos[vdss])
let swing[7] = vecmin(v(vdd) - v(x1.loadn) - @n.x1.xloadn.nsg13_hv_pmos[vdss])
let swing[8] = vecmin(v(vdd) - v(x1.loadp) - @n.x1.xsplitp.nsg13_hv_pmos[vdss])
let swing[9] = vecmin(v(vdd) - v(x1.loadn) - @n.x1.xsplitn.nsg13_hv_pmos[vdss])
let swing[10] = vecmin(v(x1.loadp) - v(outp) - @n.x1.xloadcasp.nsg13_hv_pmos[vdss])
let swing[11] = vecmin(v(x1.loadn) - v(outn) - @n.x1.xloadcasn.nsg13_hv_pmos[vdss])
let rt_headroom_swing_v = vecmin(swing)
let sense = vector(8)
let sense[0] = vecmin(v(x2.sourcep) - @n.x2.xtailp.nsg13_hv_nmos[vdss])
let sense[1] = vecmin(v(x2.sourcen) - @n.x2.xtailn.nsg13_hv_nmos[vdss])
let sense[2] = vecmin(v(x2.dsense) - v(x2.sourcep) - @n.x2.xsensep.nsg13_hv_nmos[vdss])
let sense[3] = vecmin(v(vcmc) - v(x2.sourcep) - @n.x2.xrefp.nsg13_hv_nmos[vdss])
let sense[4] = vecmin(v(x2.dsense) - v(x2.sourcen) - @n.x2.xsensen.nsg13_hv_nmos[vdss])
let sense[5] = vecmin(v(vcmc) - v(x2.sourcen) - @n.x2.xrefn.nsg13_hv_nmos[vdss])
let sense[6] = vecmin(v(vdd) - v(vcmc) - @n.x2.xmirror.nsg13_hv_pmos[vdss])
let sense[7] = vecmin(v(vdd) - v(x2.tailbias) - @n.x2.xbiassource.nsg13_hv_pmos[vdss])
let cm_headroom_swing_v = vecmin(sense)
meas dc cm_mid find vcm when vdiff=0
meas dc cm_high find vcm when vdiff=0.4
meas dc cm_low find vcm when vdiff=-0.4
let shift = vector(2)
let shift[0] = abs(cm_high - cm_mid)
let shift[1] = abs(cm_low - cm_mid)
let rt_cm_shift_mv = 1000*vecmax(shift)
print rt_vdiff_max_v rt_vcm_swing_mv rt_cm_shift_mv rt_headroom_swing_v cm_headroom_swing_v

* COMMON-MODE LOOP
* Tian probe at VCMC: a voltage run, then a current run, for the ADC capacitor in track and in reset.
let pm = vector(2)
let fc = vector(2)
let lowgain = vector(2)
set pmplot = $curplot
foreach state 0 1
  if $state = 1
    alter cadcp 0
    alter cadcn 0
  end
  alter @iprobe[acmag] = 0
  alter @vprobe[acmag] = 1
  ac dec 20 100 100meg
  let tv = -v(vcmc)/v(vcmcstage)
  set voltageplot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 100 100meg
  let ti = (1 + i(vprobe))/(-i(vprobe))
  let loop = ({$voltageplot}.tv*ti - 1)/({$voltageplot}.tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac cm_crossover_hz when loop_mag=1
  meas ac cm_phase_deg find loop_phase at=cm_crossover_hz
  let {$pmplot}.pm[$state] = 180 + cm_phase_deg
  let {$pmplot}.fc[$state] = cm_crossover_hz/1e3
  let {$pmplot}.lowgain[$state] = 20*log10(loop_mag[0])
end
setplot $pmplot
let rt_pm_cm_track_deg = pm[0]
let rt_pm_cm_reset_deg = pm[1]
let rt_fc_cm_track_khz = fc[0]
let rt_fc_cm_reset_khz = fc[1]
let rt_cm_loop_100hz_db = lowgain[0]
let rt_pm_cm_deg = vecmin(pm)
print rt_cm_loop_100hz_db rt_fc_cm_track_khz rt_fc_cm_reset_khz rt_pm_cm_track_deg rt_pm_cm_reset_deg rt_pm_cm_deg
.endc
.end
