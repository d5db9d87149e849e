Design review
=============

The plan was reviewed before any circuit was written, by reviewers who saw only the
specification and the plan. A second review of the plan added two cases. Every finding below
was fixed in the plan or in the circuit, and no limit was eased. The last column names the run
in this repository that covers it. Figures quoted here are from the schematic, in the CI run of
commit 75ab212. Rows named ``pga:...`` are rows of ``signoff/pga.toml``;
block rows (``fb_...``, ``rt_...``, ``bias_...``) are the project's own rows in the same file.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Flicker noise budgeted for the input pair alone. With the kit's PSP flicker parameters a
       400 um2 pair and small fold sinks give about 40 nV/rtHz at tt and 49 at ss_hot, against
       the 40 nV/rtHz limit.
     - high
     - Pair devices of 1920 um2 each, fold sinks of 1690 um2 per side at gm/ID 4, loads of
       576 um2, feedback units of 100 um2. Flicker is budgeted at ss_hot.
     - Row ``noise_top`` at every corner (``benches/noise.sp``). The per-device breakdown at
       ss_hot belongs in the datasheet, which is not written yet.
   * - R2
     - A triode degeneration biased by a diode from VDD sits about 0.86 V short of conducting,
       because of body effect; gm_fb falls to leakage and the outputs rail.
     - high
     - Two equal series triode halves biased by a diode-connected replica of one half with the
       same well tie (see case 1 below for where the replica hangs).
     - ``benches/gm_fb_block.sp`` at all five corners prints the Mmain transconductance and
       R_eff; rows ``fb_triode_overdrive``, ``gain_top`` and ``function``.
   * - R3
     - Layout pattern Msub Mmain Msub Msub Msub is 4:1, while every budget uses M = 3.
     - medium
     - 6:2 units a side, interdigitated; M is the one parameter ``m_split`` of gm_fb.
     - LVS of the drawn gm_fb (the ``gm_fb_unit_slip`` fault of ``signoff/pga_core.toml``),
       and ``model_split`` of the model bench, which reads M from the drain currents.
   * - R4
     - The input pair is in moderate inversion at code 31, so the span and the top gain fall
       short of the weak-inversion estimate.
     - low
     - Pair sized for gm/ID 24 at 20 uA and 27 C (W = 2400 um, L = 0.8 um). The span is
       estimated from the gm/ID tables at all corners by ``sizing/size.py``.
     - Rows ``gain_span``, ``gain_monotonic`` and ``gain_top`` at every corner
       (``benches/gain.sp``).
   * - R5
     - Settling measured against the output's own final value lets a common-mode loop stuck at
       a rail pass.
     - medium
     - ``settle_us`` counts until the common mode stays within 20 mV of V(VOCM) and the
       differential output within 50 mV of zero to the end of the run, and gives no figure
       otherwise (``measure/settle.py``).
     - Row ``powerup`` at every corner, the planted fault ``tests/faults/cmfb_reversed.patch``
       that must fail it, and the pytest cases in ``tests/test_measure.py``.
   * - R6
     - A failed operating point turns into an unsettled 10 us transient one, so offset and CMRR
       read on a half-settled circuit.
     - medium
     - Every deck opens its control section with ``optran 1 1 1 0 10u 0``: the DC methods are
       tried and the transient fallback is off, so a failed operating point aborts the run.
     - ``tests/test_benches.py`` and ``tests/test_operating_point.py``; signoff voids a run
       whose ngspice aborts.
   * - R7
     - The lowest bandwidth is at ss_hot, not at the corners the plan sized at.
     - medium
     - Sizing tables at all five corners; 40 kHz nominal.
     - Row ``bandwidth`` at every corner.
   * - R8
     - Small-signal runs held the ADC capacitor in track; in reset the common-mode crossover
       rises and the margin falls.
     - low
     - The loop bench runs both loops at codes 0 and 31 with the ADC in track and in reset and
       reports the lowest margin of each loop.
     - Rows ``pm_diff`` and ``pm_cm`` (``benches/loop.sp``).
   * - 1
     - Second review. The replica hung from the midpoint of the triode halves saturates the low
       half at 2 uA, below the 3.6 uA peak at 0.8 Vpp, and the midpoint moves with the square
       of the signal: HD3 near -27 dB.
     - high
     - The replica hangs from a PMOS follower of VOCM matched to the feedback devices, so its
       source sits at the common mode of the two sources; the halves run at 0.48 to 0.68 V of
       overdrive.
     - Rows ``fb_triode_overdrive`` (0.4 V or more) and ``fb_linearity`` at every corner, and
       ``thd_top``.
   * - 2
     - Second review. ``optran 0 0 0 100n 10u 0`` skips every DC method and takes the
       operating point from a 10 us transient, the opposite of its purpose.
     - medium
     - The benches use ``optran 1 1 1 0 10u 0``. A zero step turns the fallback off.
     - ``tests/test_operating_point.py`` shows the old line starting a transient operating
       point and the new one aborting a failed one; ``tests/test_benches.py``.
   * - L1
     - Review of the drawn core. With only the leaf blocks drawn, the straps between blocks sit
       in no configuration, so a core that crosses FP and FN between gm_fb and rt_stage passes
       every check and ships a latching amplifier.
     - high
     - ``circuits/pga_core.spice`` wires the four blocks and ``layout/core.py`` draws them as
       one cell, ``pga_core``. ``signoff/pga.toml`` lists it with its layout, so every amplifier
       row simulates the extraction of the whole core, channel wiring included.
     - LVS of ``pga_core`` in ``signoff/pga_core.toml``; every row of ``signoff/pga.toml``.
   * - L2
     - Review of the drawn core. A fault that patches a drawn block's schematic alone runs on
       the unpatched layout, or stops at LVS, and a crash is no catch.
     - high
     - ``tests/faults/cmfb_reversed.patch`` exchanges the drains in ``circuits/cmfb.spice`` and
       in the drawn quad together, and its build step (``make extracted``) redraws the core and
       merges its extraction again.
     - The ``cmfb_reversed`` fault of ``signoff/pga.toml``, which must fail ``powerup``.
   * - L3
     - Review of the drawn core. The model's circuit fault moves the model and the transistors
       alike, so it cannot fail ``model_gain``.
     - medium
     - A project row on the model's smallest step, ``model_min_step`` (at least 0.1 dB), which
       the fault must fail. ``tests/faults/bank_group_short.patch`` draws the 16-unit group of
       gain_bias with 15 units, so codes 15 and 16 set the same tail current.
     - The ``bank_group_short`` fault of ``signoff/pga.toml``. In the clean-clone CI run of
       commit e6c6d37 the model's smallest step read 0 dB at all five corners. In a ``signoff
       sim`` run of the patched copy at tt, ``gain_error_db`` stayed at 0.033 dB.
   * - L4
     - Review of the drawn core. Block benches that read device internals void on an extracted
       netlist, whose devices are renumbered.
     - medium
     - The rows that probe devices (``fb_*``, ``rt_*``, ``bias_*``) moved unchanged to
       ``signoff/blocks.toml``, a schematic-only configuration with the lock's corners. The
       cell benches of ``signoff/pga_core.toml`` read node voltages and terminal currents only.
     - ``signoff/blocks.toml`` and ``signoff/pga_core.toml`` in CI.
   * - L5
     - Review of the drawn core. Magic's extraction has one device a gate finger (814 against
       42), which would make the THD bench run for a quarter of an hour a corner and push CI
       past two hours on two cores.
     - medium
     - ``layout/merge.py`` merges each device's parallel fingers in Magic's netlist (widths,
       fingers and junctions summed, every capacitor kept), and ``signoff/pga.toml`` simulates
       that netlist as the core's ``extracted``. The THD record is cut to 2 ms of settling and
       one analysed period.
     - The CPU and wall time of ``make check``, recorded in the README; ``tests/test_merge.py``.
   * - M1
     - Review of the circuit as built. The sizing script printed the widths it solved for, not
       those in the circuits.
     - low
     - ``sizing/size.py`` reads W, L and ng of each listed device from ``circuits/`` and prints
       its expected gm/ID, gm and noise at each of the five corners.
     - ``make`` output.
   * - M2
     - Review of the circuit as built. gm_in had no VSS port, so its substrate ring would show
       as an extra net in LVS.
     - medium
     - gm_in has a VSS port, which ties its substrate ring.
     - LVS of ``gm_in`` in ``signoff/pga_core.toml``.
   * - C1
     - Review of the chopper mode. CH_fb swaps gm_fb's gates between the outputs, which loads
       them with a switched conductance 4 f_ch C_e and lowers the chopped gain by 0.4 to 0.5 dB
       at 200 kHz.
     - high
     - f_ch is 100 kHz. The model carries the switched conductance, with C_e read from a block
       run of the swapped nets on the drawn core (352 to 369 fF, 0.14 to 0.15 uS).
     - ``chop_gain_shift`` at tt in CI (0.31 dB), and at every corner in ``make chopped``
       (-0.28 to -0.37 dB in design runs of the committed circuit); ``model_chop_shift_error`` in
       ``sweeps/chopped.toml``. The model's predicted shift at code 31 is -0.24 to -0.33 dB.
   * - C2
     - Review of the chopper mode. The offset's ripple at f_ch is 0.10 to 0.15 mV input-referred
       a sigma at 200 kHz, far above the 10 uV target, wherever an unsynchronised ADC samples.
     - medium
     - A ripple-reduction loop senses the outputs' slope through 1 pF, demodulates in phase and
       integrates on a Miller capacitor, with the mirror chopped.
     - ``chop_ripple`` over ten samples in ``sweeps/chopped.toml``, outside CI. On the schematic
       with ideal phase sources (a design aid) three samples left 0.14 to 0.20 uV.
   * - C3
     - Review of the chopper mode. Phases that copy CLK's duty leave Vos (t1 - t2) / T as
       offset, 45 uV for a 45/55 CLK.
     - medium
     - chop_clock divides CLK by two, so each phase lasts one CLK period, and is held in the
       straight phase while CHOP is low.
     - ``chop_clock_block`` with CLK at 45/55 in CI at every corner, and ``chop_offset`` with
       CLK at 45/55 in ``sweeps/chopped.toml``. On the clock's own bench both phases were one CLK
       period long to within 2 ns at all five corners, with CLK at 45/55 and at 55/45.
   * - C4
     - Review of the chopper mode. Two 1 kohm input switch paths add 6.6 nV/rtHz at 125 C and
       lose the 25 nV/rtHz stretch row at ss_hot.
     - low
     - CH_in transmission gates of 24 um, 260 ohm a path at ss_hot and 1.5 V.
     - ``noise_top`` and ``noise_top_stretch`` at every corner in CI, continuous mode.
   * - C5
     - Review of the whole macro. The macro cannot fit 0.09 mm2.
     - low
     - 0.13 mm2 or less.
     - Not built yet: the macro is drawn in the next step.
   * - K1
     - Review of the chopped mode as built. The chopped amplifier stopped with "timestep too
       small" at every corner with its own clock, always within a few nanoseconds of a CLK edge.
     - high
     - Design-aid runs traced the stop to the impact ionisation of the kit's transistor model
       (runs with it off went through). Every NMOS path of the clock that switches the supply is
       two devices in series, its NMOS are 1 um long or more, its first inverter is slow and every
       logic node carries 20 fF of estimated wire load.
     - ``chop_gain_top`` and ``chop_idd`` at tt, ``chop_gain_bound`` at ss_hot and ff_hot and
       ``chop_gain_shift`` at tt, ss_hot and ff_hot in CI, the corners that bound the chopped
       gain and shift, with the ``chop_bottom_phases`` fault at tt; ss_cold and ff_cold in
       ``make chopped`` (see ``signoff/pending``).
   * - K2
     - Review of the chopped mode as built. With CHOP low, a supply dip to 1.8 V and a 10 ms
       supply ramp stopped with "timestep too small", and both ran clean without the clock or
       the ripple loop.
     - high
     - The clock stays powered and in reset, with every storage node forced, and the ripple
       loop parks its correcting drains on their return diode. The 10 ms ramp runs with a
       maximum step of 2 us and the 100 us power-up with 0.5 us, because the phase drivers
       wake at about 0.6 V of supply and a longer step across that stops the run at ff_cold.
     - ``supply_ramp_settle`` and ``supply_dip_settle`` at every corner in CI; the chopped dip
       (``chop_dip_settle``) and the chopped power-up (``chop_settle_powerup``) at tt in CI and at
       the other corners in ``make chopped``.
   * - K3
     - Review of the chopped mode as built. The clock's logic was powered only while CHOP was
       high, so its latches woke in an arbitrary state, paired the phases the wrong way round at
       ss_cold and stopped the run at ff_cold.
     - high
     - The logic stays powered. CHOP and a missing-edge detector make the reset, and in reset
       two NANDs force the divider's master and slave, so the operating point has one solution
       and chopping starts with PHI1 every time CHOP rises, CLK returns or the supply ramps with
       CHOP high.
     - ``chop_clock_block`` at every corner with CLK at 45/55: rows ``chop_nonoverlap_min``,
       ``chop_nonoverlap_max``, ``chop_restart_gap_min``, ``chop_restart_gap_max`` and
       ``chop_ramp_order``.
   * - K4
     - Review of the chopped mode as built. A chopped transient cost 70 to 80 CPU-s a tenth of
       a millisecond, and the unpowered 86-device clock doubled the cost of every continuous
       transient.
     - medium
     - A clock of 69 devices. The cost targets are still missed (``signoff/pending``), because
       the cost of a time step follows the number of transistors, about 200 against 75 in the
       first amplifier, and the clock's logic needs reltol 1e-4 and the board's bursts of time
       points to run to the end: with ideal phases in its place a chopped run took 17 CPU-s a
       tenth of a millisecond at reltol 1e-3, while the clock itself stopped at that tolerance
       unless the impact ionisation of its PMOS was turned off in a design-aid copy of the model.
       Operating points start at gmin stepping and the offset, gain, loop and CMRR benches
       solve fewer of them, which pays for chop_function at two more corners.
     - CPU and step counts in the README and ``doc/design_notes.md``.
   * - K5
     - Review of the chopped mode as built. With CHOP high and CLK stopped, the ripple loop
       integrated the mismatch of its sense branches until its correcting pair was fully
       steered, 5.4 to 6.8 mV at the input.
     - medium
     - A missing-edge detector returns the clock and the ripple loop to reset 17 to 30 us after
       the last CLK edge, about four CLK periods.
     - ``chop_missing_edge_min`` and ``chop_missing_edge_max`` at every corner;
       ``chop_held_offset`` over the nominal circuit and two mismatch samples at every corner
       (the first draws 1.16 mV of offset at tt, about 2.5 sigma); in ``make chopped``,
       ``chop_stop_restart`` at every corner and ``chop_stop_offset`` on the first two samples at
       tt, whose bench went to the end in every design run once it met the restart with bursts of
       time points of its own (``doc/design_notes.md``).
   * - K6
     - Review of the chopped mode as built. The ADC's kick at each track edge is read by the
       ripple loop as ripple, and every chopped bench held the ADC in track, so none saw it.
     - low
     - A rule for the ADC: clocked from CLK, sampling in the middle of a chopping phase, where
       the sample error at full scale is +13 to -7 uV at the input against -63 uV at the
       board's timing.
     - ``chop_adc`` at tt in ``make chopped`` (chopping's share of the ripple 18.3 uV with the
       ADC clocked against 2.47 uV in track, gain error -0.162 dB against -0.157 dB) and its
       design-aid runs, in ``doc/design_notes.md``.
   * - K7
     - Review of the chopped mode as built. A 10 uV input offset is 1.1 mV at the outputs, on
       nodes near 1.65 V, where reltol 1e-4 allows 0.17 mV, so a chopped figure of a few
       microvolts may be the simulator's.
     - low
     - Every chopped bench runs trtol at its default. The first mismatch sample of chop_offset
       and the nominal chop_function were rerun at tt with reltol 1e-5.
     - The comparison in ``doc/design_notes.md`` (section "Accuracy of the chopped figures"):
       offset and ripple within 0.003 uV, gain shift within 0.0001 dB.
