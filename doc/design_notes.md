# Design notes

Failures met while the first transistor-level amplifier was built, with their cause and fix.
Every figure is from the schematic, at tt unless a corner is named. Figures before a fix come from
`signoff sim` runs of the named bench during design, and figures after it from the clean-clone CI
run of commit 75ab212.

## THD at code 31 was -47.7 dB, pure HD3

The first whole-amplifier thd run gave -47.7 dB against the -50 dB limit, and the third harmonic
alone. Halving the output halved HD3 twice over, so it was a plain cubic. A closed-loop DC sweep
showed the input pair's differential current linear to 0.07% at 4 mV, while the output was
compressed by 2%, so the feedback transconductance grew at the ends of the swing.

The cause was the first cmfb. Its two pairs had triode degeneration with the gate at VDD, and each
degeneration resistance followed its own pair's source potential, which moves with half the input
difference. The sensed common mode was then not an exact average, and the loop settled 8.6 mV above
VOCM at both ends of the swing. gm_fb's triode gates are referenced to VOCM, so that shift raised
their overdrive by 1.5% and the feedback transconductance with it.

We replaced the cmfb pairs by plain NMOS pairs at gm/ID 6, whose split is an odd function of the
input, on 5 uA tails of 12 um length with a bias diode of their own. The shift over +/-0.4 V of
differential output fell to 0.3 to 0.6 mV, and THD to -67 to -74 dB at the five corners. The
block row ``rt_cm_shift`` (1.5 mV at most) keeps it there.

## THD read -64 dB on a linear stand-in

Before the blocks existed, the thd bench was run on behavioural stand-ins and read -64 dB. The
record was interpolated onto a uniform grid of 4096 points a period, and the ADC's 20 kHz switching
edges folded onto harmonics 7 and 9. measure/thd.py now integrates the Fourier sums over the
simulator's own time points, and the same stand-in reads -144 dB.

## gm_fb units of one finger had no headroom

A feedback unit of 100 um2 in one finger is limited to W/L of 1 by the model's 10 um finger. It ran
at gm/ID 5 with 1.11 V of Vsg at ss_cold, which left the 15 uA tail 0.19 V against a 0.26 V Vdsat.
A unit is now four fingers of 10 um by 2.5 um, so Msub has 24 fingers and Mmain 8, and the tail
keeps 0.23 V above Vdsat at ss_cold at full swing.

## gm_fb triode wells at VDD starved the replica at ss_hot

With the triode halves and their replica in wells at VDD, body effect raised |Vth| to 1.07 V and
the replica's NU sink left saturation at ss_hot. The wells now sit at the follower's source, the
replica's own tie, so Vth and body effect cancel between the halves and the replica. At full swing
the ends of the halves rise 0.19 V above their well, which costs under 0.1 nA at 125 C.

## The fold node at 0.55 V left the sinks 0.07 V at ss_hot

The interface put the fold nodes at 0.55 V, but the fold sinks' Vdsat is 0.36 to 0.48 V. VCN is now
made by an NC diode on 3.5 NU in series, so an NC stacked on NU-density sinks leaves them 0.21 to
0.34 V above Vdsat at every corner, and the fold nodes sit at 0.6 to 0.83 V.

## The first cmfb tails had no room at ss_cold

Tails mirrored from VBN keep the NU's 0.38 to 0.40 V of Vdsat whatever their width, which leaves
no room under the cmfb pairs at 3.0 V with VOCM at 1.5 V. The cmfb tails now have a diode of their
own at gm/ID 12 (Vdsat 0.14 V at ss_cold), fed from one PU.

## The pair is at gm/ID 24.3, not 25

A 1600 um wide pair gave gm/ID 23.7 and 2000 um gave 24.0, so the pair is 2400 um by 0.8 um
(1920 um2, 3.1 pF). The plan's 25 would need a much wider pair for little gain. The span is
20.5 dB or more and the top gain 39.8 dB or more at every corner, so the margin that finding R4
asked for is there.

## Sizing sweeps read one operating point at every step

The first gm/ID tables held the same gm, gds and noise at every gate voltage. ngspice keeps the PSP
device's own outputs along a DC sweep only while they are on the save list, and `reset`, which
each new length needs, clears that list. sizing/gmid.sp now gives the save list again after every
reset. The PMOS flicker slope of the kit is 1.152, not 1, and sizing/size.py scales the 1 Hz
density with it; the estimate then agrees with the noise bench within 6%.

## Noise at tt is 28% below the plan's 26 nV/rtHz

The noise bench reads 18.8 nV/rtHz at tt and 24.4 at ss_hot, where the plan expected 26 and 32.
The pair is 1920 um2 a device instead of 1300, and the kit's PMOS flicker density falls as
f^-1.152, so at 1 kHz it is 2.8 times below a 1/f line through the 1 Hz value that the plan's
budget used.

