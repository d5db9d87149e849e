gain_bias and gm_in block test

.param code=31

* SUPPLIES AND REFERENCE
Vddb vddb 0 {vdd}
Vdd vdd 0 {vdd}
Iref iref 0 5u
Rref iref 0 100meg

* GAIN BITS
Vg4 g4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vg3 g3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vg2 g2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vg1 g1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vg0 g0s 0 {vdd*(code-2*floor(code/2))}
Rg4 g4s g4 1k
Rg3 g3s g3 1k
Rg2 g2s g2 1k
Rg1 g1s g1 1k
Rg0 g0s g0 1k

* INPUTS AND FOLD NODES
Vinp inp 0 dc {vdd/2} ac 0.5
Vinn inn 0 dc {vdd/2} ac 0.5 180
Vfp fp 0 0.55
Vfn fn 0 0.55
Vrep rep 0 1.1

* BLOCKS
Xbias vddb 0 iref g4 g3 g2 g1 g0 vtail vbp vbn vcp vcn gain_bias
Xgm vdd 0 inp inn vtail fp fn rep gm_in

* BIAS LINE LOADS
XTPU tpu vbp vdd vdd sg13_hv_pmos w=12u l=12u ng=1
Vtpu tpu 0 1.65
XTNU tnu vbn 0 0 sg13_hv_nmos w=5u l=25u ng=1
Vtnu tnu 0 1.65
XTPCU tpcs vbp vdd vdd sg13_hv_pmos w=12u l=12u ng=1
XTPC tpcd vcp tpcs vdd sg13_hv_pmos w=10u l=1u ng=1
Vtpc tpcd 0 1.65
XTNCU tncs vbn 0 0 sg13_hv_nmos w=5u l=25u ng=1
XTNC tncd vcn tncs 0 sg13_hv_nmos w=5u l=1u ng=1
Vtnc tncd 0 1.65

.control
optran 1 1 1 0 10u 0

* SWEEP OF THE 32 CODES
setplot const
let tail = vector(32)
let gm = vector(32)
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let tail[code] = i(Vfp) + i(Vfn)
  ac lin 1 10 10
  let gm[code] = mag(i(Vfn) - i(Vfp))
  let code = code + 1
end

* GAIN LAW
let bias_tail31_ua = 1e6*tail[31]
let bias_tail0_ua = 1e6*tail[0]
let bias_gm31_us = 1e6*gm[31]
let bias_span_db = 20*log10(gm[31]/gm[0])
let steps = 20*log10(gm[1,31]/gm[0,30])
let bias_min_step_db = vecmin(steps)
print bias_tail31_ua bias_tail0_ua bias_gm31_us bias_span_db bias_min_step_db

* BIAS LINES AT CODE 31
op
let bias_rep31_ua = 1e6*i(Vrep)
let bias_pu_ua = 1e6*i(Vtpu)
let bias_nu_ua = -1e6*i(Vtnu)
let bias_vcp_margin_v = v(vdd) - v(tpcs) - @n.xtpcu.nsg13_hv_pmos[vdss]
let bias_vcn_margin_v = v(tncs) - @n.xtncu.nsg13_hv_nmos[vdss]
let bias_idd_ua = -1e6*i(Vddb)
print bias_rep31_ua bias_pu_ua bias_nu_ua bias_vcp_margin_v bias_vcn_margin_v bias_idd_ua
.endc

.end
