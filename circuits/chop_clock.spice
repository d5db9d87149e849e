.subckt chop_clock VDD VSS CLK CHOP VBN PHI1 PHI1B PHI2 PHI2B RESET RUN
* Every NMOS is 1 um long or more, and every NMOS path that switches the whole supply is two devices
* in series, so none conducts with more than about half the supply across it. The kit's
* impact-ionisation current grows steeply with drain voltage, and with the whole supply across one
* device it stopped ngspice's Newton steps at clock edges ("timestep too small").

* CLOCK INPUT
* Two inverters square CLK's 20 ns edges, so the latches' two clocks change within a gate delay.
* The first is long and slow, so its output takes several nanoseconds to cross the supply.
XCLOCKBN1 CLOCKB CLK CLOCKBN VSS sg13_hv_nmos w=2u l=4u ng=2
XCLOCKBN2 CLOCKBN CLK VSS VSS sg13_hv_nmos w=2u l=4u ng=2
XCLOCKBP CLOCKB CLK VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XCLOCKN1 CLOCK CLOCKB CLOCKN VSS sg13_hv_nmos w=2u l=1u ng=2
XCLOCKN2 CLOCKN CLOCKB VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XCLOCKP CLOCK CLOCKB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* MISSING-EDGE DETECTOR
* Each timer node is pulled to VDD during one level of CLK and drained by a weak sink. A CLK that
* stays in one level for about four periods lets that node fall through the NAND's threshold.
* Both nodes start at VSS, so after power-up the reset holds until CLK has shown both levels.
XLOWSEEN LOWSEEN CLOCK VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  $ on while CLK is low
XHIGHSEEN HIGHSEEN CLOCKB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  $ on while CLK is high
XLOWDRAIN LOWSEEN VBN VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1  $ about 60 nA, a fortieth of an NU
XHIGHDRAIN HIGHSEEN VBN VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1  $ as XLOWDRAIN
XLOWCAP VSS LOWSEEN VSS VSS sg13_hv_nmos w=12u l=12u ng=1  $ 0.7 pF, 17 to 30 us to the threshold
XHIGHCAP VSS HIGHSEEN VSS VSS sg13_hv_nmos w=12u l=12u ng=1  $ as XLOWCAP

* RESET
* RESET is low only while CHOP is high and both levels of CLK were seen lately.
XRESETN1 RESET CHOP RESETSTACK1 VSS sg13_hv_nmos w=1u l=1u ng=1
XRESETN2 RESETSTACK1 LOWSEEN RESETSTACK2 VSS sg13_hv_nmos w=1u l=1u ng=1
XRESETN3 RESETSTACK2 HIGHSEEN VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XRESETP1 RESET CHOP VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRESETP2 RESET LOWSEEN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRESETP3 RESET HIGHSEEN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRUNN1 RUN RESET RUNN VSS sg13_hv_nmos w=2u l=1u ng=2
XRUNN2 RUNN RESET VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XRUNP RUN RESET VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* DIVIDER
* A master-slave toggle on the rising edge of CLK. Each latch is a clocked inverter into a NAND with
* RUN, held by a clocked keeper, so no two gates ever drive one node. In reset the NANDs hold MASTER
* and CROSSEDB high, and every other node follows from them whatever CLK does, so the operating point
* has one solution and no current flows.
XMASTERIN1 MASTERIN CROSSED MASTERINN VSS sg13_hv_nmos w=1u l=1u ng=1  $ input, open while CLK is low
XMASTERIN2 MASTERINN CLOCKB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMASTERIN3 MASTERIN CROSSED MASTERINP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMASTERIN4 MASTERINP CLOCK VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMASTER1 MASTER MASTERIN MASTERSTACK VSS sg13_hv_nmos w=1u l=1u ng=1  $ NAND with RUN
XMASTER2 MASTERSTACK RUN VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMASTER3 MASTER MASTERIN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMASTER4 MASTER RUN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMASTERKEEP1 MASTERIN MASTER MASTERKEEPN VSS sg13_hv_nmos w=1u l=1u ng=1  $ keeper, closed while CLK is high
XMASTERKEEP2 MASTERKEEPN CLOCK VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMASTERKEEP3 MASTERIN MASTER MASTERKEEPP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMASTERKEEP4 MASTERKEEPP CLOCKB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSLAVEIN1 CROSSED MASTER SLAVEINN VSS sg13_hv_nmos w=1u l=1u ng=1  $ input, open while CLK is high
XSLAVEIN2 SLAVEINN CLOCK VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XSLAVEIN3 CROSSED MASTER SLAVEINP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSLAVEIN4 SLAVEINP CLOCKB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSLAVE1 CROSSEDB CROSSED SLAVESTACK VSS sg13_hv_nmos w=1u l=1u ng=1  $ NAND with RUN
XSLAVE2 SLAVESTACK RUN VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XSLAVE3 CROSSEDB CROSSED VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSLAVE4 CROSSEDB RUN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSLAVEKEEP1 CROSSED CROSSEDB SLAVEKEEPN VSS sg13_hv_nmos w=1u l=1u ng=1  $ keeper, closed while CLK is low
XSLAVEKEEP2 SLAVEKEEPN CLOCKB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XSLAVEKEEP3 CROSSED CROSSEDB SLAVEKEEPP VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSLAVEKEEP4 SLAVEKEEPP CLOCK VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* NON-OVERLAP
* A phase is requested only while the other phase line itself is low. The long PMOS stacks slow the
* rising request and set the gap, 15 to 35 ns over the corners.
XSET1A1 SET1 CROSSED SET1A VSS sg13_hv_nmos w=2u l=1u ng=2  $ NOR of CROSSED and PHI2
XSET1A2 SET1A CROSSED VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XSET1B1 SET1 PHI2 SET1B VSS sg13_hv_nmos w=2u l=1u ng=2
XSET1B2 SET1B PHI2 VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XSET1C SET1 CROSSED SET1STACK VDD sg13_hv_pmos w=1u l=4u ng=1  $ sets the gap
XSET1D SET1STACK PHI2 VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XSET2A1 SET2 CROSSEDB SET2A VSS sg13_hv_nmos w=2u l=1u ng=2  $ NOR of CROSSEDB and PHI1
XSET2A2 SET2A CROSSEDB VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XSET2B1 SET2 PHI1 SET2B VSS sg13_hv_nmos w=2u l=1u ng=2
XSET2B2 SET2B PHI1 VSS VSS sg13_hv_nmos w=2u l=1u ng=2
XSET2C SET2 CROSSEDB SET2STACK VDD sg13_hv_pmos w=1u l=4u ng=1  $ sets the gap
XSET2D SET2STACK PHI1 VDD VDD sg13_hv_pmos w=1u l=4u ng=1