## Wider fixed-sink fingers moved the output common mode

The first drawn rt_stage gave the fixed sinks four fingers of 6.875 um, so that they shared rows of
four with the tracked sinks. They mirror the 5 um NU diode of gain_bias, and the wider fingers
carried about 1.2% less current. The split loads then took 2.66 uA instead of 2.5 uA, cmfb held
7.7 mV of static offset at ss_cold, and the output common mode moved by 2.0 mV over +/-0.4 V of
swing (row ``rt_cm_shift``, 1.5 mV at most, missed at three corners). On the extracted core THD fell
to -56.4 dB at ff_cold, below the stretch row. Figures are from `signoff run` of the three
configurations during layout.

The fixed sinks are again five fingers of 5.5 um each, in rows of five whose odd finger swaps ends
between the top and bottom row, so both sides keep one centroid in x. The shift is back to 0.30 to
0.57 mV and THD to -66.6 to -73.3 dB on the extracted core (`signoff sim` of ``rt_block`` and
``thd`` at the five corners).

## The core is over its area budget

The drawn core is 72,513 um2 against the plan's budget of 60,000 um2 (signoff's area figure in the
clean-clone CI run of commit 6a0363a). The blocks are close to their estimates except rt_stage
(16,249 against 11,000 um2), whose fixed-sink rows of five 25 um long fingers set its width. The
rest is the routing channel, which spans the full width of the four blocks side by side, and the
space above the shorter blocks. Area is reported, not bounded, so the core stays as drawn.

## Layout notes

- gm_in's replica tail had three 10 um fingers, which cannot share drain columns in a symmetric
  row. The tail and its replica are now 16 and 4 fingers of 7.5 um, with W and L unchanged.
- The tracked sinks and the replica diode of rt_stage share 10 um fingers, so the tracking mirror
  matches finger for finger.
- Known limits of the first drawn core: gm_fb's triode halves have three fingers each around
  the shared MID node, so their centroids sit a third of a finger pitch apart; rt_stage's loads
  keep each side's centroid but the fixed and split loads of the two sides are up to one finger
  apart; and the metal2 feeds to some pads of rt_stage and cmfb pass over the PMOS load rows.

## The ADC capacitor was missing from every small-signal run

The first model run at tt put the closed-loop bandwidth at 38.0 kHz with 12 pF on each output,
while the gain bench read 40.5 kHz at code 31. A gain run with the ADC capacitors raised from
2 pF to 20 pF gave the same response, so they were never connected. ngspice's sw element stays
open in .ac and .noise whatever its control voltage, and the benches had held the ADC in track
through such a switch. The gain, loop, noise and cmrr rows had been measured with 10 pF loads.

The clocked runs (thd, supply, function, powerup) keep the sw elements. Unclocked runs now hold
the capacitor through behavioural conductances of 1 mS set by the same control voltage, which the
loop bench still alters between track and reset. At tt the bandwidth fell from 41.0 to 36.6 kHz
and the loop's crossover to 36.8 kHz, with the phase margins unchanged, while thd (-69.9 dB) and
powerup (82.1 us) read as before (`signoff sim` of the eight amplifier benches at tt on the
extracted core).

## The first model missed the main distortion

The first model read HD3 from the DC transfers of gm_in and gm_fb alone and gave -89 dB at
0.8 Vpp and tt, against -69.9 dB on the transistors. Both stages compress, and in the closed loop
their cubics nearly cancel. The distortion that remains comes from the mechanism of the first
cmfb failure above: the output common mode moves with the swing, and gm_fb's triode gates follow
VOCM, so the feedback transconductance moves with it.

The rt_stage run now sweeps the differential output with the fold currents held balanced and
records the common mode, and the gm_fb run sweeps the output over nine common-mode steps of 5 mV.
The model reads the feedback transfer along the common mode that the outputs actually take, and
also takes Gm_fb,main at the static common-mode error of cmfb (-1.7 to -3.3 mV). It then gave
-69.7 dB against -69.9 dB at tt, and its gain error fell from 0.082 to 0.033 dB.

## Mismatch steps of the model failed to converge at the cold corners

The model moves one device parameter at a time and solves the operating point again. With a
10 uS servo standing in for gm_fb, the rt_stage run lost its operating point at ff_cold, and at
ss_cold after a first fix, in both cases through gmin and source stepping to a supply of zero.
The servo is now 1 mS and the outputs, fold nodes and replica node get nodesets at their
expected levels. All five corners converge, and the shifts are unchanged where both versions
ran.

## Limits found by the characterisation

