PGA input-referred noise spectrum at code 31 from 0.1 Hz to 100 kHz
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=1 acn=0 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
noise v(outp,outn) vsigp dec 20 0.1 100k
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
