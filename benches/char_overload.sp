PGA recovery from a tenfold input overload at code 31
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
save v(outp) v(outn)

* OVERLOAD INPUT
* Ten times the DC input that gives 0.4 V out, the peak of 0.8 Vpp, from 20 us to 520 us.
ac lin 1 100 100
let gain = mag(v(outp) - v(outn))
let half_input = 10*0.2/gain
let minus_half = -half_input
alter @vsigp[pwl] = [ 0 0 20u 0 20.1u $&half_input 520u $&half_input 520.1u 0 ]
alter @vsign[pwl] = [ 0 0 20u 0 20.1u $&minus_half 520u $&minus_half 520.1u 0 ]
let overload_mv = 2e3*half_input
print overload_mv

tran 0.5u 1.02m 0 0.5u
let difference = v(outp) - v(outn)
wrdata overload_wave.txt difference
.endc
.end
