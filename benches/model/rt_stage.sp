Model run of rt_stage with cmfb
.include setup.inc
.param servo=0

* SUPPLY AND BIAS LINES
Vdd vdd 0 {vdd}
Iref iref 0 5u
Rref iref 0 100meg
Xbias vdd 0 iref vdd vdd vdd vdd vdd vtail vbp vbn vcp vcn gain_bias
Vocm vocm 0 {vdd/2}

* FOLD CURRENTS
* The pair half, Mmain and the replica currents of code 31 come from the gm_in and gm_fb runs.
Ifp vdd fp {fold_current}
Ifn vdd fn {fold_current}
Irep vdd rep {replica_current}
Isig fn fp dc 0 ac 1

* OFFSET SERVO
* Off for the impedance and noise runs. For the mismatch runs it stands in for gm_fb and returns
* the output difference to the fold nodes, so the printed servo current is the fold current that
* a device's shift is worth.
Gservo fp fn outp outn {servo}

Xrt vdd 0 fp fn outp outn rep vcmc vbp vbn vcp vcn vdd 0 0 vdd rt_stage
Xcm vdd 0 outp outn vocm vbp vbn vcmc cmfb

* Every mismatch step solves the operating point afresh, and the high-impedance outputs then need
* a start near their own levels to converge at the cold corners.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(fp)={fold} v(fn)={fold} v(rep)={replica}

.control
optran 1 1 1 0 10u 0

* OPERATING POINT
op
let fold = v(fp)
let replica = v(rep)
let common = (v(outp) + v(outn))/2 - v(vocm)
echo "data fold 0 $&fold"
echo "data replica 0 $&replica"
echo "data common 0 $&common"
destroy all

* TRANSIMPEDANCE
ac dec 10 1 10meg
let zr = real(v(outp) - v(outn))/2
let zi = imag(v(outp) - v(outn))/2
wrdata rt_stage_impedance.txt zr zi
destroy all

* NOISE
* Referred to Isig, which moves the fold difference by twice its current.
noise v(outp,outn) Isig dec 10 0.1 100k
setplot previous
wrdata rt_stage_noise.txt inoise_spectrum
destroy all

* DEVICE NOISE AT 1 KHZ
noise v(outp,outn) Isig lin 1 1k 1k 1
print all
destroy all

* COMMON MODE OVER THE SWING
* The servo holds the fold currents balanced, as gm_fb does in the loop, while Isig moves the
* output difference by Isig/servo.
alterparam servo=1m
reset
dc Isig -0.7m 0.7m 10u
let swing = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vocm)
wrdata rt_stage_common.txt swing common
destroy all

* MISMATCH SENSITIVITY
op
let base = 2*1m*(v(outp) - v(outn))
set base = "$&base"
foreach device n.xrt.xtrackp.nsg13_hv_nmos n.xrt.xtrackn.nsg13_hv_nmos n.xrt.xfixedp.nsg13_hv_nmos n.xrt.xfixedn.nsg13_hv_nmos n.xrt.xreplica.nsg13_hv_nmos n.xrt.xcascodep.nsg13_hv_nmos n.xrt.xcascoden.nsg13_hv_nmos n.xrt.xloadp.nsg13_hv_pmos n.xrt.xloadn.nsg13_hv_pmos n.xrt.xsplitp.nsg13_hv_pmos n.xrt.xsplitn.nsg13_hv_pmos n.xrt.xloadcasp.nsg13_hv_pmos n.xrt.xloadcasn.nsg13_hv_pmos
  alter @{$device}[delvto] = 1m
  op
  let shift = 2*1m*(v(outp) - v(outn)) - ($base)
  echo "data vth $device $&shift"
  alter @{$device}[delvto] = 0
  alter @{$device}[factuo] = 1.01
  op
  let shift = 2*1m*(v(outp) - v(outn)) - ($base)
  echo "data beta $device $&shift"
  alter @{$device}[factuo] = 1
  let size = @{$device}[l]
  echo "data l $device $&size"
  set size = "$&size"
  let moved = $size + 10n
  alter @{$device}[l] = $&moved
  op
  let shift = 2*1m*(v(outp) - v(outn)) - ($base)
  echo "data length $device $&shift"
  alter @{$device}[l] = $size
  let size = @{$device}[w]
  echo "data w $device $&size"
  set size = "$&size"
  let moved = $size + 10n
  alter @{$device}[w] = $&moved
  op
  let shift = 2*1m*(v(outp) - v(outn)) - ($base)
  echo "data width $device $&shift"
  alter @{$device}[w] = $size
  destroy all
end
.endc
.end
