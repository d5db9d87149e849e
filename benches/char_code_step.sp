PGA output during a gain change from code 0 to code 31 and back
.include ../circuits/pga.spice
.param code=0 code_after=0 code_time=1 acp=0 acn=0 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0

* BRIDGE INPUT
* 3 mV of DC input gives about 0.34 V out at code 31 and 30 mV at code 0. The sine's offset is
* set as well as the DC value, because the transient's operating point takes the former.
alter vsigp dc = 1.5m
alter vsign dc = -1.5m
alter @vsigp[sin] = [ 1.5m 0 1k ]
alter @vsign[sin] = [ -1.5m 0 1k ]

* CODE 0, 31 AT 20 US, 0 AGAIN AT 520 US
op
let level = v(vdd)
alter @vg4[pwl] = [ 0 0 20u 0 20.1u $&level 520u $&level 520.1u 0 ]
alter @vg3[pwl] = [ 0 0 20u 0 20.1u $&level 520u $&level 520.1u 0 ]
alter @vg2[pwl] = [ 0 0 20u 0 20.1u $&level 520u $&level 520.1u 0 ]
alter @vg1[pwl] = [ 0 0 20u 0 20.1u $&level 520u $&level 520.1u 0 ]
alter @vg0[pwl] = [ 0 0 20u 0 20.1u $&level 520u $&level 520.1u 0 ]

save v(outp) v(outn) v(vocm)
tran 0.5u 1.02m 0 0.5u
wrdata code_step_wave.txt v(outp) v(outn) v(vocm)
.endc
.end
