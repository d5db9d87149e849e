.subckt chop_clock VDD VSS CLK CHOP PHI1 PHI1B PHI2 PHI2B QUAD1 QUAD1B QUAD2 QUAD2B CHOPB
.param slow_l=8u cap_w=4u cap_l=4u

* MODE INPUT
XCHOPBN CHOPB CHOP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit inverter, 0.05 pF of pin load
XCHOPBP CHOPB CHOP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the NMOS width for equal edges
XCHOPN chop_on CHOPB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XCHOPP chop_on CHOPB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit

* CLOCK BUFFER
XCKBN clock_b CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit, the pin's 5 ns edges need no more
XCKBP clock_b CLK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XCKN clock clock_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ two units for the twelve gates it drives
XCKP clock clock_b VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ two units

* START SYNCHRONISER
* The divider's reset is released on a CLK falling edge, half a CLK period before the first
* rising edge, so a CHOP edge at any time gives a full first phase.
XSMTN VDD clock sync_master VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit pass gate, open while CLK is high
XSMTP VDD clock_b sync_master VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ passes the high level
XSMAN1 sync_hold sync_master sync_mn VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit NAND
XSMAN2 sync_mn chop_on VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ reset input, holds sync_hold high
XSMAP1 sync_hold sync_master VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XSMAP2 sync_hold chop_on VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XSMFP1 sync_mfp sync_hold VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ weak keeper
XSMFP2 sync_master clock sync_mfp VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ keeper on while CLK is low
XSMFN2 sync_master clock_b sync_mfn VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ keeper on while CLK is low
XSMFN1 sync_mfn sync_hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ weak keeper
XSSTN sync_hold clock_b sync_slave VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit pass gate, open while CLK is low
XSSTP sync_hold clock sync_slave VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ unit pass gate
XSSOP1 sync_sp sync_slave VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit NOR
XSSOP2 run CHOPB sync_sp VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ reset input
XSSON1 run sync_slave VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XSSON2 run CHOPB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ holds run low while CHOP is low
XSSFP1 sync_sfp run VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ weak keeper
XSSFP2 sync_slave clock_b sync_sfp VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ keeper on while CLK is high
XSSFN2 sync_slave clock sync_sfn VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ keeper on while CLK is high
XSSFN1 sync_sfn run VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ weak keeper
XRUNBN run_b run VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XRUNBP run_b run VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit

* DIVIDER
* Master and slave are forced to one consistent state (straight, no toggle pending), so the
* reset can end in either CLK phase without a glitch.
XDMTN straight clock_b div_master VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit pass gate, open while CLK is low
XDMTP straight clock div_master VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ unit pass gate
XDMAN1 div_hold div_master div_mn VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit NAND
XDMAN2 div_mn run VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ reset input
XDMAP1 div_hold div_master VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XDMAP2 div_hold run VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ holds div_hold high in reset
XDMFP1 div_mfp div_hold VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ weak keeper
XDMFP2 div_master clock_b div_mfp VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ keeper on while CLK is high
XDMFN2 div_master clock div_mfn VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ keeper on while CLK is high
XDMFN1 div_mfn div_hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ weak keeper
XDSTN div_hold clock div_slave VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit pass gate, open while CLK is high
XDSTP div_hold clock_b div_slave VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ unit pass gate
XDSOP1 div_sp div_slave VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit NOR
XDSOP2 crossed_q run_b div_sp VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ reset input
XDSON1 crossed_q div_slave VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XDSON2 crossed_q run_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ holds the straight phase in reset
XDSFP1 div_sfp crossed_q VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ weak keeper
XDSFP2 div_slave clock div_sfp VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ keeper on while CLK is low
XDSFN2 div_slave clock_b div_sfn VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ keeper on while CLK is low
XDSFN1 div_sfn crossed_q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ weak keeper
XSTRN straight crossed_q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XSTRP straight crossed_q VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XCRSN crossed straight VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XCRSP crossed straight VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit

* QUADRATURE FLIP-FLOP
XQMTN crossed clock quad_master VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit pass gate, open while CLK is high
XQMTP crossed clock_b quad_master VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ unit pass gate
XQMAN1 quad_hold quad_master quad_mn VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit NAND
XQMAN2 quad_mn run VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ reset input
XQMAP1 quad_hold quad_master VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XQMAP2 quad_hold run VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XQMFP1 quad_mfp quad_hold VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ weak keeper
XQMFP2 quad_master clock quad_mfp VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ keeper on while CLK is low
XQMFN2 quad_master clock_b quad_mfn VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ keeper on while CLK is low
XQMFN1 quad_mfn quad_hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ weak keeper
XQSTN quad_hold clock_b quad_slave VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit pass gate, open while CLK is low
XQSTP quad_hold clock quad_slave VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ unit pass gate
XQSOP1 quad_sp quad_slave VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit NOR
XQSOP2 quad_crossed run_b quad_sp VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ reset input
XQSON1 quad_crossed quad_slave VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XQSON2 quad_crossed run_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ holds QUAD1 high in reset
XQSFP1 quad_sfp quad_crossed VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ weak keeper
XQSFP2 quad_slave clock_b quad_sfp VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ keeper on while CLK is high
XQSFN2 quad_slave clock quad_sfn VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ keeper on while CLK is high
XQSFN1 quad_sfn quad_crossed VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ weak keeper
XQSTRN quad_straight quad_crossed VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XQSTRP quad_straight quad_crossed VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XQCRSN quad_cross_buf quad_straight VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XQCRSP quad_cross_buf quad_straight VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit

* QUADRATURE OUTPUTS
XQ1N QUAD1 quad_cross_buf VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit, 0.05 pF
XQ1P QUAD1 quad_cross_buf VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XQ2BN QUAD2B quad_cross_buf VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XQ2BP QUAD2B quad_cross_buf VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XQ1BN QUAD1B quad_straight VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XQ1BP QUAD1B quad_straight VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XQ2N QUAD2 quad_straight VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XQ2P QUAD2 quad_straight VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit

* PHASE REQUESTS
* A phase is requested only once the other phase line itself has fallen, so the gap holds at the pins.
XR1P1 request1_p crossed VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit NOR
XR1P2 request1 PHI2 request1_p VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XR1N1 request1 crossed VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XR1N2 request1 PHI2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XR2P1 request2_p straight VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit NOR
XR2P2 request2 PHI1 request2_p VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XR2N1 request2 straight VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XR2N2 request2 PHI1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit

* NON-OVERLAP DELAY
XD1N slow1 request1 VSS VSS sg13_hv_nmos w=0.5u l={slow_l} ng=1 $ long channel sets the gap
XD1P slow1 request1 VDD VDD sg13_hv_pmos w=1u l={slow_l} ng=1 $ twice the NMOS width for equal edges
XC1N VSS slow1 VSS VSS sg13_hv_nmos w={cap_w} l={cap_l} ng=1 $ gate capacitor, full value above Vtn
XC1P VDD slow1 VDD VDD sg13_hv_pmos w={cap_w} l={cap_l} ng=1 $ gate capacitor, full value below VDD - Vtp
XE1N enable1 slow1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 $ 1 um keeps the crowbar of the slow edge small
XE1P enable1 slow1 VDD VDD sg13_hv_pmos w=1u l=1u ng=1 $ 1 um
XE1BN enable1_b enable1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XE1BP enable1_b enable1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit
XD2N slow2 request2 VSS VSS sg13_hv_nmos w=0.5u l={slow_l} ng=1 $ long channel sets the gap
XD2P slow2 request2 VDD VDD sg13_hv_pmos w=1u l={slow_l} ng=1 $ twice the NMOS width for equal edges
XC2N VSS slow2 VSS VSS sg13_hv_nmos w={cap_w} l={cap_l} ng=1 $ gate capacitor, full value above Vtn
XC2P VDD slow2 VDD VDD sg13_hv_pmos w={cap_w} l={cap_l} ng=1 $ gate capacitor, full value below VDD - Vtp
XE2N enable2 slow2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 $ 1 um keeps the crowbar of the slow edge small
XE2P enable2 slow2 VDD VDD sg13_hv_pmos w=1u l=1u ng=1 $ 1 um
XE2BN enable2_b enable2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ unit
XE2BP enable2_b enable2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ unit

* PHASE DRIVERS
* Each pair is a cross-coupled NAND pair, so the complement falls only after its phase has risen
* and rises before its phase falls.
XP1P1 PHI1 enable1_b VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ 0.3 pF in about 3 ns
XP1P2 PHI1 PHI1B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ same as the enable input
XP1N1 PHI1 enable1_b phi1_n VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ stacked pair, 0.3 pF in about 3 ns
XP1N2 phi1_n PHI1B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ stacked pair
XP1BP1 PHI1B enable1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ 0.3 pF in about 3 ns
XP1BP2 PHI1B PHI1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ same as the enable input
XP1BN1 PHI1B enable1 phi1b_n VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ stacked pair
XP1BN2 phi1b_n PHI1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ stacked pair
XP2P1 PHI2 enable2_b VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ 0.3 pF in about 3 ns
XP2P2 PHI2 PHI2B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ same as the enable input
XP2N1 PHI2 enable2_b phi2_n VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ stacked pair, 0.3 pF in about 3 ns
XP2N2 phi2_n PHI2B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ stacked pair
XP2BP1 PHI2B enable2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ 0.3 pF in about 3 ns
XP2BP2 PHI2B PHI2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ same as the enable input
XP2BN1 PHI2B enable2 phi2b_n VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ stacked pair
XP2BN2 phi2b_n PHI2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ stacked pair
.ends chop_clock
