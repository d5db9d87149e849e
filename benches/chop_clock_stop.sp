PGA in chopped mode with CLK stopped for 2 ms, high and then low
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=5u clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=32.5u clk_stop_length=2m clk_stop_level=1
.include environment.inc

* BURSTS AFTER THE STOP
* The board's bursts of time points start on the first CLK edge of a run and drift through the CLK
* period, and chopped runs go to the end with them (benches/environment.inc). A held CLK needs none,
* and over 2 ms they would be nine tenths of the run's time steps, so the control section ends them
* 100 us in, long after the missing-edge reset. A second set starts on the last CLK rising edge
* before CLK returns, so that the restart meets them as the start of a run does.
.param steps_restart={0.25/clk_freq + floor((clk_stop + clk_stop_length - 0.25/clk_freq)*clk_freq)/clk_freq}
Vsteps_restart steps_restart 0 dc 0 pwl(0n 0 2n 1 4n 0 6n 1 8n 0 10n 1 12n 0 14n 1 16n 0 18n 1 20n 0 22n 1 24n 0 26n 1 28n 0 30n 1 32n 0 34n 1 36n 0 38n 1 40n 0 42n 1 44n 0 46n 1 48n 0 50n 1 52n 0 54n 1 56n 0 58n 1 60n 0 {clk_duty/clk_freq+0n} 0 {clk_duty/clk_freq+2n} 1 {clk_duty/clk_freq+4n} 0 {clk_duty/clk_freq+6n} 1 {clk_duty/clk_freq+8n} 0 {clk_duty/clk_freq+10n} 1 {clk_duty/clk_freq+12n} 0 {clk_duty/clk_freq+14n} 1 {clk_duty/clk_freq+16n} 0 {clk_duty/clk_freq+18n} 1 {clk_duty/clk_freq+20n} 0 {clk_duty/clk_freq+22n} 1 {clk_duty/clk_freq+24n} 0 {clk_duty/clk_freq+26n} 1 {clk_duty/clk_freq+28n} 0 {clk_duty/clk_freq+30n} 1 {clk_duty/clk_freq+32n} 0 {clk_duty/clk_freq+34n} 1 {clk_duty/clk_freq+36n} 0 {clk_duty/clk_freq+38n} 1 {clk_duty/clk_freq+40n} 0 {clk_duty/clk_freq+42n} 1 {clk_duty/clk_freq+44n} 0 {clk_duty/clk_freq+46n} 1 {clk_duty/clk_freq+48n} 0 {clk_duty/clk_freq+50n} 1 {clk_duty/clk_freq+52n} 0 {clk_duty/clk_freq+54n} 1 {clk_duty/clk_freq+56n} 0 {clk_duty/clk_freq+58n} 1 {clk_duty/clk_freq+60n} 0 {0.999/clk_freq} 0) td={steps_restart} r=0
Rsteps_restart steps_restart 0 1meg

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
* after the missing-edge detector has reset the ripple loop. Each run ends 167.5 us after CLK returns.
stop when time > 100u
tran 0.1u 2.2m 0 0.5u
delete all
alter @vsteps[pwl] = [ 0 0 1 0 ]
resume
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vocm)
meas tran held_high_area integ output from=1.53m to=2.03m
wrdata chop_stop_high.txt output common v(chop)
alterparam clk_stop=35u
alterparam clk_stop_level=0
reset
stop when time > 100u
tran 0.1u 2.2m 0 0.5u
delete all
alter @vsteps[pwl] = [ 0 0 1 0 ]
resume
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
