.subckt chopper A B Y Z PHI1 PHI1B PHI2 PHI2B VDD VSS w=8u ng=2 l=0.45u
* Each path is a transmission gate of equal NMOS and PMOS gate area, so the channel charges that the
* two halves inject at an edge are of opposite sign and cancel to first order.

* STRAIGHT, PHI1
XNAY A PHI1 Y VSS sg13_hv_nmos w={w} l={l} ng={ng}
XPAY A PHI1B Y VDD sg13_hv_pmos w={w} l={l} ng={ng}
XNBZ B PHI1 Z VSS sg13_hv_nmos w={w} l={l} ng={ng}
XPBZ B PHI1B Z VDD sg13_hv_pmos w={w} l={l} ng={ng}

* CROSSED, PHI2
XNAZ A PHI2 Z VSS sg13_hv_nmos w={w} l={l} ng={ng}
XPAZ A PHI2B Z VDD sg13_hv_pmos w={w} l={l} ng={ng}
XNBY B PHI2 Y VSS sg13_hv_nmos w={w} l={l} ng={ng}
XPBY B PHI2B Y VDD sg13_hv_pmos w={w} l={l} ng={ng}
.ends chopper
