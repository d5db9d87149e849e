cmfb common-mode gain into its own load

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vocm vocm 0 {vdd/2}
Ibp vbp 0 2.5u
XPU vbp vbp vdd vdd sg13_hv_pmos w=12u l=12u ng=1  $ one PU
Ibn 0 vbn 2.5u
XNU vbn vbn 0 0 sg13_hv_nmos w=5u l=25u ng=1     $ one NU

* SENSE INPUTS
Vcm fb 0 dc {vdd/2} ac 1
Vsensep fb fbp 0
Vsensen fb fbn 0

X1 vdd 0 fbp fbn vocm vbp vbn vcmc cmfb

.control
optran 1 1 1 0 10u 0
op
let cm_vcmc_v = v(vcmc)
let cm_idd_ua = -1e6*i(Vdd)
print cm_vcmc_v cm_idd_ua
ac lin 1 100 100
let cm_gain = mag(v(vcmc))
print cm_gain
.endc
.end