The characterisation (`make characterise` on commit e6c6d37, doc/characterisation.md) found no
miss of the specification, but five limits that a user of the IP must know. Each is in the
datasheet's application notes, and none was designed out.

- At code 0 the output leaves 1% of its small-signal gain at 72 to 100 mV, far below the 0.4 V
  peak of full scale. The input pair runs on about 3.5 uA of tail there and is not degenerated, so
  its own range (6 to 11 mV at the input) sets the limit. THD is specified at code 31 alone.
- A change from code 0 to 31 moves the output common mode by up to 0.30 V for about 3 us, while
  the bank's VTAIL settles, and the output settles to 1% in 18 to 26 us.
- With 25 us of track, the ADC's kick has settled to -2.1 LSB of a 12-bit converter at ss_hot,
  the corner of the lowest bandwidth (29.4 kHz), and to -0.7 LSB at tt.
- The gain drifts by -0.15 %/C at code 31 (2.2 dB from -40 to 125 C). The pair's gm/ID near weak
  inversion falls roughly as 1/T, and the degenerated Gm_fb moves less. The architecture expected
  this drift and sized the top gain at 41 dB for it, and a user needs a temperature calibration.
- A 10% error of IREF moves the gain by about 0.4 dB and the bandwidth by 5%, because Gm_fb
  grows more slowly with the reference than Gm_in.

## Chopped mode: the first ripple loop fed the signal back

The first ripple loop sensed the outputs with a PMOS pair and demodulated with a clock a quarter
period late, because the offset's ripple at the outputs is a triangle whose average over each
phase is zero. On a schematic run at tt with ideal phase sources (a design aid only), the chopped
gain read 45.4 dB at code 31 and 36.3 dB at code 0, against 40.9 and 20.2 dB in continuous mode.
The baseband signal, demodulated in quadrature and integrated, leaves a triangle on the
integrator whose peaks sit mid-phase, and the bottom chopper returns its average at baseband as
positive feedback. That feedback over the main loop's equals the ripple loop's unity-gain
frequency over the amplifier's bandwidth, so no sizing of this loop could make it small.

The loop now senses the slope of the outputs through 1 pF capacitors into the sources of two
common-gate devices, and demodulates in phase. The slope of the offset's triangle is a square in
phase with the chopping, while a baseband signal reaches the integrator only as its own slope,
chopped, which the bottom chopper turns into no baseband current. The chopped gain then read
0.05 dB below continuous mode at both codes.

## Chopped mode: a passive integrator left 31 uV of ripple

With the mirror's output node as the integrator, ten fixed-seed samples at tt (schematic, ideal
phase sources) left up to 31 uV of input-referred ripple, and the residual grew with how far the
correcting pair's input sat from balance (0.31 V in the worst sample). The choppers' switched
junctions at that node leak its deviation back as a conductance, which limited the loop's DC
gain to about 30. Chopping the mirror as well, so that its mismatch alternates, was not enough.

The integrating capacitor is now a Miller capacitor around a common-source stage with the
mirror's geometry, so the summing node and every switched node stay at the diode voltage. The
same three samples then left 0.14 to 0.20 uV of ripple, and the loop settled 70 us after CHOP
rose.

## Chopped mode: the disabled ripple loop broke the operating point at ss_cold

The first ripple loop cut its own supply in continuous mode and pulled the cut supply and the
integrator to VSS. Its other nodes then floated between off devices, and every bench's operating
point failed at ss_cold (gain and offset benches, with the clock held in the straight phase).
The loop now stays biased in both modes. In continuous mode it shorts its Miller capacitor, so the
integrator rests at the summing node's level, and two NMOS switches keep its correcting currents
off the fold nodes. The operating point converges at every corner, and the loop's 5.3 uA are
drawn in both modes. The sense capacitors load each output by 1 pF in both modes, which lowered
the bandwidth at tt from 36.6 to 34.3 kHz.

## Chopped mode: clock generators and the simulator

Three clock generators were tried before one converged everywhere.

- A generator with the non-overlap made by two cross-coupled NOR gates, and a divider whose latch
  clocks were the raw CLK and its complement, lost its operating point at ss_cold and ff_cold.
  With slow CLK edges both latches were open together for an instant, and the divider toggled on
  both edges.
- Latch clocks made as two non-overlapping phases by a second cross-coupled NOR pair stopped the
  double toggling, but both NOR loops still failed the operating point at the cold corners.
- The clock as built has no loop that has to settle at the operating point. The latch clocks are
  plain gates of CLK and a delayed copy, and so is the non-overlap: PHI1 is requested while the
  divider's output and its delayed copy are both low, PHI2 while both are high. It converges at
  every corner, divides exactly by two with CLK at 45/55 and gives 12 to 36 ns of gap.

