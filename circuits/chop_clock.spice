.subckt chop_clock VDD VSS CLK CHOP PHI1 PHI1B PHI2 PHI2B CHOPB

* MODE
XCHOPBN CHOPB CHOP VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit inverter
XCHOPBP CHOPB CHOP VDD VDD sg13_hv_pmos w=1u l=1u ng=1  $ twice the NMOS width for equal edges
XRUNN RUN CHOPB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit
XRUNP RUN CHOPB VDD VDD sg13_hv_pmos w=1u l=1u ng=1  $ unit

* LOGIC SUPPLY
* The divider and the non-overlap logic are powered only while CHOP is high. In continuous mode
* their supply is held at VSS and the phase drivers are forced into the straight phase, so the
* operating point holds no chain of logic gates to solve. At -40 C such a chain, even held in
* reset, failed the whole amplifier's operating point.
XHEADER LOGICVDD CHOPB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1  $ under 10 mV at the logic's peak current
XFOOTER LOGICVDD CHOPB VSS VSS sg13_hv_nmos w=1u l=1u ng=1  $ holds the logic supply at VSS

* LATCH CLOCKS
* The master opens on LATCHA, while CLK and its delayed copy are both high, and the slave on
* LATCHB, while both are low, so the latches are never open together and no edge can toggle the
* divider twice. Both are plain gates of CLK, so no loop has to settle at the operating point.
XCLOCKBN CLOCKB CLK VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit
XCLOCKBP CLOCKB CLK LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XCLOCKN CLOCK CLOCKB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit, squares CLK's edge
XCLOCKP CLOCK CLOCKB LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XLAGBN LAGB CLOCK VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1  $ long channel, a few ns of lag
XLAGBP LAGB CLOCK LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=4u ng=1  $ long channel
XLAGN LAG LAGB VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1  $ long channel
XLAGP LAG LAGB LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=4u ng=1  $ long channel
XLATCHA1 LATCHA CLOCKB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ NOR of CLOCKB and LAGB
XLATCHA2 LATCHA LAGB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit
XLATCHA3 LATCHA CLOCKB LATCHASTACK LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XLATCHA4 LATCHASTACK LAGB LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XLATCHB1 LATCHB CLOCK VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ NOR of CLOCK and LAG
XLATCHB2 LATCHB LAG VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit
XLATCHB3 LATCHB CLOCK LATCHBSTACK LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XLATCHB4 LATCHBSTACK LAG LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XLATCHABN LATCHAB LATCHA VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ complement for the gates
XLATCHABP LATCHAB LATCHA LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XLATCHBBN LATCHBB LATCHB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ complement for the gates
XLATCHBBP LATCHBB LATCHB LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit

* DIVIDER
* A master-slave toggle. In reset the NAND holds the master's output high and the NOR holds the
* slave's output low, and every other latch node follows from them, so the operating point has one
* solution.
XMASTERINN MASTERIN LATCHA CROSSEDB VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ input gate, open on LATCHA
XMASTERINP MASTERIN LATCHAB CROSSEDB LOGICVDD sg13_hv_pmos w=0.5u l=1u ng=1  $ unit
XMASTERNAND1 MASTER MASTERIN MASTERSTACK VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ NAND with RUN
XMASTERNAND2 MASTERSTACK RUN VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit
XMASTERNAND3 MASTER MASTERIN LOGICVDD LOGICVDD sg13_hv_pmos w=0.5u l=1u ng=1  $ unit
XMASTERNAND4 MASTER RUN LOGICVDD LOGICVDD sg13_hv_pmos w=0.5u l=1u ng=1  $ unit
XMASTERKEEPN MASTERKEEP MASTER VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ feedback inverter
XMASTERKEEPP MASTERKEEP MASTER LOGICVDD LOGICVDD sg13_hv_pmos w=0.5u l=1u ng=1  $ unit
XMASTERHOLDN MASTERIN LATCHAB MASTERKEEP VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ feedback gate, open while LATCHA is low
XMASTERHOLDP MASTERIN LATCHA MASTERKEEP LOGICVDD sg13_hv_pmos w=0.5u l=1u ng=1  $ unit
XSLAVEINN SLAVEIN LATCHB MASTER VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ input gate, open on LATCHB
XSLAVEINP SLAVEIN LATCHBB MASTER LOGICVDD sg13_hv_pmos w=0.5u l=1u ng=1  $ unit
XSLAVENOR1 CROSSED SLAVEIN VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ NOR with CHOPB
XSLAVENOR2 CROSSED CHOPB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit
XSLAVENOR3 CROSSED SLAVEIN SLAVESTACK LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XSLAVENOR4 SLAVESTACK CHOPB LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XSLAVEKEEPN SLAVEKEEP CROSSED VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ feedback inverter
XSLAVEKEEPP SLAVEKEEP CROSSED LOGICVDD LOGICVDD sg13_hv_pmos w=0.5u l=1u ng=1  $ unit
XSLAVEHOLDN SLAVEIN LATCHBB SLAVEKEEP VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ feedback gate, open while LATCHB is low
XSLAVEHOLDP SLAVEIN LATCHB SLAVEKEEP LOGICVDD sg13_hv_pmos w=0.5u l=1u ng=1  $ unit
XCROSSEDBN CROSSEDB CROSSED VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ toggle feedback
XCROSSEDBP CROSSEDB CROSSED LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit

