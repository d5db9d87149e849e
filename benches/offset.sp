PGA input offset at code 31, one mismatch sample
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
* The .ac keeps its operating point as a plot of its own, so one operating point serves both.
option keepopinfo
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))
let output_offset = op1.v(outp) - op1.v(outn)
let vos_mv = 1e3*output_offset/gain
print vos_mv
.endc
.end
