gm_in transconductance at the code 31 tail current

* SUPPLY AND TAIL BIAS
* One BU diode at 3.33 uA sets VTAIL, so the 12 BU tail carries the 40 uA of code 31.
Vdd vdd 0 {vdd}
Itail vtail 0 3.333u
XBU vtail vtail vdd vdd sg13_hv_pmos w=10u l=10u ng=1

* INPUTS AND FOLD NODES
Vinp inp 0 dc {vdd/2} ac 0.5
Vinn inn 0 dc {vdd/2} ac 0.5 180
Vfp fp 0 0.7
Vfn fn 0 0.7
Vrep rep 0 1.1

X1 vdd 0 inp inn vtail fp fn rep gm_in

.control
optran 1 1 1 0 10u 0
op
let gm_in_tail_ua = 1e6*(i(Vfp) + i(Vfn))
let gm_in_rep_ua = 1e6*i(Vrep)
print gm_in_tail_ua gm_in_rep_ua
ac lin 1 100 100
let gm_in_us = 1e6*mag(i(Vfn) - i(Vfp))
print gm_in_us
.endc
.end
