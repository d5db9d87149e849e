* Board around the amplifier pins. The deck sets code, acp, acn, amp, freq, ramp, ramp_time, dip_start,
* dip_level, adc_track, adc_clocked, chop, chop_delay, clk_run, clk_freq, clk_duty, clk_stop,
* clk_stop_length and clk_stop_level before including it.

* SUPPLY AND REFERENCES
* With ramp set, the supply, the bridge's excitation, VOCM and IREF rise from zero over ramp_time. From
* dip_start the supply, the excitation and VOCM dip to dip_level and its half for 50 us, with 1 us
* edges, while the IREF sink holds its 5 uA.
Vdd VDD 0 dc {vdd} pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd} {dip_start} {vdd} {dip_start+1u} {dip_level}
+ {dip_start+51u} {dip_level} {dip_start+52u} {vdd})
Iref IREF 0 dc 5u pwl(0 {5u*(1-ramp)} {ramp_time} 5u)
Rref IREF 0 100meg
Vocm vocm_src 0 dc {vdd/2} pwl(0 {vdd/2*(1-ramp)} {ramp_time} {vdd/2} {dip_start} {vdd/2} {dip_start+1u} {dip_level/2}
+ {dip_start+51u} {dip_level/2} {dip_start+52u} {vdd/2})
Rocm vocm_src VOCM 1k

* BRIDGE
* Four 350 ohm arms on their own excitation, with the signal in series with each arm output.
Vexc excite 0 dc {vdd} pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd} {dip_start} {vdd} {dip_start+1u} {dip_level}
+ {dip_start+51u} {dip_level} {dip_start+52u} {vdd})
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
* ramp. A chopped run that starts from an operating point sets a delay, so that the clock starts
* from its reset state. CLK runs at clk_freq with clk_duty high, from a quarter period in, with
* 20 ns edges into 0.5 pF of pin and trace. From clk_stop it holds clk_stop_level for
* clk_stop_length, which the deck places inside a CLK level of the same value. A stopped clock starts
* its first edge after a second, so that its edges set no time steps in a continuous run.
.param chop_initial={chop_delay > 0 ? 0 : vdd*chop}
.param chop_rise={ramp_time*ramp + chop_delay}
Vchop chop_src 0 dc {chop_initial} pwl(0 {chop_initial*(1-ramp)} {ramp_time*ramp+1n} {chop_initial} {chop_rise+2n} {chop_initial} {chop_rise+102n} {vdd*chop})
Rchop chop_src CHOP 1k
Vclk clk_pulse 0 dc 0 pulse(0 {vdd*clk_run} {clk_run > 0 ? 0.25/clk_freq : 1} 20n 20n {clk_duty/clk_freq-20n} {clk_run > 0 ? 1/clk_freq : 2})
Vclkgate clk_gate 0 dc 1 pwl(0 1 {clk_stop} 1 {clk_stop+1n} 0 {clk_stop+clk_stop_length} 0 {clk_stop+clk_stop_length+1n} 1)
Bclk clk_src 0 v=v(clk_pulse)*v(clk_gate) + {vdd*clk_stop_level}*(1 - v(clk_gate))
Rclk clk_src CLK 1k
Cclk CLK 0 0.5p

* OPERATING POINT
* The direct Newton attempt from the kit's initial junction voltages never converges for the whole
* amplifier, so a deck that starts from the powered amplifier opens its .control with
* "optran 0 1 1 0 10u 0": gmin stepping, then source stepping, and no transient fallback. A deck that
* starts from zero supply keeps the direct attempt ("optran 1 1 1 0 10u 0"), which converges there.

* TIME STEPS
* The kit's transistor model stops ngspice's Newton iteration now and then at a clock edge
* ("timestep too small"); the model's impact ionisation is what diverges, and once it has, the run
* never recovers. A source with no load puts two bursts of 31 time points, 2 ns apart, into every
* 0.999 CLK periods of a chopped run. Each burst restarts the integration at first order, and the
* bursts drift through the CLK period. With them, chopped runs of the committed circuit went to the
* end at every corner (doc/design_notes.md).
Vsteps steps 0 dc 0 pwl(0n 0 2n 1 4n 0 6n 1 8n 0 10n 1 12n 0 14n 1 16n 0 18n 1 20n 0 22n 1 24n 0 26n 1 28n 0 30n 1 32n 0 34n 1 36n 0 38n 1 40n 0 42n 1 44n 0 46n 1 48n 0 50n 1 52n 0 54n 1 56n 0 58n 1 60n 0 {clk_duty/clk_freq+0n} 0 {clk_duty/clk_freq+2n} 1 {clk_duty/clk_freq+4n} 0 {clk_duty/clk_freq+6n} 1 {clk_duty/clk_freq+8n} 0 {clk_duty/clk_freq+10n} 1 {clk_duty/clk_freq+12n} 0 {clk_duty/clk_freq+14n} 1 {clk_duty/clk_freq+16n} 0 {clk_duty/clk_freq+18n} 1 {clk_duty/clk_freq+20n} 0 {clk_duty/clk_freq+22n} 1 {clk_duty/clk_freq+24n} 0 {clk_duty/clk_freq+26n} 1 {clk_duty/clk_freq+28n} 0 {clk_duty/clk_freq+30n} 1 {clk_duty/clk_freq+32n} 0 {clk_duty/clk_freq+34n} 1 {clk_duty/clk_freq+36n} 0 {clk_duty/clk_freq+38n} 1 {clk_duty/clk_freq+40n} 0 {clk_duty/clk_freq+42n} 1 {clk_duty/clk_freq+44n} 0 {clk_duty/clk_freq+46n} 1 {clk_duty/clk_freq+48n} 0 {clk_duty/clk_freq+50n} 1 {clk_duty/clk_freq+52n} 0 {clk_duty/clk_freq+54n} 1 {clk_duty/clk_freq+56n} 0 {clk_duty/clk_freq+58n} 1 {clk_duty/clk_freq+60n} 0 {0.999/clk_freq} 0) td={clk_run > 0 ? 0.25/clk_freq : 1} r=0
Rsteps steps 0 1meg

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
