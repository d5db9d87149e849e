PGA with CHOP high and CLK held in each level, on mismatch samples: offset with the ripple loop in reset
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=0 clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 1 1 1 0 10u 0

* CLK HELD LOW, THEN HIGH
* A CLK that shows one level only leaves one timer of the missing-edge detector drained, so the clock
* holds its reset and the ripple loop's integrator shorted. The operating point is that state.
op
let supply = v(vdd)
let held_low_out = v(outp) - v(outn)
let reset_low = v(xdut.xcore.reset)
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))
alter vclk dc = op1.supply
op
let held_high_out = v(outp) - v(outn)
let reset_high = v(xdut.xcore.reset)
let held_low_mv = 1e3*op1.held_low_out/ac1.gain
let held_high_mv = 1e3*held_high_out/ac1.gain
let held_offset_mv = max(abs(held_low_mv), abs(held_high_mv))
let held_reset_v = min(op1.reset_low, reset_high)
print held_low_mv held_high_mv held_offset_mv held_reset_v
.endc
.end
