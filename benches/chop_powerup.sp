PGA start-up in chopped mode, with VDD and IREF ramping from 0 in 100 us and CLK running
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0 acn=0 amp=0 freq=1k
.param ramp=1 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=0 clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 1 1 1 0 10u 0

save v(outp) v(outn) v(vocm) v(chop)

* RAMP AND SETTLING
* A 0.2 us step across the clock logic's wake-up stopped the run at ff_cold, 24 us into the ramp.
tran 0.1u 0.35m 0 0.1u
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vocm)
wrdata chop_settle.txt output common v(chop)
.endc
.end
