Model run of gain_bias with gm_in over the 32 codes
.include setup.inc

* SUPPLY, REFERENCE AND CODE
Vdd vdd 0 {vdd}
Iref iref 0 5u
Rref iref 0 100meg
Vg4 g4 0 {vdd}
Vg3 g3 0 {vdd}
Vg2 g2 0 {vdd}
Vg1 g1 0 {vdd}
Vg0 g0 0 {vdd}
Xbias vdd 0 iref g4 g3 g2 g1 g0 vtail vbp vbn vcp vcn gain_bias

* INPUT DRIVE
* The pair sees the bridge common mode, and the fold nodes and the replica drain sit where the
* rt_stage run left them.
Vcm cm 0 {vdd/2}
Vid id 0 dc 0 ac 1
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
Vfp fp 0 {fold}
Vfn fn 0 {fold}
Vrep rep 0 {replica}
Xin vdd 0 inp inn vtail fp fn rep gm_in

* DIFFERENTIAL FOLD CURRENT
Hdiff diff 0 poly(2) Vfp Vfn 0 1 -1

.control
optran 1 1 1 0 10u 0
op
let supply = v(vdd)
set supply = "$&supply"

* CODE SWEEP
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level4 = $supply*floor($code/16)
  let level3 = $supply*(floor($code/8) - 2*floor($code/16))
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level0 = $supply*($code - 2*floor($code/2))
  alter vg4 dc = $&level4
  alter vg3 dc = $&level3
  alter vg2 dc = $&level2
  alter vg1 dc = $&level1
  alter vg0 dc = $&level0
  op
  let tail = i(Vfp) + i(Vfn)
  let replica = i(Vrep)
  echo "data tail $code $&tail"
  echo "data replica $code $&replica"
  ac lin 1 100 100
  let gin = real(v(diff))
  echo "data gin $code $&gin"
  destroy all
end

* TRANSFER AT CODE 31
dc Vid -0.03 0.03 0.0005
wrdata gm_in_transfer.txt v(diff)
destroy all

* NOISE AT CODE 31
noise v(diff) Vid dec 10 0.1 100k
setplot previous
wrdata gm_in_noise.txt inoise_spectrum
destroy all

* DEVICE NOISE AT 1 KHZ
noise v(diff) Vid lin 1 1k 1k 1
print all
destroy all

* MISMATCH SENSITIVITY AT CODE 31
* Each device's threshold, mobility factor, length and width move by one unit in turn (1 mV, 1%,
* 10 nm, 10 nm), and the change of the differential fold current is printed. The model scales
* them by the kit's sigmas.
op
let base = v(diff)
set base = "$&base"
foreach device n.xin.xinp.nsg13_hv_pmos n.xin.xinn.nsg13_hv_pmos n.xin.xtail.nsg13_hv_pmos n.xin.xrtail.nsg13_hv_pmos n.xin.xrinp.nsg13_hv_pmos n.xin.xrinn.nsg13_hv_pmos
  alter @{$device}[delvto] = 1m
  op
  let shift = v(diff) - ($base)
  echo "data vth $device $&shift"
  alter @{$device}[delvto] = 0
  alter @{$device}[factuo] = 1.01
  op
  let shift = v(diff) - ($base)
  echo "data beta $device $&shift"
  alter @{$device}[factuo] = 1
  let size = @{$device}[l]
  echo "data l $device $&size"
  set size = "$&size"
  let moved = $size + 10n
  alter @{$device}[l] = $&moved
  op
  let shift = v(diff) - ($base)
  echo "data length $device $&shift"
  alter @{$device}[l] = $size
  let size = @{$device}[w]
  echo "data w $device $&size"
  set size = "$&size"
  let moved = $size + 10n
  alter @{$device}[w] = $&moved
  op
  let shift = v(diff) - ($base)
  echo "data width $device $&shift"
  alter @{$device}[w] = $size
  destroy all
end
.endc
.end
