chop_clock block bench

.include ../circuits/chop_clock.spice

.param clk_period=5u clk_duty=0.5 clk_edge=5n chop_on_time=13.7u

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK AND MODE
Vclk clk_src 0 pulse(0 {vdd} 1u {clk_edge} {clk_edge} {clk_duty*clk_period-clk_edge} {clk_period})
Rclk clk_src clk 1k
Vchop chop_src 0 pulse(0 {vdd} {chop_on_time} {clk_edge} {clk_edge} 1 2)
Rchop chop_src chop 1k

X1 vdd 0 clk chop phi1 phi1b phi2 phi2b quad1 quad1b quad2 quad2b chopb chop_clock

* LOADS
Cphi1 phi1 0 0.3p
Cphi1b phi1b 0 0.3p
Cphi2 phi2 0 0.3p
Cphi2b phi2b 0 0.3p
Cquad1 quad1 0 0.05p
Cquad1b quad1b 0 0.05p
Cquad2 quad2 0 0.05p
Cquad2b quad2b 0 0.05p
Cchopb chopb 0 0.05p

* START OF THE OPERATING POINT
* The phase lines close a loop through both non-overlap paths. At -40 C the kit's MOS models
* leave the operating point's source and gmin stepping stuck near 10 mV of supply unless that
* loop starts in the straight phase that the reset forces anyway.
.nodeset v(phi1)={vdd} v(phi2)=0

.control
optran 1 1 1 0 10u 0
set num_threads=1
save vdd chop phi1 phi1b phi2 phi2b quad1 quad1b quad2 quad2b chopb i(Vdd)

* RUNS AT 50, 45 AND 55 % CLK DUTY
* Every measure has its own name, so a missing crossing voids the run instead of leaving an old
* value behind. The gaps are taken over the first four chopping periods after CHOP rises.
setplot const
let duties = vector(3)
let duties[0] = 0.5
let duties[1] = 0.45
let duties[2] = 0.55
let gaps = vector(48)
let leads = vector(48)
let static_error = vector(3)
let duty = vector(3)
let shift = vector(3)
let idd = vector(3)
let phi1_low = vector(3)
let start = 13.7u
let run = 0
while run < 3
  let clk_duty = duties[run]
  alterparam clk_duty = $&clk_duty
  reset
  tran 1n 67u 0 10n
  let supply = v(vdd)[0]
  let half = 0.5*supply

* GAPS AND COMPLEMENT LEADS
  let period = 1
  while period < 5
    let base = 16*run + 4*(period - 1)
    meas tran off1_$&run$&period trig v(phi1) val=$&half fall=$&period td=$&start targ v(phi2) val=$&half rise=$&period td=$&start
    meas tran off2_$&run$&period trig v(phi2) val=$&half fall=$&period td=$&start targ v(phi1) val=$&half rise=$&period td=$&start
    meas tran offb1_$&run$&period trig v(phi1b) val=$&half rise=$&period td=$&start targ v(phi2b) val=$&half fall=$&period td=$&start
    meas tran offb2_$&run$&period trig v(phi2b) val=$&half rise=$&period td=$&start targ v(phi1b) val=$&half fall=$&period td=$&start
    let gaps[base] = off1_$&run$&period
    let gaps[base + 1] = off2_$&run$&period
    let gaps[base + 2] = offb1_$&run$&period
    let gaps[base + 3] = offb2_$&run$&period
    meas tran on1_$&run$&period trig v(phi1) val=$&half rise=$&period td=$&start targ v(phi1b) val=$&half fall=$&period td=$&start
    meas tran end1_$&run$&period trig v(phi1b) val=$&half rise=$&period td=$&start targ v(phi1) val=$&half fall=$&period td=$&start
    meas tran on2_$&run$&period trig v(phi2) val=$&half rise=$&period td=$&start targ v(phi2b) val=$&half fall=$&period td=$&start
    meas tran end2_$&run$&period trig v(phi2b) val=$&half rise=$&period td=$&start targ v(phi2) val=$&half fall=$&period td=$&start
    let leads[base] = on1_$&run$&period
    let leads[base + 1] = end1_$&run$&period
    let leads[base + 2] = on2_$&run$&period
    let leads[base + 3] = end2_$&run$&period
    let period = period + 1
  end

* STATIC STATE WHILE CHOP IS LOW
  meas tran phi1_low_$&run min v(phi1) from=2u to=13.5u
  meas tran phi1b_high_$&run max v(phi1b) from=2u to=13.5u
  meas tran phi2_high_$&run max v(phi2) from=2u to=13.5u
  meas tran phi2b_low_$&run min v(phi2b) from=2u to=13.5u
  meas tran quad1_low_$&run min v(quad1) from=2u to=13.5u
  meas tran quad1b_high_$&run max v(quad1b) from=2u to=13.5u
  meas tran quad2_high_$&run max v(quad2) from=2u to=13.5u
  meas tran quad2b_low_$&run min v(quad2b) from=2u to=13.5u
  meas tran chopb_low_$&run min v(chopb) from=2u to=13.5u
  let high_error = max(max(supply - phi1_low_$&run, supply - phi2b_low_$&run), max(supply - quad1_low_$&run, supply - quad2b_low_$&run))
  let low_error = max(max(phi1b_high_$&run, phi2_high_$&run), max(quad1b_high_$&run, quad2_high_$&run))
  let phi1_low[run] = phi1_low_$&run
  let static_error[run] = max(max(high_error, low_error), supply - chopb_low_$&run)

* DUTY, QUADRATURE SHIFT AND CURRENT
  meas tran rise_a_$&run when v(phi1)=$&half rise=1 td=$&start
  meas tran fall_b_$&run when v(phi1)=$&half fall=2 td=$&start
  meas tran rise_b_$&run when v(phi1)=$&half rise=2 td=$&start
  meas tran quad_rise_$&run when v(quad1)=$&half rise=1 td=$&start
  meas tran idd_$&run avg i(Vdd) from=26u to=66u
  let duty[run] = 100*(fall_b_$&run - rise_a_$&run)/(rise_b_$&run - rise_a_$&run)
  let shift[run] = 100*(quad_rise_$&run - rise_a_$&run)/(rise_b_$&run - rise_a_$&run)
  let idd[run] = -idd_$&run
  let run = run + 1
end

* FIGURES
let nonoverlap_min_ns = vecmin(gaps)*1e9
let nonoverlap_max_ns = vecmax(gaps)*1e9
let phase_lead_min_ns = vecmin(leads)*1e9
let idd_ua = idd[0]*1e6
let duty_pct = duty[1]
let duty_55_pct = duty[2]
let quad_shift_pct = shift[0]
let phi1_static_v = vecmin(phi1_low)
let static_error_v = vecmax(static_error)
print nonoverlap_min_ns nonoverlap_max_ns phase_lead_min_ns idd_ua duty_pct duty_55_pct quad_shift_pct
print phi1_static_v static_error_v
.endc
.end
