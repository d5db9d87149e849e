.subckt gm_fb VDD VSS FBP FBN VOCM VBP VBN FP FN
* A unit is four 10u fingers of 2.5u. The model stops at 10u a finger, and a one-finger unit of 100 um2
* would sit at gm/ID 5 and leave the tails no headroom at ss_cold.
.param m_split=3 unit_w=40u unit_ng=4 unit_l=2.5u
.param triode_w=3u triode_l=11.5u

* TAILS
XTAILP SP VBP VDD VDD sg13_hv_pmos w=72u l=12u ng=6 $ 6 PU, 15 uA
XTAILN SN VBP VDD VDD sg13_hv_pmos w=72u l=12u ng=6 $ 6 PU, 15 uA

* SPLIT INPUT DEVICES
XSUBP VSS FBP SP SP sg13_hv_pmos w={unit_w*2*m_split} l={unit_l} ng={unit_ng*2*m_split} $ 2*m_split units of 100 um2, gm/ID 15 at 11.25 uA
XMAINP FP FBP SP SP sg13_hv_pmos w={unit_w*2} l={unit_l} ng={unit_ng*2} $ 2 units, 3.75 uA into FP
XSUBN VSS FBN SN SN sg13_hv_pmos w={unit_w*2*m_split} l={unit_l} ng={unit_ng*2*m_split} $ 2*m_split units of 100 um2, gm/ID 15 at 11.25 uA
XMAINN FN FBN SN SN sg13_hv_pmos w={unit_w*2} l={unit_l} ng={unit_ng*2} $ 2 units, 3.75 uA into FN

* TRIODE DEGENERATION
* The wells sit at SOURCE_CM, the replica's own tie. A VDD tie adds 0.4 V of body effect and leaves
* the replica sink out of saturation at ss_hot. At full swing the ends rise 0.19 V above the well,
* which costs under 0.1 nA of junction current at 125 C.
XDEGA SP TRIODE_GATE MID SOURCE_CM sg13_hv_pmos w={3*triode_w} l={triode_l} ng=3 $ 3 fingers, 53 kohm at 0.56 V overdrive
XDEGB SN TRIODE_GATE MID SOURCE_CM sg13_hv_pmos w={3*triode_w} l={triode_l} ng=3 $ 3 fingers, 53 kohm at 0.56 V overdrive

* TRIODE GATE REPLICA
XFTAIL SOURCE_CM VBP VDD VDD sg13_hv_pmos w=48u l=12u ng=4 $ 4 PU, 7.5 uA follower plus 2.5 uA replica
XFOL VSS VOCM SOURCE_CM SOURCE_CM sg13_hv_pmos w={unit_w*4} l={unit_l} ng={unit_ng*4} $ 4 units at the input devices' 1.875 uA a unit
XREP TRIODE_GATE TRIODE_GATE SOURCE_CM SOURCE_CM sg13_hv_pmos w={2*triode_w} l={triode_l} ng=2 $ 2 of a half's 3 fingers, 0.56 V overdrive at 2.5 uA
XSINK TRIODE_GATE VBN VSS VSS sg13_hv_nmos w=5u l=25u ng=1 $ 1 NU, 2.5 uA
.ends
