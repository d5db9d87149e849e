pga_core closed-loop gain with bias from the bench

* SUPPLIES
Vdd vdd 0 {vdd}
Vocm vocm 0 {vdd/2}

* BIAS LINES
* A BU diode at 3.33 uA makes VTAIL for the 40 uA tail of code 31.
Itail vtail 0 3.333u
XBU vtail vtail vdd vdd sg13_hv_pmos w=10u l=10u ng=1
Ibp vbp 0 2.5u
XBIASP vbp vbp vdd vdd sg13_hv_pmos w=12u l=12u ng=1
Ibn vdd vbn 2.5u
XBIASN vbn vbn 0 0 sg13_hv_nmos w=5u l=25u ng=1
Icp vcp 0 2.5u
XBIASCP vcp vcp vdd vdd sg13_hv_pmos w=3u l=12u ng=1   $ quarter-width PU diode
Icn vdd vcn 2.5u
XBIASCN vcn vcn 0 0 sg13_hv_nmos w=1.5u l=25u ng=1    $ narrow NU diode

* INPUT AND LOAD
Vinp inp 0 dc {vdd/2} ac 0.5
Vinn inn 0 dc {vdd/2} ac 0.5 180
Cloadp outp 0 10p
Cloadn outn 0 10p

X1 vdd 0 inp inn outp outn outp outn outp outn fp fn vocm vtail vbp vbn vcp vcn vdd 0 0 vdd pga_core   $ choppers held straight

.control
optran 1 1 1 0 10u 0
op
let core_offset_mv = 1000*(v(outp) - v(outn))
let core_cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
print core_offset_mv core_cm_error_mv
ac dec 10 10 10meg
let response = db(v(outp) - v(outn))
meas ac core_gain_db find response at=100
let cut = core_gain_db - 3
meas ac corner when response=cut fall=1
let core_bw_khz = corner/1e3
print core_gain_db core_bw_khz
.endc
.end
