PGA differential frequency response from 10 Hz to 10 MHz at codes 0, 15 and 31
.include ../circuits/pga.spice
.param code=0 code_after=0 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
op
let supply = v(vdd)

* CODES 0, 15 AND 31
foreach code 0 15 31
  let bit4 = floor($code/16)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let level4 = op1.supply*bit4
  let level3 = op1.supply*bit3
  let level2 = op1.supply*bit2
  let level1 = op1.supply*bit1
  let level0 = op1.supply*bit0
  alter vg4 dc = $&level4
  alter vg3 dc = $&level3
  alter vg2 dc = $&level2
  alter vg1 dc = $&level1
  alter vg0 dc = $&level0
  ac dec 50 10 10meg
  let gain_code{$code}_db = db(v(outp) - v(outn))
  set plot_code{$code} = "$curplot"
end

* RESPONSE FILE
* wrdata gives each vector its own frequency column, so the file holds three pairs of columns.
wrdata response.txt {$plot_code0}.gain_code0_db {$plot_code15}.gain_code15_db {$plot_code31}.gain_code31_db
.endc
.end
