PGA with CHOP high and CLK held in each level, on mismatch samples: offset with the ripple loop in reset
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=0 clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0

* CLK HELD LOW, THEN HIGH
* A CLK that shows one level only leaves one timer of the missing-edge detector drained, so the clock
* holds its reset and the ripple loop's integrator shorted. A sweep of 1 mV on either side of the
* balanced bridge gives the output at zero input and the gain, from one operating point and two
* continuation steps.
dc vsigp -1m 1m 1m
let output = v(outp) - v(outn)
let held_low_mv = 1e3*output[1]/((output[2] - output[0])/2m)
let reset_low = v(xdut.xcore.reset)[1]
let supply = v(vdd)[1]
alter vclk dc = dc1.supply
dc vsigp -1m 1m 1m
let output = v(outp) - v(outn)
let held_high_mv = 1e3*output[1]/((output[2] - output[0])/2m)
let reset_high = v(xdut.xcore.reset)[1]
let held_offset_mv = max(abs(dc1.held_low_mv), abs(held_high_mv))
let held_reset_v = min(dc1.reset_low, reset_high)
print held_offset_mv held_reset_v
.endc
.end
