Chopper clock with its phase loads, CLK at 45/55 after CHOP rises
.include ../circuits/chop_clock.spice

* SUPPLY, CLOCK AND MODE
* CLK and CHOP come through 1 kohm with 20 ns edges into 0.5 pF of pin, as on the amplifier's board.
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 1.25u 20n 20n {0.45*5u-20n} 5u)
Rclk clk_src clk 1k
Cclk clk 0 0.5p
Vchop chop_src 0 pwl(0 0 12u 0 12.1u {vdd})
Rchop chop_src chop 1k
Cchop chop 0 0.5p

X1 vdd 0 clk chop phi1 phi1b phi2 phi2b chopb chop_clock

* LOADS
* Each phase line carries the gates of four choppers and its wire, about 0.3 pF.
Cphi1 phi1 0 0.3p
Cphi1b phi1b 0 0.3p
Cphi2 phi2 0 0.3p
Cphi2b phi2b 0 0.3p
Cchopb chopb 0 0.05p

.control
optran 1 1 1 0 10u 0
option trtol=50 chgtol=1e-16
save phi1 phi2 i(vdd)
tran 1n 67u 0 10n
let half = v(phi1)[0]/2

* STATIC STRAIGHT PHASE
meas tran straight_min min v(phi1) from=1u to=11u
meas tran crossed_max max v(phi2) from=1u to=11u

* GAPS OVER FOUR CHOPPING PERIODS
* Each gap runs from one phase's fall to the other's rise, both through half the supply.
meas tran gap_a1 trig v(phi1) val=half fall=1 targ v(phi2) val=half rise=1
meas tran gap_b1 trig v(phi2) val=half fall=1 targ v(phi1) val=half rise=1
meas tran gap_a2 trig v(phi1) val=half fall=2 targ v(phi2) val=half rise=2
meas tran gap_b2 trig v(phi2) val=half fall=2 targ v(phi1) val=half rise=2
meas tran gap_a3 trig v(phi1) val=half fall=3 targ v(phi2) val=half rise=3
meas tran gap_b3 trig v(phi2) val=half fall=3 targ v(phi1) val=half rise=3
meas tran gap_a4 trig v(phi1) val=half fall=4 targ v(phi2) val=half rise=4
meas tran gap_b4 trig v(phi2) val=half fall=4 targ v(phi1) val=half rise=4
let gaps = vector(8)
let gaps[0] = gap_a1
let gaps[1] = gap_b1
let gaps[2] = gap_a2
let gaps[3] = gap_b2
let gaps[4] = gap_a3
let gaps[5] = gap_b3
let gaps[6] = gap_a4
let gaps[7] = gap_b4
let nonoverlap_min_ns = 1e9*vecmin(gaps)
let nonoverlap_max_ns = 1e9*vecmax(gaps)

* PHASE BALANCE AND CURRENT
* The divider makes both phases one CLK period long, whatever CLK's duty.
meas tran straight_time trig v(phi1) val=half rise=2 targ v(phi1) val=half fall=3
meas tran period trig v(phi1) val=half rise=2 targ v(phi1) val=half rise=3
let balance_pct = 100*(straight_time + gap_a3)/period
meas tran charge integ i(vdd) from=27u to=67u
let idd_ua = -1e6*charge/40u
let static_v = straight_min - crossed_max
print nonoverlap_min_ns nonoverlap_max_ns balance_pct idd_ua static_v
.endc
.end
