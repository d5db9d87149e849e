* Board around the amplifier pins. The deck sets code, acp, acn, amp, freq, ramp, adc_track,
* adc_clocked, chop, chop_delay, clk_run, clk_freq and clk_duty before including it.

* SUPPLY AND REFERENCES
Vdd VDD 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100u {vdd})
Iref IREF 0 dc 5u pwl(0 {5u*(1-ramp)} 100u 5u)
Rref IREF 0 100meg
Vocm vocm_src 0 dc {vdd/2} pwl(0 {vdd/2*(1-ramp)} 100u {vdd/2})
Rocm vocm_src VOCM 1k

* BRIDGE
* Four 350 ohm arms on their own excitation, with the signal in series with each arm output.
Vexc excite 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100u {vdd})
Rbr1 excite bridge_p 350
Rbr2 bridge_p 0 350
Rbr3 excite bridge_n 350
Rbr4 bridge_n 0 350
Vsigp INP bridge_p dc 0 ac {acp} sin(0 {amp/2} {freq})
Vsign INN bridge_n dc 0 ac {acn} sin(0 {-amp/2} {freq})

* GAIN CODE
Vg4 code4 0 dc {vdd*floor(code/16)} pwl(0 {vdd*floor(code/16)} {code_time} {vdd*floor(code/16)} {code_time+100n} {vdd*floor(code_after/16)})
Vg3 code3 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 {vdd*(floor(code/8)-2*floor(code/16))} {code_time} {vdd*(floor(code/8)-2*floor(code/16))} {code_time+100n} {vdd*(floor(code_after/8)-2*floor(code_after/16))})
Vg2 code2 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 {vdd*(floor(code/4)-2*floor(code/8))} {code_time} {vdd*(floor(code/4)-2*floor(code/8))} {code_time+100n} {vdd*(floor(code_after/4)-2*floor(code_after/8))})
Vg1 code1 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 {vdd*(floor(code/2)-2*floor(code/4))} {code_time} {vdd*(floor(code/2)-2*floor(code/4))} {code_time+100n} {vdd*(floor(code_after/2)-2*floor(code_after/4))})
Vg0 code0 0 dc {vdd*(code-2*floor(code/2))} pwl(0 {vdd*(code-2*floor(code/2))} {code_time} {vdd*(code-2*floor(code/2))} {code_time+100n} {vdd*(code_after-2*floor(code_after/2))})
Rg4 code4 G4 1k
Rg3 code3 G3 1k
Rg2 code2 G2 1k
Rg1 code1 G1 1k
Rg0 code0 G0 1k

* MODE AND CHOPPING CLOCK
* CHOP follows the supply from the start, or with chop_delay set rises that long after the supply
* ramp. A chopped run that starts from an operating point sets a delay, so that the clock's latches
* start from their reset state. CLK runs at clk_freq with clk_duty high, from a quarter period in,
* with 20 ns edges into 0.5 pF of pin and trace. A stopped clock starts its first edge after a
* second, so that its edges set no time steps in a continuous run.
.param chop_initial={chop_delay > 0 ? 0 : vdd*chop}
.param chop_rise={100u*ramp + chop_delay}
Vchop chop_src 0 dc {chop_initial} pwl(0 {chop_initial*(1-ramp)} {100u*ramp+1n} {chop_initial} {chop_rise+2n} {chop_initial} {chop_rise+102n} {vdd*chop})
Rchop chop_src CHOP 1k
Vclk clk_src 0 dc 0 pulse(0 {vdd*clk_run} {clk_run > 0 ? 0.25/clk_freq : 1} 20n 20n {clk_duty/clk_freq-20n} {clk_run > 0 ? 1/clk_freq : 2})
Rclk clk_src CLK 1k
Cclk CLK 0 0.5p

* LOADS AND ADC INPUT
* Each output drives 10 pF and a 2 pF sampling capacitor that tracks for the first half of
* each 50 us period and is reset to VOCM for the second half.
.param adc_switch_ohm=1k
Cloadp OUTP 0 10p
Cloadn OUTN 0 10p
Vadc adc_track_ctl 0 dc {adc_track} pulse({adc_track} {adc_track*(1-adc_clocked)} 25u 100n 100n 24.8u 50u)
Badc adc_reset_ctl 0 v=1-v(adc_track_ctl)
Cadcp adc_p 0 2p
Cadcn adc_n 0 2p

* Clocked runs switch the capacitor with sw elements. ngspice leaves a sw element open in .ac and
* .noise whatever its control, so unclocked runs hold it through conductances set by the same
* control voltage, which the loop bench alters between track and reset.
Bclocked_track clocked_track_ctl 0 v=adc_clocked*v(adc_track_ctl)
Bclocked_reset clocked_reset_ctl 0 v=adc_clocked*v(adc_reset_ctl)
Strackp OUTP adc_p clocked_track_ctl 0 adc_switch
Strackn OUTN adc_n clocked_track_ctl 0 adc_switch
Sresetp adc_p vocm_src clocked_reset_ctl 0 adc_switch
Sresetn adc_n vocm_src clocked_reset_ctl 0 adc_switch
.model adc_switch sw vt=0.5 vh=0.1 ron={adc_switch_ohm} roff=1e12
Btrackp OUTP adc_p i=(1-adc_clocked)*v(OUTP,adc_p)/adc_switch_ohm*v(adc_track_ctl)
Btrackn OUTN adc_n i=(1-adc_clocked)*v(OUTN,adc_n)/adc_switch_ohm*v(adc_track_ctl)
Bresetp adc_p vocm_src i=(1-adc_clocked)*v(adc_p,vocm_src)/adc_switch_ohm*v(adc_reset_ctl)
Bresetn adc_n vocm_src i=(1-adc_clocked)*v(adc_n,vocm_src)/adc_switch_ohm*v(adc_reset_ctl)
