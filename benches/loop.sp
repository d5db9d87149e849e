PGA differential and common-mode loop gain by double injection at FBP and FBN
.include ../circuits/pga.spice
.param code=0 code_after=0 code_time=1 acp=0 acn=0 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN FBP FBN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga_open

* PROBES
Vprobep OUTP FBP dc 0 ac 0
Vproben OUTN FBN dc 0 ac 0
Iprobep 0 OUTP dc 0 ac 0
Iproben 0 OUTN dc 0 ac 0

* Each .ac solves its own operating point, so the code levels take the supply from the deck.
.csparam supply={vdd}

.control
optran 0 1 1 0 10u 0
setplot const
let margin_diff = vector(4)
let margin_cm = vector(4)
let crossover_diff = vector(4)
let crossover_cm = vector(4)
let case = 0

* CODE, ADC STATE AND MODE
* The loop gain comes from a voltage and a current injection (Tian's method), each applied
* in odd mode for the differential loop and in even mode for the common-mode loop.
foreach pass 0 1
  let level = supply*$pass
  alter vg4 dc = $&level
  alter vg3 dc = $&level
  alter vg2 dc = $&level
  alter vg1 dc = $&level
  alter vg0 dc = $&level
  foreach track 1 0
    alter vadc dc = $track
    foreach sign -1 1
      alter @vprobep[acmag] = 1
      alter @vproben[acmag] = $sign
      alter @iprobep[acmag] = 0
      alter @iproben[acmag] = 0
      ac dec 20 100 100meg
      let v1 = (v(outp) + $sign*v(outn))/2
      let i1 = (i(vprobep) + $sign*i(vproben))/2
      set first = "$curplot"
      alter @vprobep[acmag] = 0
      alter @vproben[acmag] = 0
      alter @iprobep[acmag] = 1
      alter @iproben[acmag] = $sign
      ac dec 20 100 100meg
      let v2 = (v(outp) + $sign*v(outn))/2
      let i2 = (i(vprobep) + $sign*i(vproben))/2
      let returned = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
      let magnitude = db(returned)
      let phase = 180/pi*cph(returned)
      meas ac unity when magnitude=0 fall=1
      meas ac lag find phase when magnitude=0 fall=1
      let index = const.case
      if $sign < 0
        let const.margin_diff[index] = 180 + lag
        let const.crossover_diff[index] = unity/1e3
      else
        let const.margin_cm[index] = 180 + lag
        let const.crossover_cm[index] = unity/1e3
      end
    end
    let const.case = const.case + 1
  end
end

* FIGURES
setplot const
let pm_diff_deg = vecmin(margin_diff)
let pm_cm_deg = vecmin(margin_cm)
let fc_diff_khz = vecmin(crossover_diff)
let fc_cm_khz = vecmin(crossover_cm)
print pm_diff_deg pm_cm_deg fc_diff_khz fc_cm_khz
.endc
.end
