PGA gain and bandwidth at codes 0 and 31 with IREF 10% low, nominal and 10% high
.include ../circuits/pga.spice
.param code=0 code_after=0 code_time=1 acp=0.5 acn=-0.5 amp=0 freq=1k
.param ramp=0 ramp_time=100u dip_start=1 dip_level=0 adc_track=1 adc_clocked=0 chop=0 chop_delay=0 clk_run=0 clk_freq=200k clk_duty=0.5 clk_stop=1 clk_stop_length=1m clk_stop_level=0
.include environment.inc

Xdut VDD 0 INP INN OUTP OUTN VOCM IREF G4 G3 G2 G1 G0 CHOP CLK pga

.control
optran 0 1 1 0 10u 0
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* IREF STEPS AT CODES 0 AND 31
foreach percent 90 100 110
  let current = $percent*50n
  alter iref dc = $&current
  foreach code 0 31
    let level = $supply*floor($code/31)
    alter vg4 dc = $&level
    alter vg3 dc = $&level
    alter vg2 dc = $&level
    alter vg1 dc = $&level
    alter vg0 dc = $&level
    ac dec 20 100 1meg
    let response = db(v(outp) - v(outn))
    meas ac low find response at=100
    let cut = low - 3
    meas ac corner when response=$&cut fall=1
    let bandwidth = corner/1e3
    echo "iref_gain_code{$code}_{$percent}pct_db = $&low"
    echo "iref_bw_code{$code}_{$percent}pct_khz = $&bandwidth"
    destroy all
  end
end
.endc
.end
