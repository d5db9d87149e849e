Model comparison run of the whole amplifier gain over the 32 codes
.include setup.inc
.include pga.spice
.param code=0 code_after=0 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 1 1 1 0 10u 0
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* CODE SWEEP
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level4 = $supply*floor($code/16)
  let level3 = $supply*(floor($code/8) - 2*floor($code/16))
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level0 = $supply*($code - 2*floor($code/2))
  alter vg4 dc = $&level4
  alter vg3 dc = $&level3
  alter vg2 dc = $&level2
  alter vg1 dc = $&level1
  alter vg0 dc = $&level0
  ac lin 1 100 100
  let gain = db(v(outp) - v(outn))
  echo "data amplifier $code $&gain"
  destroy all
end
.endc
.end
