PGA output kick from the clocked ADC sampling capacitor at code 31 with 0.4 V of DC output
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=1 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
save v(outp) v(outn) v(adc_p) v(adc_n)

* BRIDGE INPUT FOR 0.4 V OUT
* The sine's offset is set as well as the DC value, because the transient's operating point
* takes the former.
ac lin 1 100 100
let gain = mag(v(outp) - v(outn))
let half_input = 0.2/gain
let minus_half = -half_input
alter vsigp dc = $&half_input
alter vsign dc = $&minus_half
alter @vsigp[sin] = [ $&half_input 0 1k ]
alter @vsign[sin] = [ $&minus_half 0 1k ]
let kick_input_mv = 2e3*half_input
print kick_input_mv

* SIX ADC PERIODS
* The capacitor tracks from the operating point in the first period, so the kicks come at 50 us and
* after. The 10 ns step resolves the dip, whose charge sharing through the 1 kohm switch lasts a few ns.
tran 10n 300u 0 10n
let output = v(outp) - v(outn)
let sampled = v(adc_p) - v(adc_n)
wrdata adc_kick_wave.txt output sampled
.endc
.end
