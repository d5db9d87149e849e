Model run of the gm_fb gate capacitance under a differential swing, alone and as swapped in the core
.include setup.inc

* SUPPLY AND BIAS LINES
Vdd vdd 0 {vdd}
Iref iref 0 5u
Rref iref 0 100meg
Xbias vdd 0 iref vdd vdd vdd vdd vdd vtail vbp vbn vcp vcn gain_bias
Vocm vocm 0 {vdd/2}

* GATE DRIVE
Vod od 0 dc 0 ac 1
Efbp fbp vocm od 0 0.5
Efbn fbn vocm od 0 -0.5

* GM_FB ALONE
Vfp fp 0 {fold}
Vfn fn 0 {fold}
Xfb vdd 0 fbp fbn vocm vbp vbn fp fn gm_fb

* SWAPPED NETS
* The same drive on the nets that the feedback chopper swaps: gm_fb's gates in the core as drawn,
* their wiring, and the chopper's own switch side. Every other port sits where the loop holds it
* over a chopping edge: outputs and sense inputs at VOCM, fold nodes at their level, choppers in the
* straight phase.
Enetp netp vocm od 0 0.5
Enetn netn vocm od 0 -0.5
Vcorefp core_fp 0 {fold}
Vcorefn core_fn 0 {fold}
Vphi1 phi1 0 {vdd}
Vphi1b phi1b 0 0
Vphi2 phi2 0 0
Vphi2b phi2b 0 {vdd}
Xchopfb vocm vocm netp netn phi1 phi1b phi2 phi2b vdd 0 chopper w={chop_w} ng={chop_ng} l={chop_l}
Xcore vdd 0 vocm vocm vocm vocm vocm vocm netp netn core_fp core_fn vocm vtail vbp vbn vcp vcn
+ phi1 phi1b phi2 phi2b pga_core

.control
optran 1 1 1 0 10u 0
set num_threads=1

* DEVICE CAPACITANCES
op
foreach device n.xfb.xsubp.nsg13_hv_pmos n.xfb.xmainp.nsg13_hv_pmos
  foreach part cgs cgd cgb cgsol cgdol
    let value = @{$device}[$part]
    echo "data $part $device $&value"
  end
end
destroy all

* GATE CURRENT
* One gate moves by half the drive, so its capacitance is its current over 2 pi f times 0.5.
ac dec 1 100 10k
let gate = -imag(i(Efbp))/(2*pi*real(frequency)*0.5)
let net = -imag(i(Enetp))/(2*pi*real(frequency)*0.5)
let follow = real(v(xfb.sp) - v(vocm))/0.5
let index = 0
while index < length(frequency)
  let value = gate[index]
  echo "data ce $&index $&value"
  let value = net[index]
  echo "data ce_net $&index $&value"
  let value = follow[index]
  echo "data follow $&index $&value"
  let index = index + 1
end
destroy all
.endc
.end
