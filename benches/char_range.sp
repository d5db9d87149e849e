PGA linear output range from a DC sweep of the differential input, codes 0 and 31
.include ../circuits/pga.spice
.param code=0 code_after=0 code_time=1 acp=0 acn=0 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

* DIFFERENTIAL SWEEP SOURCE
* Vsweep drives the inputs in antiphase through two controlled sources in series with the bridge
* arms, so the input common mode stays where the bridge puts it.
Vsweep sweep 0 dc 0 ac 1
Esweepp INPS INP sweep 0 0.5
Esweepn INNS INN sweep 0 -0.5

Xdut VDD 0 INPS INNS OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
op
let supply = v(vdd)

* CODE 0, THEN CODE 31
* Each sweep spans the input that would ideally give 1.2 VDD of differential output either way,
* well past the output's saturation, in 800 steps.
foreach code 0 31
  let level = op1.supply*floor($code/31)
  alter vg4 dc = $&level
  alter vg3 dc = $&level
  alter vg2 dc = $&level
  alter vg1 dc = $&level
  alter vg0 dc = $&level
  ac lin 1 100 100
  let gain = mag(v(outp) - v(outn))
  let limit = 1.2*op1.supply/gain
  let start = -limit
  let step = limit/400
  dc vsweep $&start $&limit $&step
  let difference = v(outp) - v(outn)
  wrdata range_code{$code}.txt difference
end
.endc
.end
