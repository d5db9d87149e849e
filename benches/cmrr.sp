PGA common-mode rejection at 50 Hz, codes 0 and 31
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
let rejection = vector(2)
let differential_gain = vector(2)

* CODE 0, THEN CODE 31
foreach pass 0 1
  let level = supply*$pass
  alter vg4 dc = $&level
  alter vg3 dc = $&level
  alter vg2 dc = $&level
  alter vg1 dc = $&level
  alter vg0 dc = $&level
  alter @vsigp[acmag] = 0.5
  alter @vsign[acmag] = -0.5
  ac lin 1 50 50
  let const.differential_gain[$pass] = mag(v(outp) - v(outn))
  alter @vsigp[acmag] = 1
  alter @vsign[acmag] = 1
  ac lin 1 50 50
  let common_gain = mag(v(outp) - v(outn))
  let const.rejection[$pass] = db(const.differential_gain[$pass]/common_gain)
end

setplot const
let cmrr_db = minimum(rejection)
print cmrr_db
.endc
.end
