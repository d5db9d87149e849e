.subckt gm_in VDD VSS INP INN VTAIL FP FN REP

* INPUT PAIR
XTAIL SOURCE VTAIL VDD VDD sg13_hv_pmos w=120u l=10u ng=16 $ 12 BU in 7.5 um fingers, 40 uA at code 31
XINP FN INP SOURCE SOURCE sg13_hv_pmos w=2400u l=0.8u ng=240 $ gm/ID 24.3 at 20 uA, 1920 um2 for flicker
XINN FP INN SOURCE SOURCE sg13_hv_pmos w=2400u l=0.8u ng=240 $ gm/ID 24.3 at 20 uA, 1920 um2 for flicker

* COMMON-MODE REPLICA
XRTAIL RSOURCE VTAIL VDD VDD sg13_hv_pmos w=30u l=10u ng=4 $ 3 BU in 7.5 um fingers, quarter of the tail
XRINP REP INP RSOURCE RSOURCE sg13_hv_pmos w=600u l=0.8u ng=60 $ quarter of an input device
XRINN REP INN RSOURCE RSOURCE sg13_hv_pmos w=600u l=0.8u ng=60 $ quarter of an input device
.ends gm_in
