PGA in chopped mode through a supply dip to 1.8 V for 50 us
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0 acn=0 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=100u dip_level=1.8 adc_track=1 adc_clocked=0 chop=1 chop_delay=5u clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
save v(outp) v(outn) v(vocm) v(chop)
tran 0.1u 0.3m 0 0.2u
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vocm)
wrdata chop_dip_wave.txt output common v(chop)
.endc
.end
