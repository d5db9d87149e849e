PGA in chopped mode with CLK stopped for 2 ms, high and then low, on one mismatch sample
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=5u clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=32.5u clk_stop_length=2m clk_stop_level=1
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
save v(outp) v(outn) v(vocm) v(chop)

* GAIN
* CHOP is low at the operating point, so this is the continuous gain.
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))

* CLK HELD HIGH, THEN LOW
* Each stop starts in the middle of a CLK level of its own value, 27.5 us after CHOP rises, and
* lasts 2 ms. The offset is the output's mean over the stop's last half millisecond, by then long
* after the missing-edge detector has reset the ripple loop.
tran 0.1u 2.2m 0 0.5u
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vocm)
meas tran held_high_area integ output from=1.53m to=2.03m
wrdata chop_stop_high.txt output common v(chop)
alterparam clk_stop=35u
alterparam clk_stop_level=0
reset
tran 0.1u 2.2m 0 0.5u
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vocm)
meas tran held_low_area integ output from=1.535m to=2.035m
wrdata chop_stop_low.txt output common v(chop)
let held_high_mv = 1e3*tran1.held_high_area/0.5m/ac1.gain
let held_low_mv = 1e3*held_low_area/0.5m/ac1.gain
let stop_offset_mv = max(abs(held_high_mv), abs(held_low_mv))
print held_high_mv held_low_mv stop_offset_mv
.endc
.end
