.subckt rt_stage VDD VSS FP FN OUTP OUTN REP VCMC VBP VBN VCP VCN

* FOLD SINKS
XTRACKP FP REP VSS VSS sg13_hv_nmos w=40u l=25u ng=4    $ 8 NU in 10 um fingers mirroring 2x the replica, 20 uA at gm/ID 4
XTRACKN FN REP VSS VSS sg13_hv_nmos w=40u l=25u ng=4    $ 8 NU in 10 um fingers mirroring 2x the replica, 20 uA at gm/ID 4
XFIXEDP FP VBN VSS VSS sg13_hv_nmos w=27.5u l=25u ng=5  $ 5.5 NU in 5.5 um fingers near the NU width, 13.75 uA; 1690 um2 of sink per side for flicker
XFIXEDN FN VBN VSS VSS sg13_hv_nmos w=27.5u l=25u ng=5  $ 5.5 NU in 5.5 um fingers near the NU width, 13.75 uA; 1690 um2 of sink per side for flicker
XREPLICA REP REP VSS VSS sg13_hv_nmos w=20u l=25u ng=2  $ 4 NU diode in the tracked sinks' 10 um fingers, for the 10 uA replica

* CASCODES
XCASCODEP OUTP VCN FP VSS sg13_hv_nmos w=20u l=1u ng=4  $ 4 NC at 10 uA, sets the fold node one Vgs below VCN
XCASCODEN OUTN VCN FN VSS sg13_hv_nmos w=20u l=1u ng=4  $ 4 NC at 10 uA, sets the fold node one Vgs below VCN

* LOADS
XLOADP LOADP VBP VDD VDD sg13_hv_pmos w=36u l=12u ng=3    $ 3 PU, fixed 7.5 uA at gm/ID 4.5
XLOADN LOADN VBP VDD VDD sg13_hv_pmos w=36u l=12u ng=3    $ 3 PU, fixed 7.5 uA at gm/ID 4.5
XSPLITP LOADP VCMC VDD VDD sg13_hv_pmos w=12u l=12u ng=1  $ 1 PU under common-mode control, 2.5 uA; 576 um2 of load per side
XSPLITN LOADN VCMC VDD VDD sg13_hv_pmos w=12u l=12u ng=1  $ 1 PU under common-mode control, 2.5 uA; 576 um2 of load per side
XLOADCASP OUTP VCP LOADP VDD sg13_hv_pmos w=40u l=1u ng=4 $ 4 PC at 10 uA
XLOADCASN OUTN VCP LOADN VDD sg13_hv_pmos w=40u l=1u ng=4 $ 4 PC at 10 uA

* COMPENSATION
XCCP OUTP OUTN cap_cmim w=31.57u l=31.57u  $ 1.5 pF half, top plate on OUTP
XCCN OUTN OUTP cap_cmim w=31.57u l=31.57u  $ 1.5 pF half, top plate on OUTN
.ends
