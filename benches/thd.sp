PGA distortion at code 31, 100 Hz, 0.8 Vpp differential output
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=100
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

* The ADC stays in track. Its kicks come at 20 kHz, far from harmonics 2 to 10, while its edges took
* five sixths of the record's time steps; char_adc_kick covers the kick itself.

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
save v(outp) v(outn)

* INPUT FOR 0.8 VPP OUT
ac lin 1 100 100
let gain = mag(v(outp) - v(outn))
let half_input = 0.2/gain
alter @vsigp[sin] = [ 0 $&half_input 100 ]
let minus_half = -half_input
alter @vsign[sin] = [ 0 $&minus_half 100 ]

* SETTLING, THEN ONE ANALYSED PERIOD
tran 2u 12m 0 4u
let difference = v(outp) - v(outn)
wrdata thd_wave.txt difference
.endc
.end
