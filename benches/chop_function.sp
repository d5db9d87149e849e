PGA in chopped mode amplifying a 10 kHz bridge signal at code 31, then at code 0, against continuous mode
.include ../circuits/pga.spice
.param code=31 code_after=0 code_time=0.16m acp=0 acn=0 amp=2m freq=10k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=5u clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0

save v(outp) v(outn) v(inp) v(inn) i(vdd) i(vsigp) i(vsign)

* CHOPPED
* Each window is one whole signal period and ten whole chopping periods: code 31 from 60 us, when
* the ripple loop has settled, and code 0 from 50 us after the code change.
tran 0.1u 0.31m 0 0.2u
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let sine = sin(2*pi*10e3*time)
let cosine = cos(2*pi*10e3*time)
let chop_sine = sin(2*pi*100e3*time)
let chop_cosine = cos(2*pi*100e3*time)
let output_sine = output*sine
let output_cosine = output*cosine
let input_sine = input*sine
let input_cosine = input*cosine
let ripple_sine = output*chop_sine
let ripple_cosine = output*chop_cosine
let supply = -i(vdd)
let pin_p = i(vsigp)
let pin_n = i(vsign)
meas tran top_out_s integ output_sine from=0.06m to=0.16m
meas tran top_out_c integ output_cosine from=0.06m to=0.16m
meas tran top_in_s integ input_sine from=0.06m to=0.16m
meas tran top_in_c integ input_cosine from=0.06m to=0.16m
meas tran bottom_out_s integ output_sine from=0.21m to=0.31m
meas tran bottom_out_c integ output_cosine from=0.21m to=0.31m
meas tran bottom_in_s integ input_sine from=0.21m to=0.31m
meas tran bottom_in_c integ input_cosine from=0.21m to=0.31m
meas tran ripple_s integ ripple_sine from=0.06m to=0.16m
meas tran ripple_c integ ripple_cosine from=0.06m to=0.16m
meas tran supply_charge integ supply from=0.06m to=0.16m
meas tran pin_p_charge integ pin_p from=0.06m to=0.16m
meas tran pin_n_charge integ pin_n from=0.06m to=0.16m
let gain_top_db = 10*log10((top_out_s^2 + top_out_c^2)/(top_in_s^2 + top_in_c^2))
let gain_bottom_db = 10*log10((bottom_out_s^2 + bottom_out_c^2)/(bottom_in_s^2 + bottom_in_c^2))
let ripple_uv = 1e6*sqrt(ripple_s^2 + ripple_c^2)/0.05m/10^(gain_top_db/20)
let idd_ua = 1e6*supply_charge/0.1m
let bias_na = 1e9*max(abs(pin_p_charge), abs(pin_n_charge))/0.1m

* CONTINUOUS
alterparam chop=0
alterparam clk_run=0
reset
tran 0.1u 0.31m 0 0.2u
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let sine = sin(2*pi*10e3*time)
let cosine = cos(2*pi*10e3*time)
let output_sine = output*sine
let output_cosine = output*cosine
let input_sine = input*sine
let input_cosine = input*cosine
meas tran top_out_s integ output_sine from=0.06m to=0.16m
meas tran top_out_c integ output_cosine from=0.06m to=0.16m
meas tran top_in_s integ input_sine from=0.06m to=0.16m
meas tran top_in_c integ input_cosine from=0.06m to=0.16m
meas tran bottom_out_s integ output_sine from=0.21m to=0.31m
meas tran bottom_out_c integ output_cosine from=0.21m to=0.31m
meas tran bottom_in_s integ input_sine from=0.21m to=0.31m
meas tran bottom_in_c integ input_cosine from=0.21m to=0.31m
let continuous_top_db = 10*log10((top_out_s^2 + top_out_c^2)/(top_in_s^2 + top_in_c^2))
let continuous_bottom_db = 10*log10((bottom_out_s^2 + bottom_out_c^2)/(bottom_in_s^2 + bottom_in_c^2))
let gain_top_db = tran1.gain_top_db
let gain_bottom_db = tran1.gain_bottom_db
let shift_top_db = gain_top_db - continuous_top_db
let shift_bottom_db = gain_bottom_db - continuous_bottom_db
let gain_shift_db = max(abs(shift_top_db), abs(shift_bottom_db))
let ripple_uv = tran1.ripple_uv
let idd_ua = tran1.idd_ua
let bias_na = tran1.bias_na
print gain_top_db gain_bottom_db continuous_top_db continuous_bottom_db
print shift_top_db shift_bottom_db gain_shift_db
print ripple_uv idd_ua bias_na
.endc
.end