Even with no loop, the clock held in reset failed the whole amplifier's operating point at
ss_cold (gain, noise, thd and loop benches), while the amplifier with ideal phase sources in its
place converged. At -40 C a chain of logic gates, each with a gain of hundreds, left gmin and
source stepping stuck. The divider and the non-overlap logic now run from a supply that a PMOS
header connects only while CHOP is high, and an NMOS holds it at VSS otherwise. The phase drivers
stay on VDD, and in continuous mode CHOPB forces PHI1B low and RUN forces PHI2B high. The thd
bench's operating point at ss_cold then converged. The logic's nodes are held only by leakage
while its supply is off, so every node gets 1 Tohm to ground (rshunt), which also let the gain
bench converge at ss_cold before the supply was gated.

The simulator needed two options of its own in every chopped bench. With the default charge
tolerance, a time step across a CLK edge settled the divider's latches in the wrong state at some
corners, or stopped with "timestep too small", and a relative tolerance of 1e-3 did the same at
tt. chgtol=1e-16 removes both. trtol=50 then halves the time steps after each phase edge. The
clock's logic uses 1 um channels and 10 fF wire loads on its nodes, which keeps its edges in the
nanosecond range that the simulator resolves in few steps.

## A stopped CLK source still set the time steps

The first continuous runs with the CHOP and CLK pins took 180 s for 2 ms of the thd bench at tt,
against 5 s before. The board's CLK source had an amplitude of zero in continuous runs but kept
its 5 us period, and every edge it would have had was a breakpoint of the transient. A stopped
clock now starts its first edge after a second, and the same run took 63 s. That is still about
twelve times the first amplifier's 5 s for 2 ms (its whole 12 ms record took 30 s), and the
whole CI run took 83.4 CPU-minutes against 21.6. The cause is not understood yet.

## A delayed release of the clock broke the continuous start-up at ss_cold

To make the gated logic power up in a known state, RUN was made to rise about 150 ns after CHOP
through a weak PMOS into a 160 fF gate capacitor, and a 0.5 pF reservoir was put on the logic
supply. The clock's own bench then ran to the end in eight of ten runs instead of six. In the
clean-clone CI run of that change the powerup bench at ss_cold, a continuous-mode run with CHOP
low, stopped with "timestep too small" at node iref 22 us into the supply ramp, so the powerup
row and the cmfb_reversed fault failed. The change was taken back, and the clock as built is the
one that the clean-clone CI run of b7ca5ca signed off.

## The chopped amplifier stopped at its clock edges

The chopped amplifier with its transistor clock stopped with "timestep too small" at every corner,
always within a few nanoseconds of a CLK edge, of CHOP rising or of the phase drivers waking up in
a slow supply ramp. The node that ngspice names (iref) is only the first in its list that had not
converged. Design-aid runs with the kit's model parameters copied and one switch changed (never part
of the product) found the cause: with impact ionisation turned off in the PSP model
(swimpact = 0), the same runs went through every edge at every corner, while turning off gate
current, GIDL or the full junction model changed nothing. No single device carried the fault. Any
half of the core's devices with impact ionisation on was enough to stop a run, and no eighth was.
More Newton iterations a time point (itl4 up to 100), a capacitor on every node (cshunt), other
integration methods and tolerances did not help, while time steps of 5 ns or less through the edge
did. Once the Newton iteration overshoots at an edge the run never recovers, however small the
step becomes.

The fix follows the cause. Impact ionisation grows steeply with the voltage across a conducting
device: for the kit's NMOS about 4% of the drain current with 3.6 V across it, and a thousand times
less with half of that. Every NMOS path of the clock that switches the whole supply is now two
devices in series, so none conducts with more than about half the supply across it, and every NMOS
of the clock is 1 um long or more (the first clock at 0.45 um stopped at ff_cold on its own bench).
The first inverter after CLK is long and slow, so its output takes several nanoseconds to cross the
supply, and every logic node carries 20 fF of estimated wire load. The clock's own bench, with the
1 Tohm from every node that the sign-off configuration sets, ran to the end in 39 of 40 runs (five
corners, eight CLK phases each); the clock with single pull-downs ran in 4 of 8 at ff_cold. The one
miss was at tt, in the supply ramp, as the logic woke at 0.75 V. A run with the same netlist, options
and ngspice repeats exactly, so CI repeats the runs recorded here.

In the whole amplifier the board also puts two bursts of time points 2 ns apart into every 0.999 CLK
periods. They drift through the CLK period and restart the integration at first order. Over
chop_function's 0.35 ms of chopping at the five corners and two CLK phases:

