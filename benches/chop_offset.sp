PGA in chopped mode at code 31 with a balanced bridge: offset, ripple, input current and settling
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=5u clk_run=1 clk_freq=200k clk_duty=0.45 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0

save v(outp) v(outn) v(vocm) v(chop) i(vsigp) i(vsign)

* GAIN
* CHOP is low at the operating point, so this is the continuous gain, within 0.3 dB of the chopped.
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))

* CHOPPED
* CLK runs at 45/55, so the phases' own balance is tested. The window is 20 whole chopping periods.
tran 0.1u 0.35m 0 0.2u
let output = v(outp) - v(outn)
let ripple_sine = output*sin(2*pi*100e3*time)
let ripple_cosine = output*cos(2*pi*100e3*time)
let pin_p = i(vsigp)
let pin_n = i(vsign)
meas tran output_area integ output from=0.15m to=0.35m
meas tran ripple_s integ ripple_sine from=0.15m to=0.35m
meas tran ripple_c integ ripple_cosine from=0.15m to=0.35m
meas tran pin_p_charge integ pin_p from=0.15m to=0.35m
meas tran pin_n_charge integ pin_n from=0.15m to=0.35m
let vos_uv = 1e6*output_area/0.2m/ac1.gain
let ripple_uv = 1e6*sqrt(ripple_s^2 + ripple_c^2)/0.1m/ac1.gain
let bias_p_na = 1e9*pin_p_charge/0.2m
let bias_n_na = 1e9*pin_n_charge/0.2m
let bias_na = max(abs(bias_p_na), abs(bias_n_na))
print vos_uv ripple_uv bias_p_na bias_n_na bias_na
let common = (v(outp) + v(outn))/2 - v(vocm)
wrdata chop_settle.txt output common v(chop)
.endc
.end
