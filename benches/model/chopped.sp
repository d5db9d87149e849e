Model comparison run of the whole amplifier gain at code 31, chopped and continuous
.include setup.inc
.include pga.spice
.param code=31 code_after=31 code_time=1 acp=0 acn=0 amp=2m freq=5k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=1 chop_delay=5u clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)

* CHOPPED
* The window is one whole signal period and 20 whole chopping periods, from 150 us, when the ripple
* loop has settled.
tran 0.1u 0.35m 0 0.2u
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let output_sine = output*sin(2*pi*5e3*time)
let output_cosine = output*cos(2*pi*5e3*time)
let input_sine = input*sin(2*pi*5e3*time)
let input_cosine = input*cos(2*pi*5e3*time)
meas tran out_s integ output_sine from=0.15m to=0.35m
meas tran out_c integ output_cosine from=0.15m to=0.35m
meas tran in_s integ input_sine from=0.15m to=0.35m
meas tran in_c integ input_cosine from=0.15m to=0.35m
let gain = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))
echo "data chopped 31 $&gain"
destroy all

* CONTINUOUS
alterparam chop=0
alterparam clk_run=0
reset
tran 0.1u 0.35m 0 0.2u
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let output_sine = output*sin(2*pi*5e3*time)
let output_cosine = output*cos(2*pi*5e3*time)
let input_sine = input*sin(2*pi*5e3*time)
let input_cosine = input*cos(2*pi*5e3*time)
meas tran out_s integ output_sine from=0.15m to=0.35m
meas tran out_c integ output_cosine from=0.15m to=0.35m
meas tran in_s integ input_sine from=0.15m to=0.35m
meas tran in_c integ input_cosine from=0.15m to=0.35m
let gain = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))
echo "data continuous 31 $&gain"
destroy all
.endc
.end
