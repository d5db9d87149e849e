PGA in chopped mode at code 31 over the chopping frequency: gain shift, ripple, offset and input current
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=2m freq=10k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=5u clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc
.csparam chop_frequency={clk_freq/2}

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0

save v(outp) v(outn) v(inp) v(inn) i(vsigp) i(vsign)

* LOW-FREQUENCY GAIN
* CHOP is low at the operating point, so this is the continuous gain. The offset and the ripple
* are referred to the input with it.
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))

* CHOPPED
* CHOP rises at 5 us and the window starts 155 us later, since the ripple loop of a mismatch sample
* is still nulling the ripple 55 us after CHOP rises. The window is one period of the 10 kHz signal,
* which holds whole chopping periods for any CLK frequency that is a multiple of 20 kHz.
tran 0.1u 0.26m 0 0.2u
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let sine = sin(2*pi*10e3*time)
let cosine = cos(2*pi*10e3*time)
let output_sine = output*sine
let output_cosine = output*cosine
let input_sine = input*sine
let input_cosine = input*cosine
let ripple_sine = output*sin(2*pi*chop_frequency*time)
let ripple_cosine = output*cos(2*pi*chop_frequency*time)
let pin_p = i(vsigp)
let pin_n = i(vsign)
meas tran out_s integ output_sine from=0.16m to=0.26m
meas tran out_c integ output_cosine from=0.16m to=0.26m
meas tran in_s integ input_sine from=0.16m to=0.26m
meas tran in_c integ input_cosine from=0.16m to=0.26m
meas tran output_area integ output from=0.16m to=0.26m
meas tran ripple_s integ ripple_sine from=0.16m to=0.26m
meas tran ripple_c integ ripple_cosine from=0.16m to=0.26m
meas tran pin_p_charge integ pin_p from=0.16m to=0.26m
meas tran pin_n_charge integ pin_n from=0.16m to=0.26m
let chopped_db = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))
let vos_uv = 1e6*output_area/0.1m/ac1.gain
let ripple_uv = 1e6*sqrt(ripple_s^2 + ripple_c^2)/0.05m/ac1.gain
let bias_p_na = 1e9*pin_p_charge/0.1m
let bias_n_na = 1e9*pin_n_charge/0.1m

* CONTINUOUS
alterparam chop=0
alterparam clk_run=0
reset
tran 0.1u 0.26m 0 0.2u
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let sine = sin(2*pi*10e3*time)
let cosine = cos(2*pi*10e3*time)
let output_sine = output*sine
let output_cosine = output*cosine
let input_sine = input*sine
let input_cosine = input*cosine
meas tran out_s integ output_sine from=0.16m to=0.26m
meas tran out_c integ output_cosine from=0.16m to=0.26m
meas tran in_s integ input_sine from=0.16m to=0.26m
meas tran in_c integ input_cosine from=0.16m to=0.26m

* FIGURES
let chop_khz = chop_frequency/1e3
let gain_chopped_db = tran1.chopped_db
let gain_continuous_db = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))
let gain_shift_db = gain_chopped_db - gain_continuous_db
let ripple_uv = tran1.ripple_uv
let vos_uv = tran1.vos_uv
let bias_p_na = tran1.bias_p_na
let bias_n_na = tran1.bias_n_na
let bias_na = max(abs(bias_p_na), abs(bias_n_na))
print chop_khz gain_chopped_db gain_continuous_db gain_shift_db
print ripple_uv vos_uv bias_p_na bias_n_na bias_na
.endc
.end
