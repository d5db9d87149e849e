PGA gain and bandwidth over the 32 codes
.include ../circuits/pga.spice
.param code=0 code_after=0 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

* Each .ac solves its own operating point, so the code levels take the supply from the deck.
.csparam supply={vdd}

.control
optran 0 1 1 0 10u 0
setplot const
let gain_db = vector(32)
let bw_khz = vector(32)

* CODE SWEEP
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($code/16)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let level4 = supply*bit4
  let level3 = supply*bit3
  let level2 = supply*bit2
  let level1 = supply*bit1
  let level0 = supply*bit0
  alter vg4 dc = $&level4
  alter vg3 dc = $&level3
  alter vg2 dc = $&level2
  alter vg1 dc = $&level1
  alter vg0 dc = $&level0
  ac dec 20 10 10meg
  let response = db(v(outp) - v(outn))
  meas ac low find response at=100
  let cut = low - 3
  meas ac corner when response=$&cut fall=1
  let const.gain_db[$code] = low
  let const.bw_khz[$code] = corner/1e3
  destroy
end

* FIGURES
setplot const
let steps = gain_db[1,31] - gain_db[0,30]
let top_db = gain_db[31]
let span_db = gain_db[31] - gain_db[0]
let min_step_db = minimum(steps)
let bw_min_khz = minimum(bw_khz)
print top_db span_db min_step_db bw_min_khz
.endc
.end
