PGA amplifying a 1 kHz bridge signal at code 31, then at code 0
.include ../circuits/pga.spice
.param code=31 code_after=0 code_time=2m acp=0 acn=0 amp=2m freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

* The ADC stays in track, as in thd.sp; char_adc_kick covers its kick.

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
save v(outp) v(outn) v(inp) v(inn)
tran 1u 4m 0 2u

* FUNDAMENTAL OVER ONE WHOLE PERIOD
* In phase and quadrature sums of input and output at 1 kHz, a millisecond after the operating point
* and after the code change, when the amplifier has long settled (its bandwidth is over 30 kHz).
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let sine = sin(2*pi*1e3*time)
let cosine = cos(2*pi*1e3*time)
let output_sine = output*sine
let output_cosine = output*cosine
let input_sine = input*sine
let input_cosine = input*cosine
meas tran top_out_s integ output_sine from=1m to=2m
meas tran top_out_c integ output_cosine from=1m to=2m
meas tran top_in_s integ input_sine from=1m to=2m
meas tran top_in_c integ input_cosine from=1m to=2m
meas tran bottom_out_s integ output_sine from=3m to=4m
meas tran bottom_out_c integ output_cosine from=3m to=4m
meas tran bottom_in_s integ input_sine from=3m to=4m
meas tran bottom_in_c integ input_cosine from=3m to=4m
let gain_top_db = 10*log10((top_out_s^2 + top_out_c^2)/(top_in_s^2 + top_in_c^2))
let gain_bottom_db = 10*log10((bottom_out_s^2 + bottom_out_c^2)/(bottom_in_s^2 + bottom_in_c^2))
print gain_top_db gain_bottom_db
.endc
.end
