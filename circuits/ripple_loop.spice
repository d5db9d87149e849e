.subckt ripple_loop VDD VSS OUTP OUTN FP FN VBP VCN PHI1 PHI1B PHI2 PHI2B RESET RUN

* MODE
* The loop stays biased in reset, so none of its nodes floats. RESET then holds the integrator at
* its balance, opens the two switches to the fold nodes and parks the correcting pair's drains on the
* return diode, where they would otherwise sit wherever two equal current sources leave them.
XRESET INTEGRATOR RESET SUMMING VSS sg13_hv_nmos w=1u l=1u ng=1  $ shorts the Miller capacitor
XCONNECTP FP RUN CORRECTP VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ a few kohm at the fold node, in a 1.25 uA branch
XCONNECTN FN RUN CORRECTN VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ matched to XCONNECTP
XPARKP CORRECTP RESET RETURN VSS sg13_hv_nmos w=1u l=1u ng=1  $ near the fold node's level, so release moves little
XPARKN CORRECTN RESET RETURN VSS sg13_hv_nmos w=1u l=1u ng=1  $ matched to XPARKP

* RIPPLE SENSE
* The outputs' ripple is a triangle in phase with the chopping. Capacitors into the sources of two
* common-gate devices turn its slope into a square current that the in-phase demodulator rectifies.
* A baseband signal reaches the integrator only as its slope, chopped, so it returns almost no
* current at baseband through the bottom chopper. The sawtooth that CH_fb's charge leaves on the
* outputs grows with the signal, and what the loop returns of it lowers the chopped gain by about
* 0.06 dB.
XSENSECAPP OUTP SENSESOURCEP cap_cmim w=25.8u l=25.8u  $ 1 pF
XSENSECAPN OUTN SENSESOURCEN cap_cmim w=25.8u l=25.8u  $ 1 pF
XSENSEBIASP SENSESOURCEP VBP VDD VDD sg13_hv_pmos w=1u l=24u ng=1  $ 0.1 uA, a twentieth of a PU
XSENSEBIASN SENSESOURCEN VBP VDD VDD sg13_hv_pmos w=1u l=24u ng=1  $ matched to XSENSEBIASP
XGATEP SENSEDRAINP VCN SENSESOURCEP VDD sg13_hv_pmos w=2u l=2u ng=1  $ weak inversion, 1/gm far below the capacitor's 1.6 Mohm at 100 kHz
XGATEN SENSEDRAINN VCN SENSESOURCEN VDD sg13_hv_pmos w=2u l=2u ng=1  $ matched to XGATEP

* DEMODULATOR
XCHOPRIPPLE SENSEDRAINP SENSEDRAINN MIRROR SUMMING PHI1 PHI1B PHI2 PHI2B VDD VSS chopper w=1u ng=1 l=0.45u  $ small, in a 0.1 uA branch

* INTEGRATOR
* A second chopper exchanges the mirror's two devices every phase, so their mismatch current
* alternates at the summing node and averages out. The integrating capacitor is a Miller capacitor
* around a common-source stage, so the summing node and every switched node stay near the diode
* voltage. A passive integrator there swings by the correcting pair's whole input, and the switched
* junctions of the choppers leak that back as a conductance that cuts the loop's DC gain to about 30.
XCHOPMIRROR MIRROR SUMMING MIRRORA MIRRORB PHI1 PHI1B PHI2 PHI2B VDD VSS chopper w=1u ng=1 l=0.45u  $ as the demodulator
XMIRRORA MIRRORA MIRROR VSS VSS sg13_hv_nmos w=4u l=100u ng=1  $ diode in the straight phase, long for a low gm/ID
XMIRRORB MIRRORB MIRROR VSS VSS sg13_hv_nmos w=4u l=100u ng=1  $ diode in the crossed phase
XAMPLIFIER INTEGRATOR SUMMING VSS VSS sg13_hv_nmos w=4u l=100u ng=1  $ the mirror's geometry and current, so the summing node sits at the diode voltage
XAMPLIFIERLOAD INTEGRATOR VBP VDD VDD sg13_hv_pmos w=1u l=24u ng=1  $ 0.1 uA, as the sense branches
XINTEGRATE INTEGRATOR SUMMING cap_cmim w=45u l=45u  $ 3 pF sets the loop's unity gain near 10 kHz

* CORRECTING TRANSCONDUCTOR
* The pair compares the integrator with the mirror's diode voltage, the summing node's level. Its
* drains feed the fold nodes ahead of the bottom chopper, and two sinks return its common-mode current.
XCORRECTTAIL CORRECTSOURCE VBP VDD VDD sg13_hv_pmos w=12u l=12u ng=1  $ 1 PU, 2.5 uA, a range of +/-1.25 uA
XCORRECTP CORRECTP INTEGRATOR CORRECTSOURCE CORRECTSOURCE sg13_hv_pmos w=2u l=20u ng=1  $ strong inversion, low gm for a wide input range
XCORRECTN CORRECTN MIRROR CORRECTSOURCE CORRECTSOURCE sg13_hv_pmos w=2u l=20u ng=1  $ matched to XCORRECTP
XRETURNFEED RETURN VBP VDD VDD sg13_hv_pmos w=12u l=12u ng=1  $ 1 PU, 2.5 uA into the return diode
XRETURNDIODE RETURN RETURN VSS VSS sg13_hv_nmos w=4u l=20u ng=1  $ 2.5 uA
XRETURNP CORRECTP RETURN VSS VSS sg13_hv_nmos w=2u l=20u ng=1  $ 1.25 uA back out of the P side
XRETURNN CORRECTN RETURN VSS VSS sg13_hv_nmos w=2u l=20u ng=1  $ 1.25 uA back out of the N side
.ends ripple_loop
