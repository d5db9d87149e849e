PGA supply rejection at 50 Hz and 1 kHz, codes 0 and 31, referred to the input
.include ../circuits/pga.spice
.param code=0 code_after=0 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
op
let supply = v(vdd)
let rejection = vector(4)
let case = 0

* CODE 0, THEN CODE 31, EACH AT 50 HZ AND 1 KHZ
* Only the amplifier's VDD pin carries the ripple. The bridge excitation, VOCM and the gain bits
* have sources of their own.
foreach pass 0 1
  let level = op1.supply*$pass
  alter vg4 dc = $&level
  alter vg3 dc = $&level
  alter vg2 dc = $&level
  alter vg1 dc = $&level
  alter vg0 dc = $&level
  foreach frequency 50 1k
    alter @vdd[acmag] = 0
    alter @vsigp[acmag] = 0.5
    alter @vsign[acmag] = -0.5
    ac lin 1 $frequency $frequency
    let differential_gain = mag(v(outp) - v(outn))
    set first = "$curplot"
    alter @vdd[acmag] = 1
    alter @vsigp[acmag] = 0
    alter @vsign[acmag] = 0
    ac lin 1 $frequency $frequency
    let supply_gain = mag(v(outp) - v(outn))
    let index = op1.case
    let op1.rejection[index] = db({$first}.differential_gain/supply_gain)
    let op1.case = op1.case + 1
  end
end

setplot op1
let psrr_code0_50hz_db = rejection[0]
let psrr_code0_1khz_db = rejection[1]
let psrr_code31_50hz_db = rejection[2]
let psrr_code31_1khz_db = rejection[3]
let psrr_db = vecmin(rejection)
print psrr_code0_50hz_db psrr_code0_1khz_db psrr_code31_50hz_db psrr_code31_1khz_db psrr_db
.endc
.end
