PGA distortion in chopped mode at code 31, 2 kHz, 0.8 Vpp differential output
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=2k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=5u clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0

save v(outp) v(outn)

* INPUT FOR 0.8 VPP OUT
* Set from the continuous gain, since CHOP is low at the operating point.
ac lin 1 2k 2k
let gain = mag(v(outp) - v(outn))
let half_input = 0.2/gain
alter @vsigp[sin] = [ 0 $&half_input 2k ]
let minus_half = -half_input
alter @vsign[sin] = [ 0 $&minus_half 2k ]

* SETTLING, THEN ONE ANALYSED PERIOD
* The signal is 2 kHz, so that one period fits a short chopped run and harmonics 2 to 10 stay
* inside the bandwidth.
tran 0.1u 0.65m 0 0.2u
let difference = v(outp) - v(outn)
wrdata thd_wave.txt difference
.endc
.end
