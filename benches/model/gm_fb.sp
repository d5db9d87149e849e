Model run of gm_fb over the output swing
.include setup.inc

* SUPPLY AND BIAS LINES
Vdd vdd 0 {vdd}
Iref iref 0 5u
Rref iref 0 100meg
Xbias vdd 0 iref vdd vdd vdd vdd vdd vtail vbp vbn vcp vcn gain_bias

* OUTPUT DRIVE
* Vshift moves the outputs' common mode off VOCM, as the rt_stage run shows cmfb leaving it.
Vocm vocm 0 {vdd/2}
Vshift common vocm 0
Vod od 0 dc 0 ac 1
Efbp fbp common od 0 0.5
Efbn fbn common od 0 -0.5
Vfp fp 0 {fold}
Vfn fn 0 {fold}
Xfb vdd 0 fbp fbn vocm vbp vbn fp fn gm_fb

* DIFFERENTIAL FOLD CURRENT
Hdiff diff 0 poly(2) Vfp Vfn 0 1 -1

.control
optran 1 1 1 0 10u 0

* OPERATING POINT
op
let main = i(Vfp)
let sub = @n.xfb.xsubp.nsg13_hv_pmos[ids]
let gm_main = @n.xfb.xmainp.nsg13_hv_pmos[gm]
let gm_sub = @n.xfb.xsubp.nsg13_hv_pmos[gm]
echo "data main 0 $&main"
echo "data sub 0 $&sub"
echo "data gm_main 0 $&gm_main"
echo "data gm_sub 0 $&gm_sub"
destroy all

* TRANSFER OVER THE SWING AND COMMON MODE
dc Vod -0.6 0.6 0.005 Vshift -0.02 0.02 0.005
wrdata gm_fb_transfer.txt v(diff)
destroy all

* TRANSCONDUCTANCE AND INPUT CAPACITANCE
ac dec 10 10 10meg
let gr = real(v(diff))
let gi = imag(v(diff))
let cin = -imag(i(Efbp))/(2*pi*real(frequency))
wrdata gm_fb_response.txt gr gi cin
destroy all

* NOISE
noise v(diff) Vod dec 10 0.1 100k
setplot previous
wrdata gm_fb_noise.txt onoise_spectrum
destroy all

* DEVICE NOISE AT 1 KHZ
noise v(diff) Vod lin 1 1k 1k 1
print all
destroy all

* MISMATCH SENSITIVITY
op
let base = v(diff)
set base = "$&base"
foreach device n.xfb.xtailp.nsg13_hv_pmos n.xfb.xtailn.nsg13_hv_pmos n.xfb.xsubp.nsg13_hv_pmos n.xfb.xsubn.nsg13_hv_pmos n.xfb.xmainp.nsg13_hv_pmos n.xfb.xmainn.nsg13_hv_pmos n.xfb.xdega.nsg13_hv_pmos n.xfb.xdegb.nsg13_hv_pmos n.xfb.xftail.nsg13_hv_pmos n.xfb.xfol.nsg13_hv_pmos n.xfb.xrep.nsg13_hv_pmos n.xfb.xsink.nsg13_hv_nmos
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
