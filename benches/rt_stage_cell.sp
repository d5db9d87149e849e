rt_stage transimpedance and output capacitance

* SUPPLIES
Vdd vdd 0 {vdd}
Vocm vocm 0 {vdd/2}

* BIAS LINES
Ibp vbp 0 2.5u
XBIASP vbp vbp vdd vdd sg13_hv_pmos w=12u l=12u ng=1
Ibn vdd vbn 2.5u
XBIASN vbn vbn 0 0 sg13_hv_nmos w=5u l=25u ng=1
Icp vcp 0 2.5u
XBIASCP vcp vcp vdd vdd sg13_hv_pmos w=3u l=12u ng=1   $ quarter-width PU diode
Icn vdd vcn 2.5u
XBIASCN vcn vcn 0 0 sg13_hv_nmos w=1.5u l=25u ng=1    $ narrow NU diode

* INPUT CURRENTS
* The pair and Mmain currents come from ideal sources, and the replica from its own 10 uA.
Iinp vdd fp 23.75u
Iinn vdd fn 23.75u
Irep vdd rep 10u
Isig fn fp dc 0 ac 1

* COMMON-MODE CONTROL
* An ideal loop holds the output common mode at VOCM, because cmfb is not in this bench.
Bcm vcmc 0 v = v(vdd) - 1.1 + 100*((v(outp) + v(outn))/2 - v(vocm))

X1 vdd 0 fp fn outp outn rep vcmc vbp vbn vcp vcn vdd 0 0 vdd rt_stage   $ choppers held straight

.control
optran 1 1 1 0 10u 0
op
let rt_cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
print rt_cm_error_mv
ac dec 10 10 10meg
let zdiff = mag(v(outp) - v(outn))
meas ac z_low find zdiff at=10
meas ac z_high find zdiff at=1meg
let rt_zdiff_mohm = z_low/1e6
let rt_cdiff_pf = 1e12/(2*pi*1e6*z_high)
print rt_zdiff_mohm rt_cdiff_pf
.endc
.end