* NON-OVERLAP
* PHI1 is requested while CROSSED and its delayed copy are both low, PHI2 while both are high, so
* each phase falls at once and the other rises a delay later.
XSLOWN SLOW CROSSED VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1  $ weak pull, slow edge
XSLOWP SLOW CROSSED LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=8u ng=1  $ weak pull
XLOAD VSS SLOW VSS VSS sg13_hv_nmos w=8u l=4u ng=1  $ 160 fF gate capacitor sets the gap
XLATEN LATE SLOW VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ 1 um keeps the crowbar of the slow edge small
XLATEP LATE SLOW LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ 1 um
XLATEBN LATEB LATE VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit
XLATEBP LATEB LATE LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XGATE1A SET1 CROSSED VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ NOR of CROSSED and LATE
XGATE1B SET1 LATE VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit
XGATE1C SET1 CROSSED STACK1 LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XGATE1D STACK1 LATE LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XGATE2A SET2 CROSSEDB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ NOR of CROSSEDB and LATEB
XGATE2B SET2 LATEB VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1  $ unit
XGATE2C SET2 CROSSEDB STACK2 LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit
XGATE2D STACK2 LATEB LOGICVDD LOGICVDD sg13_hv_pmos w=1u l=1u ng=1  $ unit

* PHASE DRIVERS
* Each line carries about 0.3 pF of switch gates and wire. CHOPB forces PHI1B low and RUN low
* forces PHI2B high, so both phases are defined while the logic is unpowered.
XDRIVE1BN1 PHI1B SET1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ NOR of SET1 and CHOPB, 0.3 pF in a few ns
XDRIVE1BN2 PHI1B CHOPB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ as XDRIVE1BN1
XDRIVE1BP1 PHI1B SET1 DRIVE1STACK VDD sg13_hv_pmos w=8u l=0.4u ng=2  $ stacked, four times the NMOS width
XDRIVE1BP2 DRIVE1STACK CHOPB VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2  $ as XDRIVE1BP1
XDRIVE1N PHI1 PHI1B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ 0.3 pF in a few ns
XDRIVE1P PHI1 PHI1B VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2  $ twice the NMOS width
XDRIVE2BN1 PHI2B SET2 DRIVE2STACK VSS sg13_hv_nmos w=4u l=0.45u ng=1  $ NAND of SET2 and RUN, stacked, twice the width
XDRIVE2BN2 DRIVE2STACK RUN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1  $ as XDRIVE2BN1
XDRIVE2BP1 PHI2B SET2 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2  $ 0.3 pF in a few ns
XDRIVE2BP2 PHI2B RUN VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2  $ as XDRIVE2BP1
XDRIVE2N PHI2 PHI2B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ as XDRIVE1N
XDRIVE2P PHI2 PHI2B VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2  $ as XDRIVE1P

* WIRE LOADS
XW1 CHOPB VSS cparasitic c=10f
XW2 RUN VSS cparasitic c=10f
XW3 CLOCKB VSS cparasitic c=10f
XW4 CLOCK VSS cparasitic c=10f
XW5 LAGB VSS cparasitic c=10f
XW6 LAG VSS cparasitic c=10f
XW7 LATCHA VSS cparasitic c=10f
XW8 LATCHB VSS cparasitic c=10f
XW9 LATCHAB VSS cparasitic c=10f
XW10 LATCHBB VSS cparasitic c=10f
XW11 MASTERIN VSS cparasitic c=10f
XW12 MASTER VSS cparasitic c=10f
XW13 MASTERKEEP VSS cparasitic c=10f
XW14 SLAVEIN VSS cparasitic c=10f
XW15 CROSSED VSS cparasitic c=10f
XW16 SLAVEKEEP VSS cparasitic c=10f
XW17 CROSSEDB VSS cparasitic c=10f
XW18 LATE VSS cparasitic c=10f
XW19 LATEB VSS cparasitic c=10f
XW20 SET1 VSS cparasitic c=10f
XW21 SET2 VSS cparasitic c=10f
.ends chop_clock
