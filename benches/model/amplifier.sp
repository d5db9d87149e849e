Model comparison run of the whole amplifier gain over the 32 codes
.include setup.inc
.include pga.spice
.param code=0 code_after=0 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

* CODE DECODER
* One source steps through the codes, and five behavioural sources hold the gain pins at its bits
* through 1 ohm, against the board's 1 kohm to its own code sources at code 0. Between two codes the
* bits ramp from one code's levels to the next, so each step of a DC sweep moves the circuit a little
* and starts from the last step's solution. An .ac at each code solved its operating point from
* nothing 32 times, with gmin stepping each time. The gain at each code is read at its integer level,
* where every bit sits at its rail, as the slope of the output against 0.2 mV of input.
Vcode code_level 0 dc 0
Bbit4 G4 0 i=(v(G4) - {vdd}*((floor((floor(v(code_level) + 1e-6))/16 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6))/32 + 1e-3)) + (v(code_level) - floor(v(code_level) + 1e-6))*((floor((floor(v(code_level) + 1e-6) + 1)/16 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6) + 1)/32 + 1e-3)) - (floor((floor(v(code_level) + 1e-6))/16 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6))/32 + 1e-3)))))/1
Bbit3 G3 0 i=(v(G3) - {vdd}*((floor((floor(v(code_level) + 1e-6))/8 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6))/16 + 1e-3)) + (v(code_level) - floor(v(code_level) + 1e-6))*((floor((floor(v(code_level) + 1e-6) + 1)/8 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6) + 1)/16 + 1e-3)) - (floor((floor(v(code_level) + 1e-6))/8 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6))/16 + 1e-3)))))/1
Bbit2 G2 0 i=(v(G2) - {vdd}*((floor((floor(v(code_level) + 1e-6))/4 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6))/8 + 1e-3)) + (v(code_level) - floor(v(code_level) + 1e-6))*((floor((floor(v(code_level) + 1e-6) + 1)/4 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6) + 1)/8 + 1e-3)) - (floor((floor(v(code_level) + 1e-6))/4 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6))/8 + 1e-3)))))/1
Bbit1 G1 0 i=(v(G1) - {vdd}*((floor((floor(v(code_level) + 1e-6))/2 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6))/4 + 1e-3)) + (v(code_level) - floor(v(code_level) + 1e-6))*((floor((floor(v(code_level) + 1e-6) + 1)/2 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6) + 1)/4 + 1e-3)) - (floor((floor(v(code_level) + 1e-6))/2 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6))/4 + 1e-3)))))/1
Bbit0 G0 0 i=(v(G0) - {vdd}*((floor((floor(v(code_level) + 1e-6))/1 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6))/2 + 1e-3)) + (v(code_level) - floor(v(code_level) + 1e-6))*((floor((floor(v(code_level) + 1e-6) + 1)/1 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6) + 1)/2 + 1e-3)) - (floor((floor(v(code_level) + 1e-6))/1 + 1e-3) - 2*floor((floor(v(code_level) + 1e-6))/2 + 1e-3)))))/1

.control
optran 0 1 1 0 10u 0
alter vsigp dc = -0.1m
dc vcode 0 31 0.05
let below = v(outp) - v(outn)
alter vsigp dc = 0.1m
dc vcode 0 31 0.05
let above = v(outp) - v(outn)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let gain = db((dc2.above[20*$code] - dc1.below[20*$code])/0.2m)
  echo "data amplifier $code $&gain"
end
.endc
.end
