PGA gain at 100 Hz at codes 0 and 31, for the temperature sweep
.include ../circuits/pga.spice
.param code=0 code_after=0 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
op
let supply = v(vdd)
let gain = vector(2)

* CODE 0, THEN CODE 31
foreach pass 0 1
  let level = op1.supply*$pass
  alter vg4 dc = $&level
  alter vg3 dc = $&level
  alter vg2 dc = $&level
  alter vg1 dc = $&level
  alter vg0 dc = $&level
  ac lin 1 100 100
  let op1.gain[$pass] = db(v(outp) - v(outn))
end

setplot op1
let gain_code0_db = gain[0]
let gain_code31_db = gain[1]
print gain_code0_db gain_code31_db
.endc
.end
