PGA start-up from a 10 ms supply and reference ramp in continuous mode
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0 acn=0 amp=0 freq=1k
.param ramp=1 ramp_time=10m dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 1 1 1 0 10u 0
save v(outp) v(outn) v(vocm)
tran 10u 11m 0 2u
wrdata supply_ramp_wave.txt v(outp) v(outn) v(vocm)
.endc
.end
