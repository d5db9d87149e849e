PGA ripple loop's step response after CHOP rises, at codes 31 and 0
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0 acn=0 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=5u clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0

save v(xdut.xcore.xripple.integrator)

* STEP RESPONSES
* The integrator starts from VSS when CHOP rises. Its overshoot past the mean of the last 50 us is
* the loop's damping, a third of a period's ripple included.
foreach level 31 0
  alterparam code = $level
  alterparam code_after = $level
  reset
  tran 0.1u 0.2m 0 0.2u
  meas tran peak max v(xdut.xcore.xripple.integrator) from=5u to=0.2m
  meas tran final avg v(xdut.xcore.xripple.integrator) from=0.15m to=0.2m
  let overshoot = 100*(peak - final)/final
end
let overshoot_top_pct = tran1.overshoot
let overshoot_bottom_pct = tran2.overshoot
let overshoot_pct = max(overshoot_top_pct, overshoot_bottom_pct)
print overshoot_top_pct overshoot_bottom_pct overshoot_pct
.endc
.end
