Chopper clock with its phase loads, CHOP rising, CLK stopped in each level, and a supply ramp with CHOP high
.include ../circuits/chop_clock.spice
.param duty=0.45 ramp=0 stop_high=71.5u stop_low=129.5u stop_length=50u

* SUPPLY AND BIAS
* The sinks of the missing-edge detector mirror an NU of gain_bias, 2.5 uA in a 5 um by 25 um diode.
Vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 20u {vdd})
Ibias vdd vbn 2.5u
Xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=25u ng=1

* CLOCK AND MODE
* CLK comes through 1 kohm with 20 ns edges into 0.5 pF of pin, as on the amplifier's board. It is
* held high for 50 us from the middle of a high level and low for 50 us from the middle of a low
* level, so no runt edge is made.
Vpulse pulse 0 pulse(0 {vdd} 1.25u 20n 20n {duty*5u-20n} 5u)
Vrun run_ctl 0 pwl(0 1 {stop_high} 1 {stop_high+1n} 0 {stop_high+stop_length} 0 {stop_high+stop_length+1n} 1
+ {stop_low} 1 {stop_low+1n} 0 {stop_low+stop_length} 0 {stop_low+stop_length+1n} 1)
Vhold hold_ctl 0 pwl(0 1 {stop_low} 1 {stop_low+1n} 0)
Bclk clk_src 0 v=v(pulse)*v(run_ctl) + {vdd}*v(hold_ctl)*(1 - v(run_ctl))
Rclk clk_src clk 1k
Cclk clk 0 0.5p
Vchop chop_src 0 dc 0 pwl(0 {vdd*ramp} 12u {vdd*ramp} 12.1u {vdd})
Rchop chop_src chop 1k
Cchop chop 0 0.5p

X1 vdd 0 clk chop vbn phi1 phi1b phi2 phi2b reset run chop_clock

* LOADS
* Each phase line carries the gates of four choppers and its wire, about 0.3 pF, and RESET and RUN
* reach the ripple loop's switches.
Cphi1 phi1 0 0.3p
Cphi1b phi1b 0 0.3p
Cphi2 phi2 0 0.3p
Cphi2b phi2b 0 0.3p
Creset reset 0 30f
Crun run 0 30f

.control
optran 1 1 1 0 10u 0
save phi1 phi2 reset clk i(vdd)
tran 1n 200u 0 50n
let half = v(phi1)[0]/2

* STRAIGHT PHASE BEFORE CHOP
meas tran straight_min min v(phi1) from=1u to=11u
meas tran crossed_max max v(phi2) from=1u to=11u
let static_v = straight_min - crossed_max

* GAPS
* Each gap runs from one phase's fall to the other's rise, both through half the supply. The first
* edge after CHOP rises must be PHI1 falling, so the gaps are paired in that order.
meas tran gap_a1 trig v(phi1) val=half fall=1 targ v(phi2) val=half rise=1
meas tran gap_b1 trig v(phi2) val=half fall=1 targ v(phi1) val=half rise=1
meas tran gap_a2 trig v(phi1) val=half fall=2 targ v(phi2) val=half rise=2
meas tran gap_b2 trig v(phi2) val=half fall=2 targ v(phi1) val=half rise=2
let gaps = vector(4)
let gaps[0] = gap_a1
let gaps[1] = gap_b1
let gaps[2] = gap_a2
let gaps[3] = gap_b2
let nonoverlap_min_ns = 1e9*vecmin(gaps)
let nonoverlap_max_ns = 1e9*vecmax(gaps)

* PHASE BALANCE AND CURRENT
* The divider makes both phases one CLK period long, whatever CLK's duty.
meas tran straight_time trig v(phi1) val=half rise=1 targ v(phi1) val=half fall=2
meas tran period trig v(phi1) val=half rise=1 targ v(phi1) val=half rise=2
let balance_pct = 100*(straight_time + gap_a2)/period
meas tran charge integ i(vdd) from=27u to=67u
let idd_ua = -1e6*charge/40u

* CLK STOPPED
* RESET must rise a few CLK periods after the last edge, and chopping must restart with PHI1 falling
* first, one gap before PHI2 rises. The 15th rise and the 16th fall are the last edges before the stops.
meas tran last_high when v(clk)=half rise=15
meas tran reset_high when v(reset)=half rise=1
meas tran last_low when v(clk)=half fall=16
meas tran reset_low when v(reset)=half rise=2
let missing_high_us = 1e6*(reset_high - last_high)
let missing_low_us = 1e6*(reset_low - last_low)
let missing_min_us = min(missing_high_us, missing_low_us)
let missing_max_us = max(missing_high_us, missing_low_us)
meas tran restart_high_fall when v(phi1)=half fall=1 td=121.5u
meas tran restart_high_rise when v(phi2)=half rise=1 td=121.5u
meas tran restart_low_fall when v(phi1)=half fall=1 td=179.5u
meas tran restart_low_rise when v(phi2)=half rise=1 td=179.5u
let restart_gaps = vector(2)
let restart_gaps[0] = restart_high_rise - restart_high_fall
let restart_gaps[1] = restart_low_rise - restart_low_fall
let restart_gap_min_ns = 1e9*vecmin(restart_gaps)
let restart_gap_max_ns = 1e9*vecmax(restart_gaps)
print nonoverlap_min_ns nonoverlap_max_ns balance_pct idd_ua static_v
print missing_high_us missing_low_us missing_min_us missing_max_us restart_gap_min_ns restart_gap_max_ns

* SUPPLY RAMP WITH CHOP HIGH
* CHOP follows the supply up from zero, and every level is taken against half the supply of the
* moment. Once PHI1 has woken high, it must fall first and PHI2 rise one gap later, which is longer
* while the supply is still near 1 V.
alterparam ramp=1
reset
save phi1 phi2 vdd
tran 1n 50u 0 50n
let supply_half = v(vdd)/2
meas tran ramp_wake when v(phi1)=supply_half rise=1
meas tran ramp_fall when v(phi1)=supply_half fall=1 td=ramp_wake
meas tran ramp_rise when v(phi2)=supply_half rise=1 td=ramp_wake
let ramp_gap_ns = 1e9*(ramp_rise - ramp_fall)
print ramp_gap_ns
.endc
.end
