.subckt cmfb VDD VSS FBP FBN VOCM VBP VBN VCMC

* TAIL BIAS
* The tails get a diode of their own because anything mirrored from VBN keeps the NU overdrive,
* a Vdsat of 0.38 V that leaves no room under the pairs at ss_cold, 3.0 V.
XBIASSOURCE TAILBIAS VBP VDD VDD sg13_hv_pmos w=12u l=12u ng=1  $ 1 PU, 2.5 uA into the tail diode
XTAILDIODE TAILBIAS TAILBIAS VSS VSS sg13_hv_nmos w=40u l=12u ng=4  $ 4 fingers of the tails' geometry, 2.5 uA
XTAILP SOURCEP TAILBIAS VSS VSS sg13_hv_nmos w=80u l=12u ng=8  $ 5 uA at gm/ID 12, Vdsat 0.14 V at ss_cold; 12u long so the source swing barely moves the current
XTAILN SOURCEN TAILBIAS VSS VSS sg13_hv_nmos w=80u l=12u ng=8  $ matched to XTAILP

* PAIRS
* Plain pairs on a common source, so each pair's current split is an odd function of its own input
* difference and the two pairs' errors cancel over the swing. A source degeneration would move with the
* pair's common mode and bend the sensed average. The pairs run at low gm/ID because the loop holds a
* few mV of static input offset against the load imbalance of rt_stage, and at that offset the bend
* of a steeper pair returns as a common-mode shift with the swing.
XSENSEP DSENSE FBP SOURCEP VSS sg13_hv_nmos w=4u l=8u ng=1  $ gm/ID 6 at 2.5 uA, 0.2 V of input steers 78% of the tail
XREFP VCMC VOCM SOURCEP VSS sg13_hv_nmos w=4u l=8u ng=1     $ matched to XSENSEP
XSENSEN DSENSE FBN SOURCEN VSS sg13_hv_nmos w=4u l=8u ng=1  $ matched to XSENSEP
XREFN VCMC VOCM SOURCEN VSS sg13_hv_nmos w=4u l=8u ng=1     $ matched to XSENSEP

* OUTPUT
* XMIRROR returns half of the sense-side current into VCMC, so the diode carries a quarter of the
* two tails' current and sees 3/2 of the pair signal.
XSENSELOAD DSENSE DSENSE VDD VDD sg13_hv_pmos w=24u l=12u ng=2  $ 2 PU diode at 5 uA, same Vsg as VCMC
XMIRROR VCMC DSENSE VDD VDD sg13_hv_pmos w=12u l=12u ng=1       $ 1 PU, 2.5 uA
XDIODE VCMC VCMC VDD VDD sg13_hv_pmos w=12u l=12u ng=1          $ 1 PU diode at 2.5 uA, 1:1 into each split load
.ends
