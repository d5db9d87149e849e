PGA in chopped mode at code 31 with full-scale output and the ADC clocked at 20 kHz, against the ADC in track and continuous mode
.include ../circuits/pga.spice
.param code=31 code_after=31 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=20k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=1 chop=1 chop_delay=5u clk_run=1 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0

save v(outp) v(outn) v(inp) v(inn)

* GAIN AND INPUT FOR 0.8 VPP OUT
* CHOP is low at the operating point, so both gains are continuous. The first is at 10 Hz and refers
* the ripple to the input, the second at 20 kHz sets the amplitude.
ac lin 1 10 10
let low_gain = mag(v(outp) - v(outn))
ac lin 1 20k 20k
let half_input = 0.2/mag(v(outp) - v(outn))
set signal_plus = "$&half_input"
set signal_minus = "-$&half_input"

* FOUR RUNS
* The 20 kHz input peaks at every track edge, so each kick draws near full-scale charge of one sign,
* as a bridge's slow output would. At 10 kHz the kicks alternate in sign and cancel at f_ch.
* Each window runs from 100 to 200 us, two ADC periods, ten chopping periods and two signal periods,
* which starts 40 us after chopping has settled. The runs go chopped with the ADC clocked, chopped
* with it in track, then continuous with it clocked and in track, and fill the results in that order.
let scale = 1e6/0.05m/ac1.low_gain
let gains = vector(4)
let ripple_sines = vector(4)
let ripple_cosines = vector(4)
let swings = vector(4)
let residuals = vector(4)
foreach chopped 1 0
  foreach clocked 1 0
    alterparam chop = $chopped
    alterparam clk_run = $chopped
    alterparam adc_clocked = $clocked
    reset
    alter @vsigp[sin] = [ 0 $signal_plus 20k 0 0 90 ]
    alter @vsign[sin] = [ 0 $signal_minus 20k 0 0 90 ]
    tran 0.1u 0.2m 0 0.2u
    let output = v(outp) - v(outn)
    let input = v(inp) - v(inn)
    let output_sine = output*sin(2*pi*20e3*time)
    let output_cosine = output*cos(2*pi*20e3*time)
    let input_sine = input*sin(2*pi*20e3*time)
    let input_cosine = input*cos(2*pi*20e3*time)
    let ripple_sine = output*sin(2*pi*100e3*time)
    let ripple_cosine = output*cos(2*pi*100e3*time)
    meas tran out_s integ output_sine from=0.1m to=0.2m
    meas tran out_c integ output_cosine from=0.1m to=0.2m
    meas tran in_s integ input_sine from=0.1m to=0.2m
    meas tran in_c integ input_cosine from=0.1m to=0.2m
    meas tran ripple_s integ ripple_sine from=0.1m to=0.2m
    meas tran ripple_c integ ripple_cosine from=0.1m to=0.2m
    meas tran out_max max output from=0.1m to=0.2m
    meas tran out_min min output from=0.1m to=0.2m
    meas tran out_mean avg output from=0.1m to=0.2m
    meas tran first_sample find output at=125.05u
    meas tran second_sample find output at=175.05u
    let fundamental = (out_s*sin(2*pi*20e3*125.05u) + out_c*cos(2*pi*20e3*125.05u))/0.05m
    let run = 2*(1 - $chopped) + 1 - $clocked
    let ac2.gains[run] = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))
    let ac2.ripple_sines[run] = ripple_s*ac2.scale
    let ac2.ripple_cosines[run] = ripple_c*ac2.scale
    let ac2.swings[run] = out_max - out_min
    let ac2.residuals[run] = (first_sample + second_sample)/2 - out_mean - fundamental
  end
end

* GAIN
* The gain error is taken against continuous mode with the ADC clocked, so the kicks' own share of
* the 20 kHz output is in both runs and what is left is the chopped mode's. The same shift with the
* ADC in track is its reference.
setplot ac2
let output_vpp = swings[0]
let gain_clocked_db = gains[0]
let gain_track_db = gains[1]
let gain_continuous_db = gains[2]
let gain_error_db = gains[0] - gains[2]
let gain_error_track_db = gains[1] - gains[3]

* RIPPLE
* The kicks have a component at f_ch of their own, which the continuous run with the ADC clocked
* gives. Taking it out of the chopped run leaves the chopping's share.
let chopping_sine = ripple_sines[0] - ripple_sines[2]
let chopping_cosine = ripple_cosines[0] - ripple_cosines[2]
let ripple_uv = sqrt(ripple_sines[0]^2 + ripple_cosines[0]^2)
let ripple_track_uv = sqrt(ripple_sines[1]^2 + ripple_cosines[1]^2)
let ripple_kick_uv = sqrt(ripple_sines[2]^2 + ripple_cosines[2]^2)
let ripple_chopping_uv = sqrt(chopping_sine^2 + chopping_cosine^2)

* SAMPLE ERROR
* The ADC takes the output at the end of each track phase, 125 and 175 us into the run, near the
* signal's negative peak, and 1.25 us before a CLK rising edge, as every board ADC edge is. Each
* run's mean and 20 kHz component are taken out first, so the gain and phase shift do not count
* twice. What chopping leaves is the sawtooth that grows with the signal and, with the ADC clocked,
* the ripple loop's answer to the kicks. Both depend on where in the chopping phase the sample falls.
let sample_error_uv = 1e6*(residuals[0] - residuals[2])/ac1.low_gain
let sample_error_track_uv = 1e6*(residuals[1] - residuals[3])/ac1.low_gain
print output_vpp gain_clocked_db gain_track_db gain_continuous_db gain_error_db gain_error_track_db
print ripple_uv ripple_track_uv ripple_kick_uv ripple_chopping_uv sample_error_uv sample_error_track_uv
.endc
.end
