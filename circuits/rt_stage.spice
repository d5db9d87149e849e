.subckt rt_stage VDD VSS FP FN OUTP OUTN REP VCMC VBP VBN VCP VCN PHI1 PHI1B PHI2 PHI2B

* FOLD SINKS
XTRACKP FP REP VSS VSS sg13_hv_nmos w=40u l=25u ng=4    $ 8 NU in 10 um fingers mirroring 2x the replica, 20 uA at gm/ID 4
XTRACKN FN REP VSS VSS sg13_hv_nmos w=40u l=25u ng=4    $ 8 NU in 10 um fingers mirroring 2x the replica, 20 uA at gm/ID 4
XFIXEDP FP VBN VSS VSS sg13_hv_nmos w=27.5u l=25u ng=5  $ 5.5 NU in 5.5 um fingers near the NU width, 13.75 uA; 1690 um2 of sink per side for flicker
XFIXEDN FN VBN VSS VSS sg13_hv_nmos w=27.5u l=25u ng=5  $ 5.5 NU in 5.5 um fingers near the NU width, 13.75 uA; 1690 um2 of sink per side for flicker
XREPLICA REP REP VSS VSS sg13_hv_nmos w=20u l=25u ng=2  $ 4 NU diode in the tracked sinks' 10 um fingers, for the 10 uA replica

* CASCODES
XCASCODEP OUTP VCN NSOURCEP VSS sg13_hv_nmos w=20u l=1u ng=4  $ 4 NC at 10 uA, sets the fold node one Vgs below VCN
XCASCODEN OUTN VCN NSOURCEN VSS sg13_hv_nmos w=20u l=1u ng=4  $ 4 NC at 10 uA, sets the fold node one Vgs below VCN

* LOADS
XLOADP LOADP VBP VDD VDD sg13_hv_pmos w=36u l=12u ng=3    $ 3 PU, fixed 7.5 uA at gm/ID 4.5
XLOADN LOADN VBP VDD VDD sg13_hv_pmos w=36u l=12u ng=3    $ 3 PU, fixed 7.5 uA at gm/ID 4.5
XSPLITP LOADP VCMC VDD VDD sg13_hv_pmos w=12u l=12u ng=1  $ 1 PU under common-mode control, 2.5 uA; 576 um2 of load per side
XSPLITN LOADN VCMC VDD VDD sg13_hv_pmos w=12u l=12u ng=1  $ 1 PU under common-mode control, 2.5 uA; 576 um2 of load per side
XLOADCASP OUTP VCP PSOURCEP VDD sg13_hv_pmos w=40u l=1u ng=4 $ 4 PC at 10 uA
XLOADCASN OUTN VCP PSOURCEN VDD sg13_hv_pmos w=40u l=1u ng=4 $ 4 PC at 10 uA

* CHOPPERS
* The fold nodes and the load drains reach their cascodes through choppers, so the offset and flicker
* of the sinks and loads move to the chopping frequency with those of gm_in and gm_fb. PHI1 is the
* straight phase, held on in continuous mode.
XCHOPBOTTOM FP FN NSOURCEP NSOURCEN PHI1 PHI1B PHI2 PHI2B VDD VSS chopper w=8u ng=2 l=0.45u  $ 300 ohm at the fold node, 3 mV at 10 uA
XCHOPTOP LOADP LOADN PSOURCEP PSOURCEN PHI1 PHI1B PHI2 PHI2B VDD VSS chopper w=8u ng=2 l=0.45u  $ 1.3 kohm at ss_hot near VDD, 13 mV at 10 uA

* COMPENSATION
XCCP OUTP OUTN cap_cmim w=31.57u l=31.57u  $ 1.5 pF half, top plate on OUTP
XCCN OUTN OUTP cap_cmim w=31.57u l=31.57u  $ 1.5 pF half, top plate on OUTN
.ends