* PHASE DRIVERS
* Each line carries about 0.3 pF of switch gates and wire.
XPHI1BN1 PHI1B SET1 PHI1BN VSS sg13_hv_nmos w=8u l=1u ng=4
XPHI1BN2 PHI1BN SET1 VSS VSS sg13_hv_nmos w=8u l=1u ng=4
XPHI1BP PHI1B SET1 VDD VDD sg13_hv_pmos w=6u l=0.5u ng=2
XPHI1N1 PHI1 PHI1B PHI1N VSS sg13_hv_nmos w=8u l=1u ng=4
XPHI1N2 PHI1N PHI1B VSS VSS sg13_hv_nmos w=8u l=1u ng=4
XPHI1P PHI1 PHI1B VDD VDD sg13_hv_pmos w=6u l=0.5u ng=2
XPHI2BN1 PHI2B SET2 PHI2BN VSS sg13_hv_nmos w=8u l=1u ng=4
XPHI2BN2 PHI2BN SET2 VSS VSS sg13_hv_nmos w=8u l=1u ng=4
XPHI2BP PHI2B SET2 VDD VDD sg13_hv_pmos w=6u l=0.5u ng=2
XPHI2N1 PHI2 PHI2B PHI2N VSS sg13_hv_nmos w=8u l=1u ng=4
XPHI2N2 PHI2N PHI2B VSS VSS sg13_hv_nmos w=8u l=1u ng=4
XPHI2P PHI2 PHI2B VDD VDD sg13_hv_pmos w=6u l=0.5u ng=2

* WIRE LOADS
XW1 CLOCKB VSS cparasitic c=30f
XW2 CLOCK VSS cparasitic c=20f
XW3 RESET VSS cparasitic c=20f
XW4 RUN VSS cparasitic c=20f
XW5 MASTERIN VSS cparasitic c=20f
XW6 MASTER VSS cparasitic c=20f
XW7 CROSSED VSS cparasitic c=20f
XW8 CROSSEDB VSS cparasitic c=20f
XW9 SET1 VSS cparasitic c=20f
XW10 SET2 VSS cparasitic c=20f
XW11 RESETSTACK1 VSS cparasitic c=2f
XW12 RESETSTACK2 VSS cparasitic c=2f
XW13 MASTERINN VSS cparasitic c=2f
XW14 MASTERINP VSS cparasitic c=2f
XW15 MASTERSTACK VSS cparasitic c=2f
XW16 SLAVEINN VSS cparasitic c=2f
XW17 SLAVEINP VSS cparasitic c=2f
XW18 SLAVESTACK VSS cparasitic c=2f
XW19 SET1STACK VSS cparasitic c=2f
XW20 SET2STACK VSS cparasitic c=2f
XW21 MASTERKEEPN VSS cparasitic c=2f
XW22 MASTERKEEPP VSS cparasitic c=2f
XW23 SLAVEKEEPN VSS cparasitic c=2f
XW24 SLAVEKEEPP VSS cparasitic c=2f
XW25 CLOCKBN VSS cparasitic c=2f
XW26 CLOCKN VSS cparasitic c=2f
XW27 RUNN VSS cparasitic c=2f
XW28 SET1A VSS cparasitic c=2f
XW29 SET1B VSS cparasitic c=2f
XW30 SET2A VSS cparasitic c=2f
XW31 SET2B VSS cparasitic c=2f
XW32 PHI1BN VSS cparasitic c=2f
XW33 PHI1N VSS cparasitic c=2f
XW34 PHI2BN VSS cparasitic c=2f
XW35 PHI2N VSS cparasitic c=2f
.ends chop_clock