| Clock and board | Runs to the end |
|---|---|
| first clock (cc14acd), tt only | 0 of 1 |
| new clock with a fast first inverter and 5 to 10 fF wire loads | 0 of 5 |
| the same with drifting bursts | 2 of 5 |
| gentle clock, weak keepers, drifting bursts | 10 of 10 |
| gentle clock, clocked keepers, no bursts | 5 of 10 |
| gentle clock, clocked keepers, drifting bursts | 8 of 10, both misses at ff_cold |
| series pull-downs (as committed), drifting bursts | 10 of 10 |

Bursts held exactly on the CLK edges stopped the one run tried, at tt. The 10 ms supply ramp in
continuous mode stopped the same way at ff_cold, 1.59 ms in, as the phase drivers woke at 0.57 V of
supply, and now runs with a maximum step of 2 us; the 100 us power-up stopped at ff_cold 18 us in and
now runs with 0.5 us. Both runs predate the series pull-downs.

## The first clock powered its logic only in chopped mode

The first chop_clock powered its divider and non-overlap logic from a header that CHOP turned on.
Its latches then woke in an arbitrary state: the clock's own bench paired the phases the wrong way
round at tt and ss_cold and stopped at ff_cold as CHOP rose. The clock now stays powered. A
missing-edge detector and CHOP together make its reset, and in reset two NANDs force the master and
the slave of the divider, so every other node follows whatever CLK does and the operating point has
one solution. The divider, the non-overlap and the drivers are 40 devices with single pull-downs,
against 86 in the first clock; with the detector, the reset, the input inverters and the series
pull-downs the clock is 69. Each latch is held by a clocked keeper: with weak keepers that were
always on, the master's keeper fought its input in reset and drew 20 uA in continuous mode (171 uA
of supply current against 151 uA). The whole amplifier's nominal operating point now converges at
every corner without the 1 Tohm from every node to ground that the unpowered logic needed, but some
mismatch samples of the offset and CMRR benches at tt, and rt_block at ss_cold, fail without it, so
the option stays.

## A stopped clock ran the ripple loop away

With CHOP high and CLK stopped, the ripple loop's integrator kept integrating the mismatch of its
sense branches, with nothing to return it. The clock now holds a detector of two timer nodes, each
pulled up during one level of CLK and drained by a 60 nA sink. About four CLK periods without an
edge (17 to 30 us over the corners) let one of them fall, the clock returns to reset and the
straight phase, and the ripple loop shorts its integrator and parks its correcting currents on their
return diode. When CLK returns, chopping restarts with PHI1 falling first. Both timer nodes start at
VSS, so after a supply ramp with CHOP high the clock also stays in reset until CLK has shown both
levels.

## The ripple loop reads the ADC's kicks

chop_adc runs the chopped amplifier at full scale with the ADC clocked at 20 kHz, as on the board
(0.76 Vpp at code 31, a 20 kHz input that peaks at every track edge, so each kick draws near
full-scale charge of one sign). It ran at tt on the nominal circuit, extracted core with the clock,
choppers and ripple loop as schematics, in a `signoff sim` run of the bench as committed. The gain
error is taken against continuous mode with the ADC clocked, so the kicks' own share cancels.

| Figure | ADC clocked | ADC in track |
|---|---|---|
| Chopped gain at 20 kHz | 39.568 dB | 39.590 dB |
| Gain error against continuous mode | -0.162 dB | -0.157 dB |
| Ripple at f_ch, input-referred | 11.4 uV | 2.47 uV |
| Chopping's share of that ripple | 18.3 uV | 2.47 uV |
| Sample error at the board's sampling instant, input-referred | -66.2 uV | -38.3 uV |

The kicks move the chopped gain by 0.005 dB, but the ripple loop settles its integrator 4 to 8 mV
away from its value with the ADC in track, to null the kicks' own component at f_ch, and chopping's
share of the ripple rises to 18.3 uV, above the 10 uV that chop_ripple allows with the ADC in track.
What the ADC sees is the output at its sampling instant. Design-aid runs that moved both ADC edges
through the chopping phase gave these sample errors at the input:

| ADC edges after a CLK rising edge | Ripple at f_ch | Sample error |
|---|---|---|
| 0.2 us | 23.2 uV | +59 uV |
| 1.25 us | 16.4 uV | +56 uV |
| 2.3 us | 6.9 uV | +13 uV |
| 2.7 us | 4.0 uV | -7 uV |
| 3.71 us (about the board's timing) | 11.4 uV | -63 uV |
| 4.8 us | 17.0 uV | -98 uV |

With the ADC in track the sampled gain moves from -0.58 dB to -0.24 dB across a phase (CH_fb's
sawtooth), and only in the middle of the phase does it equal the period's mean. So the ADC is to be
clocked from CLK (CLK/10 at 200 kHz) and to sample in the middle of a chopping phase. The rule is in
the README and waits for the datasheet's chopped-mode column (signoff/pending). The sample errors of
the second table come from a least-squares fit, so they differ slightly from the bench's own figure
at the board's timing.

## The chopped ripple read high 55 us after CHOP rose

The first chopping-frequency sweep took its figures from 60 to 160 us, 55 us after CHOP rose, as
chop_function does, and read 3.2 to 16.6 uV of ripple on the first two mismatch samples. A rerun of
the first sample at 100 kHz read 5.26 uV there and 2.20 uV from 160 to 260 us, while its offset
(-16.0 against -15.7 uV), gain shift (-0.314 dB in both) and input current agreed within 2%. The
ripple loop of a mismatch sample is still nulling its ripple 55 us after CHOP rises, so the sweep
now takes its figures from 160 to 260 us. chop_offset takes its own from 150 to 350 us, and
chop_function's ripple figure, from its earlier window, is not a row.

## The clock-stop bench stopped after CLK returned

As committed at 5fd8e8f, chop_clock_stop (`make chopped`) stopped with "timestep too small" at tt
in both of its runs, 24 us after CLK returned from being held high and 11 us after it returned
from being held low, at a CLK edge. The board's bursts of time points start on the CLK edges when a
run starts and drift 5 ns a CLK period, so after the 2 ms stop they sat 2 us from the edges, and a
restart met its edges as a run without bursts does (see the impact ionisation note). While CLK was
held they were also nine tenths of the run's time points: 123,517 of 134,405 in the held-high run,
each burst of 31 points costing about 145 time steps.

The bench now ends the bursts 100 us into each run, long after the missing-edge reset, by altering
the burst source to a flat level, and starts a second set on the last CLK rising edge before CLK
returns, so the restart meets its edges as the start of a run does. Design-aid runs at tt that
restored the first set's drifted bursts at 1.95, 2.0, 2.02 or 2.025 ms, or kept one 4 ns pulse a
period through the stop, all stopped at the first CLK rising edge after the restart. With the second
set, both runs went to the end at all five corners on the nominal circuit, the outputs settled
within 10 us of CLK returning at every corner, and the held-high run at tt took 43,820 time points.
On the first two mismatch samples at tt the held offset was 1.16 and 0.39 mV and the outputs settled
within 40 and 20 us. A run of the bench still costs 12 to 13 CPU-minutes a corner on a loaded machine
(695 to 790 CPU-s in the design runs), because its 0.4 ms of chopping costs as much as before, so it
stays outside CI (signoff/pending).

## The chopped power-up stopped at ff_cold

With a maximum step of 0.2 us, chop_powerup stopped with "timestep too small" at ff_cold 23.9 us
into its 100 us ramp, at about 0.86 V of supply, as the clock's logic woke; tt, ss_cold, ss_hot and
ff_hot ran (`signoff sim` run of fd3c4b1). With 50 ns it stopped at the same time. With 0.1 us it
ran to the end at all five corners and settled in 140, 150, 120, 120 and 100 us (tt, ss_cold,
ss_hot, ff_cold, ff_hot) in design runs of the same netlist, at 330 to 400 CPU-s a run, so the
bench now uses 0.1 us.

## The disabled ripple loop left two nodes to its current sources

In reset the ripple loop's correcting pair fed its two drains with nothing but the return sinks,
so each drain sat wherever two equal current sources left it, near a rail. The drains are now
parked on the return diode in reset, close to the fold nodes' level, so releasing the loop moves
them little.

## What a transient costs

Design-aid runs on one machine (8 cores, often shared with other runs, so the CPU figures carry
some 20% of spread) measured where the time of a transient goes. The cost of a time step follows
the number of transistors in the netlist, whether they switch or not: ngspice evaluates every PSP
device at every Newton iteration, about 13 us each. The first amplifier had about 75 devices; with
the choppers, the ripple loop and the clock it has about 200.

| thd bench at tt, 12 ms, ADC clocked (16.4k to 16.8k time steps) | CPU-s |
|---|---|
| commit 08763b2, before the chopped mode | 51 |
| commit cc14acd, the first chopped hardware (86-device clock) | 166 |
| the same, the clock replaced by static sources | 104 |
| the same, the clock and the ripple loop replaced by static sources | 74 |
| this clock (54 devices at the time of the run) | 146 |
| this clock without the 1 Tohm from every node | 163 |
| with ngspice's device bypass on | no change |

The 1.5 times target for this bench is missed (signoff/pending). The thd bench now holds the ADC
in track, as the other benches do outside powerup, supply and char_adc_kick: each ADC edge cost
about 15 time steps, five sixths of the record, and the harmonics of 100 Hz do not see the kicks.
In track, THD reads 1 to 1.5 dB worse (-69.5 against -70.9 dB at tt) and the bench costs a third.
The function bench holds the ADC in track for the same reason.

| chop_function's chopped run at tt | time steps a CLK period | CPU-s a tenth of a millisecond |
|---|---|---|
| first clock, trtol = 50 and chgtol = 1e-16 | about 440 | 70 to 80, stopped at 74 us |
| this clock, default tolerances | 350 | 93 |
| this clock, chgtol = 1e-16 | 800 | 169 |
| this clock, trtol = 20 | 525 | 81 |
| this clock, trtol = 50 | 395 | 59, stopped at 129 us |

Most of the steps sit in the 60 ns after each CLK edge, where the clock's logic and then the
choppers switch, and in the amplifier's response to the chopper edges. The 15 CPU-s target is
missed after these attempts (signoff/pending), so chop_function and its fault run in CI at tt only.

Every operating point of the whole amplifier takes 1,600 to 2,200 Newton iterations (4 to 5 CPU-s
at tt), because a plain Newton iteration from the kit's initial junction voltages never converges
and ngspice falls back on gmin stepping. The gain bench solves 32 of them, the model bench 32 more,
and the mismatch rows one to five a sample, so they are half of the CPU of CI. A .nodeset of every
node from the last solution brought an operating point down to 12 iterations, but only with the
exact solution: from the neighbouring code's solution it fell back on gmin stepping again. A DC
sweep of one code source through the 32 codes did the same at every step, because the five gain
pins jump a whole supply between codes. The model's comparison run now drives the pins through
decoders whose bits ramp from one code's levels to the next, and sweeps the code in steps of 0.05:
each step then starts from the last one's solution, 621 steps take 3,600 iterations against 45,000,
and the model bench costs 8 CPU-minutes for the five corners against 16, with the same gain errors
to 0.004 dB. The held-clock bench reads its offset and gain from one such sweep of the input. The
gain bench still needs an operating point of its own for each code's .ac.

## The clock's impact ionisation and the cost of a chopped run

A fourth attempt at the 15 CPU-s target looked for a looser tolerance that the chopped runs survive.
Design-aid runs, never committed as product, on one machine: chop_function as at ba23cc3 at the five
corners with CLK at 45/55 and 55/45, and the clock's own bench the same way.

| chop_function, reltol and board | Runs to the end |
|---|---|
| 1e-4, drifting bursts (as committed) | 10 of 10 |
| 1e-4, no bursts | 3 of 10, seven stopped 136.25 us in, at a CLK edge |
| 1e-3, drifting bursts | 3 of 10 |
| 1e-3, no bursts | 1 of 10 |
| 1e-3, no bursts, ideal phase sources in place of chop_clock | 5 of 5 (CLK at 50/50) |
| 1e-3, no bursts, chop_clock running on its wire loads alone, ideal phases to the amplifier | 2 of 5 (CLK at 50/50) |

With ideal phases the chopped run took about 150 time steps a CLK period and 17 CPU-s a tenth of
a millisecond at tt, and gave 40.35 dB at code 31, as the clock does at reltol 1e-4. So the clock's
own logic is what stops the runs and what costs most. The clock's bench at reltol 1e-3 ran to the
end in 7 of 10 runs. With the kit's model copied and impact ionisation turned off in chosen devices:

| Clock bench at reltol 1e-3, impact ionisation off in | Runs to the end |
|---|---|
| none | 7 of 10 |
| every device of the clock | 10 of 10 |
| every PMOS of the clock | 10 of 10 |
| every NMOS of the clock | 7 of 10 |
| the divider (24 devices) | 10 of 10 |
| the divider's 12 PMOS | 9 of 10 |
| the NAND pull-ups, the clocked inputs or the keepers alone | 6 to 8 of 10 |

The kit's hv PMOS has a weaker impact ionisation than its NMOS at the supply, but a steeper one
(exponent coefficient 38.6 V against 22.0 V), so a Newton iterate a few volts beyond the supply
multiplies it by far more. Circuit changes tried against it, at reltol 1e-3 on the clock's bench:

| Change to the clock | Runs to the end |
|---|---|
| every PMOS as two in series | 1 of 10 |
| the divider's PMOS as two in series | 2 of 10 |
| the divider's PMOS 1.5 um long | 6 of 10 |
| 60 fF on the divider's and the non-overlap's nodes | 6 of 10 |
| 20 fF on every stack node | 9 of 10 |

None reaches 10 of 10, so the chopped runs keep reltol 1e-4 and the drifting bursts, and the cost
stays about 83 CPU-s a tenth of a millisecond (signoff/pending). The chopped rows run at tt and at
the corners that bound them in the design runs of ba23cc3: ss_hot has the lowest gain at code 31
(38.97 dB) and ff_hot the largest shift (0.37 dB).

A fifth attempt measured where a chopped run's time goes, in design-aid runs of chop_function's
chopped part at tt. Over its first 40 us of chopping, the committed run took 5,237 time steps and
19,199 Newton iterations, and 3,224 steps without the bursts. With ideal phase sources in place of
the clock it took 3,891 steps, 1,747 without the bursts and 1,047 at reltol 1e-3, so the clock's
logic nearly doubles the steps. Over the whole 0.31 ms the bursts are 40% of the time steps (39,376
against 23,732 with one 4 ns pulse a period instead) but only 20% of the CPU (340 against 270
CPU-s), because a step inside a burst needs few iterations. Three changes were tried, each at the
five corners and two CLK phases:

| Change | Runs to the end |
|---|---|
| one 4 ns pulse a period in place of the bursts | 7 of 10, ff_cold and one tt run stopped at 156.25 us |
| trtol = 50 (27,500 to 28,000 steps where it ran) | 6 of 10, tt stopped at 71 and 136 us, ff_cold at 5 us |
| the divider on a supply one NMOS threshold below VDD, clock bench at reltol 1e-3 | 7 of 10, and the phases lost their order |

None is robust, so the chopped benches stay as they were and the cost target stays in
signoff/pending.

## Accuracy of the chopped figures

A chopped offset of 10 uV is 1.1 mV at the outputs at code 31, on nodes near 1.65 V, where reltol
1e-4 allows about 0.17 mV a node. We reran two chopped runs at tt with reltol 1e-5, trtol at its
default in both, as in every chopped bench: chop_offset on the first fixed-seed mismatch sample
(CLK at 45/55) and chop_function on the nominal circuit. The runs at 1e-4 are `signoff sim` runs of
commit 59a2537 and the clean-clone CI run of 5fd8e8f, and the same decks were run with the option
changed, on the schematic clock, ripple loop and choppers and the extracted core.

| Figure | reltol 1e-4 | reltol 1e-5 |
|---|---|---|
| Chopped offset, sample 1 | -15.746 uV | -15.748 uV |
| Ripple at f_ch, sample 1 | 2.226 uV | 2.229 uV |
| Input current, sample 1 | 0.188 nA | 0.115 nA |
| Chopped gain at code 31, nominal | 40.3498 dB | 40.3500 dB |
| Gain shift against continuous mode, nominal | 0.31038 dB | 0.31031 dB |

Offset and ripple agree within 0.003 uV and the gain shift within 0.0001 dB, against 2 uV and
0.02 dB, so the chopped figures at reltol 1e-4 stand. The input current moves by 0.07 nA, which is
small against its 2 nA limit. The tighter runs took 682 and 649 CPU-s. The nominal circuit itself
reads -13.1 uV of chopped offset, and the first two samples -15.7 and -14.4 uV, so at tt the chopped
offset is mostly systematic.

## Operating points without the direct Newton attempt

Every operating point of the whole amplifier fell back on gmin stepping after a direct Newton
attempt that never converged. Starting at gmin stepping (`optran 0 1 1`) found the same solution
to 4 nV in 656 iterations against 1,559 for code 31 at tt, and 3,541 against 9,111 for one CMRR
sample; over eight decks of the sign-off (mismatch samples, cold corners, loop, noise, thd) it saved
0 to 60% of the iterations with the same figures to eight digits. The benches that start from zero
supply (powerup, supply_ramp, chop_powerup) keep the direct attempt, which converges there at once:
started at gmin stepping, chop_powerup stopped with "timestep too small" 20.6 us into its ramp at
tt, and powerup's settling times moved by up to 0.02 us. The offset bench now reads its
output offset from the .ac's own operating point (option keepopinfo), one operating point a sample
instead of two, and the gain, loop and CMRR benches take the supply from the deck instead of a first
operating point of their own.

Two transients were shortened to pay for chop_function at ss_hot and ff_hot. The function bench
integrates one 1 kHz period a millisecond after the operating point and one after the code change,
instead of three from 2 ms, in 4 ms instead of 10; it gave 41.00303 dB at tt, as before.
chop_function's code-31 window starts 60 us into the run instead of 100 us, 55 us after CHOP rises,
and the run is 0.31 ms instead of 0.35; in a design run at tt and ff_hot the code-31 gains and
shifts matched the longer run's to 0.001 dB. With 40 us instead of 50 us after the code change the
code-0 shift read 0.005 dB larger, so that wait stays at 50 us.
