Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at the
worst corner. A second review of the plan added the wake-up cases at the end of the table. Each
row gives the failing case, its severity, the fix that is in the design, and the test or run
that covers it. Where that run does not exist yet, the pending row in ``signoff/pending`` that
stands for it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pump current mirrored from the beta multiplier moves with hv MOS mobility (2.3 times
       from -40 to 105 C), so Icp·R0 spreads from 0.70 to 1.35 of typical and the bandwidth
       spreads about 2.9 to 1.
     - high
     - ``cp_dual`` forces the ladder's vref_cp across its own rppd resistor (the same width as
       R0) with a servo amplifier, so Icp·R0 follows resistor matching and vdd only. CML and
       output-buffer swings come from a replica loop in ``bias`` against a vcc ladder.
     - ``benches/cp_dc_tb.sp`` (Icp 401, 342 and 471 uA at tt, ss_hot and ff_cold, tracking
       the rppd corner). The loop bench prints the measured Icp and the model's bandwidth at
       the lock point. The model bench in the CI run on ce0f99e: bandwidth 4.18 to 5.15, 3.72 to
       4.78 and 3.43 to 4.43 MHz at tt, ss_hot and ff_cold, output swing 543, 484 and 569 mV, and
       relock 0.94, 1.17 and 0.83 us, every row met once the oscillator's gain held over the
       window (finding 19 below).
   * - 2
     - A 1.1% band step of MIM capacitance against a 1.6% varactor band leaves 21% overlap at
       ss_hot, and a 0.47 V band step can cross the window's hysteresis.
     - high
     - 16 bands about 0.9% apart. ``benches/vco_tb.sp`` gives steps of 0.8 to 1.0% and at least
       47% overlap at tt and 38% at ss_hot.
     - Model bench, band table with the loop's loads, in the CI run on ce0f99e: least overlap
       43.2%, 37.3% and 49.0% at tt, ss_hot and ff_cold.
   * - 3
     - The band search can end on a band that needs vtune outside 0.3 to 0.9 V, and nothing
       corrects it.
     - high
     - Search rules for the logic: count 256 cycles a bit, compare the end code with its
       neighbour, step once toward the window after loop close, raise cal_fail if that fails.
     - Logic bench cases 1, 2 and 4 (a target between band centres and at both end codes).
       The model bench's rows vtune_10g and vtune_10g3125 are met at every corner.
   * - 4
     - A vdd-referenced single-ended reference input and a buffer matched in total delay give
       about 2.7 ps pp of deterministic jitter for 20 mV of vdd ripple.
     - high
     - Differential reference input; ``ref_buffer`` is a copy of the feedback path's vdd
       stages (the ``cml2cmos`` output stage and a TSPC output stack with the same loads).
     - ``benches/fbpath_tb.sp``: the feedback path minus the reference path moves 13.5, -11.8
       and -0.4 ps/V at tt, ss_hot and ff_cold (limit 30 ps/V). The model bench's
       deterministic_jitter in the CI run on ce0f99e: 0.18, 0.69 and 0.43 ps pp at tt, ss_hot
       and ff_cold.
   * - 5
     - Single-pair op-amps in the pump cannot follow vtune over 0.3 to 0.9 V at 1.14 V, and a
       railed amplifier leaves 6 to 15% current mismatch.
     - high
     - Complementary input pairs in A1, A2 and the preset buffer. NMOS input pairs for the two
       upper comparators, PMOS pairs for the two lower ones.
     - ``benches/cp_stability_tb.sp``, run once at ss process and vdd 1.14 V: the phase margins
       are listed below the table. The pump bench's rows pump_current_matching (0.72%, 0.36%
       and 0.25% worst at ss_hot, tt and ff_cold, limit 2%) and static_phase_error (within
       2.7 ps at every corner). The pump fault ``pump_matching`` (the up replica drawn with nine
       fingers) is caught by pump_current_matching.
   * - 6
     - Band-switch gates driven from vdd turn vdd ripple into tuning ripple (0.6 to 1.1 ps pp).
     - medium
     - The band bits are shifted inside ``vco`` to filtered on (1.20 V) and off (0.71 V) levels,
       taps of the string on the bias block's ib_tune that also biases the varactor gates.
     - The model bench's deterministic_jitter row (0.18 ps pp at tt in the CI run on ce0f99e),
       whose oscillator path includes the band drive.
   * - 7
     - Relock from a mid-window preset with the lock point 0.27 V away takes about 1.3 us at
       the slowest loop, against 1.5 us.
     - medium
     - ``vtune_window`` has zone comparators at 0.5 and 0.7 V, and ``vtune_preset`` drives one
       of three levels (0.4, 0.6 or 0.8 V) chosen by the zone recorded at standby entry.
     - ``benches/preset_tb.sp``: 207 ns worst settling to 5 mV. The model bench's relock in the
       CI run on ce0f99e: 0.94, 1.17 and 0.83 us at tt, ss_hot and ff_cold. Logic bench case 6
       wakes in each zone. ``make standby`` at tt on transistors: the preset held vtune within
       1.3 mV of the 0.403 V level of the zone recorded at entry.
   * - 8
     - The CI run would take about 45 minutes against its 30-minute aim.
     - medium
     - Band table in one session, the behavioural oscillator emits the divided edge, the
       ten-cycle run at 50 steps a cycle, faults aimed at short benches.
     - The benches print the CPU seconds of each simulation; the README quotes them. The pump
       bench's mismatch samples measure the offset alone, and the pump fault is aimed at the
       pump bench. See finding 15 below.
   * - 9
     - In standby the reference keeps running, so the detector wakes with UP latched. A first
       feedback edge 50 ps before a reference edge only clears UP, and the detector then reads
       a full-cycle lag and drives vtune to the rail.
     - high
     - ``pfd`` has a reset input that clears both flip-flops and holds up and dn low. The loop
       bench holds it until half a reference period before the first reference edge.
     - ``benches/pfd_tb.sp`` (both outputs stay below 1 mV while rst is high). Logic bench
       case 6 releases pfd_rst at half a reference period in each zone. The model bench's
       relock starts from the detector's state with the first feedback edge early and late.
       ``make standby`` at tt, the logic's recorded sequence on transistors: the reset is
       released at 0.567 of the reference period, and the first error after it is -195.8 ps,
       after which the loop pulls in without a cycle slip.
   * - 10
     - After standby the reference changes to the other rate, 3.1% (about 3.5 bands) away. Wake
       keeps the old band, the window monitor steps one band and then waits for lock forever.
     - high
     - Rule for the logic: if lock is not reached within a set time after wake or a band
       step, rerun the band search, and raise cal_fail only if that search fails. A logic
       case changes the reference during standby.
     - Logic bench case 7: the search is rerun and lock is reached at the new output.

Pump servo phase margins
------------------------

``benches/cp_stability_tb.sp`` at the ss process with vdd forced to 1.14 V, schematic, one run
with the temperature swept inside it, after the dump-node amplifier A3 was added. The table below
is from before the supply-rejection repair (finding 11 of the review of the first loop). The same
run after it gives minimum margins of 64 degrees for A1, 79 for A2, 100 for A0 and 70 for A3. Each loop is
broken at its own gate and the loop gain is the product of the two injected responses.

.. list-table::
   :header-rows: 1

   * - Temperature
     - out
     - A1 (deg)
     - A2 (deg)
     - A0 (deg)
     - A3 (deg)
   * - 105 C
     - 0.3 V
     - 87.4
     - 87.6
     - 73.2
     - 112.2
   * - 105 C
     - 0.6 V
     - 79.3
     - 72.5
     - 64.4
     - 87.4
   * - 105 C
     - 0.9 V
     - 87.9
     - 84.0
     - 68.6
     - 117.1
   * - -40 C
     - 0.3 V
     - 87.1
     - 87.2
     - 73.7
     - 120.6
   * - -40 C
     - 0.6 V
     - 71.5
     - 62.2
     - 61.4
     - 68.9
   * - -40 C
     - 0.9 V
     - 88.0
     - 83.3
     - 67.8
     - 117.3

A0 is the reference servo and A3 the dump-node follower. Every margin is above the 45 degrees
that each loop needs. Margins above 90 degrees come from where the loop is cut and were not
checked with a closed-loop step.

Review of the first loop
------------------------

The landed first loop was read again as a design review, netlists and waveforms first, and
eight more failing cases came out of it. They are numbered as in that review. Each fix was
proven by the short run named in the last column, on the schematic, and each has a failure note
in ``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The loop's transistor runs do not start reliably. The ten-cycle start at ss_hot never
       converges, and at tt a fit run at band 12 fails its operating point.
     - high
     - The cause was traced to the simulator's start, not to one node: ngspice sets every
       npn13G2 junction from the 27 C saturation current on the first Newton step, and the
       self-heating node runs away (single-transistor runs, ``doc/notes/loop-operating-point.md``).
       The bias kick's zero-current state, the vb_cml follower's mirror-fed base, the idle slave
       tails in reset and the TSPC node with no dc path make it worse. No block was changed.
       The loop bench's vcc sweeps, fallback list and gmin retry are gone. Every loop-harness
       run now starts from its own 16 us power-up (supplies and filter nodes ramped from zero,
       no operating point, the coil's inductance shorted, long enough for the pump's servos),
       whose final node voltages are held as ``.ic`` through the operating point. The coil's
       inner nodes are left free. The power-up integrates by gear, because trapezoidal steps
       rang the output buffer's tail into the self-heating NaN at its turn-on once div_front was
       extracted (``doc/notes/loop-power-up-gear.md``).
     - Row ``powerup`` (the power-up bench runs the loop's own power-up at both outputs' bands):
       20 of 20 tails settled in each run at tt, ss_hot and ff_cold in the CI run on ce0f99e.
       The power-up now steps finely through the latches' flips and the tails' turn-on (finding
       28). The ten-cycle start from the held state ran at tt, ss_hot and ff_cold (single
       starts, 73 to 110 CPU s). A plain operating point still fails, so the item stays open
       (``operating_point``).
   * - 10
     - The pump's servos take 20 to 39 us to wake.
     - high
     - en_cp stays high through standby, so the servos stay biased, and the detector's reset
       opens the pump. en_cp is a power-down for cold start only and is raised before the band
       search. a2_x is parked at vss in power-down.
     - ``benches/cp_wake_tb.sp``: after the standby release both currents are within 2% in the
       first 10 ns window at tt, ss_hot and ff_cold. The cold-start en_cp wake took 8.9 us at
       tt and 9.8 us at ss_hot (before: 20 to 39 us), and since finding 20's fix it takes 0.23,
       0.34 and 0.33 us at tt, ss_hot and ff_cold (row ``pump_cold_wake``).
       ``benches/cp_release_tb.sp``: from the pump's dc state with the reset held, the first
       cycle's charge after the release is within 1.5 fC of the steady charge at tt, ss_hot and
       ff_cold.
       ``make standby`` at tt: the pump's currents stay within 0.92% of their values in lock
       through standby and preset.
   * - 11
     - Idn follows the 1.2 V rail at 4.8 mA/V at 10 MHz, because A2 drives the sink gate from
       a PMOS on vdd. A0 has the same fault.
     - high
     - A2's output stage is an NMOS driver from vss. A0's is a PMOS driver from vdd with its
       own Miller capacitor. The copy and up source gates are filtered against vdd.
     - ``benches/cp_supply_tb.sp``, net current per volt of vdd at 10 MHz with out at 0.3,
       0.6 and 0.9 V: 0.067, 0.053 and 0.047 mA/V at tt, at most 0.115 at ss_hot and 0.124 at
       ff_cold (limit 0.17). The model bench's deterministic_jitter row.
   * - 12
     - Static phase error misses 10 ps at every corner, and its sign flips between corners.
     - high
     - Make-before-break steering with matched inverter chains, the last stage of each chain
       skewed, and weak cross-coupled inverters that align the true and complement crossings.
       No corner trim. The lock bench is now driven through the real detector.
     - The pump bench, with the transistor reference buffer and the TSPC stage driving the
       detector: the zero-charge offset is within -2.71 to +1.59 ps over 0.3, 0.6 and 0.9 V at
       ss_hot, tt and ff_cold (row static_phase_error, met). The dn chains now switch with the up
       chains, and A3 can take 8% of Icp. With fixed-seed mismatch three of ten samples at tt
       fall outside ±10 ps (``static_phase_error_mismatch``, open), mostly from the detector's
       own timing spread.
   * - 13
     - The model underestimates the loop gain: it lacks the detector and pump's charge against
       offset and the oscillator's tuning-port capacitance.
     - high
     - ``benches/pump_charge.sp`` measures the net charge a cycle at -20 to +20 ps and
       ``benches/vtune_cap.sp`` the tuning port, at each corner and lock point. Both go into the
       sampled model (``model/loop.py``), and the loop and model benches use them. R0 was
       re-centred to 5.0 kohm and C3 to 0.3 pF for the new pump's gain near zero (0.86 to 0.98
       of Icp).
     - Model bench in the CI run on ce0f99e, with R0 at 4.5 kohm (third re-centre, note Filter:
       re-centred on the measured loop gain): 4.18 to 5.15 MHz and 61.1 degrees worst at tt over
       both outputs and the window, and every bandwidth and phase margin met at ss_hot and
       ff_cold. The loop bench's model_agreement: 9.5%, 8.2% and 19.3% at tt, ss_hot and ff_cold.
   * - 14
     - At ss_hot 10.3125 GHz needs 0.82 V in the last band, with nothing above it.
     - medium
     - The oscillator's neighbour loads had been counted twice as wire estimates. With them
       removed the bands rose 1.5 to 2.1%, which re-centred the plan. The band table is
       measured with div_front and out_buffer on the tank.
     - Model bench in the CI run on ce0f99e, with the extracted div_front on the tank: 10.0 GHz
       in band 7 and 10.3125 GHz in band 10 at tt, bands 11 and 14 at ss_hot, bands 2 and 5 at
       ff_cold, each with a band on both sides. With the tap string, band 15 at 0.9 V reaches
       2.60% past 10.3125 GHz at ss_hot and band 0 at 0.3 V 2.24% below 10.0 GHz at ff_cold
       (band tables in model mode).
   * - 15
     - CI takes 42 minutes and the tt loop bench runs into its 40-minute limit.
     - high
     - The loop bench picks its band from 15 band-table points, fits from one 7.4 ns run of the
       ten-cycle deck at the ten-cycle run's own 3 ps step, which also places the reference,
       starts both from one power-up and settles over 320 cycles, beside the ten-cycle run.
       Runs that start from a held state use KLU, and the settling deck leaves out the idle
       preset and window. The model
       bench's kick runs are shorter, its band table starts the oscillator's enable latch set
       and its tuning-port run steps at 3 ps. The loop bench's time-out stays at 45 minutes.
     - The CPU seconds of every simulation are printed and listed in the README. CI run on a
       clean clone of ce0f99e, with the extracted div_front: loop bench 483, 474 and 529 s at
       tt, ss_hot and ff_cold, model bench 172 to 198 s, pump bench 42 to 50 s, power-up bench
       103 to 128 s, flow bench 146 s, 14.9 minutes of wall time for the whole CI.
   * - 16
     - The tank's second harmonic rides on vtune, about 20 mV pp at 20 GHz at ff_cold.
     - medium
     - The varactor channels sit on their own node behind 400 ohm (rppd) with 100 fF
       (cap_cmim), a pole near 430 MHz.
     - ``benches/vco_tb.sp`` at ff_cold through the loop filter: 1.54 mV pp at the port
       (15.5 mV before). The ten-cycle run prints vtune's tones at the reference rate and at
       twice the tank frequency. The pump bench reads its spur at the reference rate and its
       harmonics only: -77.6, -73.9 and -68.9 dBc at ss_hot, tt and ff_cold (limit -42 dBc).

Review of the calibrated loop
-----------------------------

The landed calibrated loop was read again as a design review, with short runs of the oscillator's
wake, the pump's wake, the bias block's enable and the tank's C-V at tt and ss_hot. A held-out run
of the loop bench at the 10.3125 GHz band added finding 28. Findings 17 and 20 were built in the
issue on wake and cold start.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Waking from standby can step the band. The window comparators sense vtune, which carries
       the proportional step (about 110 mV for a 175 ps first error), and the monitor is armed in
       LOCK_WAIT, so with the lock point at 0.82 V and the first feedback edge 200 ps late vt_hi
       holds for 39 reference cycles against the 32 that step the band.
     - high
     - The window and zone comparators sense c0, the filter's integrating node, and the window
       monitor arms at the first lock after every close of the loop (the release after the
       search, a check step, a wake, a rerun search) and stays armed through a loss of lock. The
       logic's plant senses c0 too (``doc/notes/window-wake-band-step.md``).
     - Logic bench case ``wake_window_edges`` (RTL in Icarus around the plant, hand run on
       84b2773 and the ``logic`` row): wakes with the lock point at 0.84 V and 0.34 V, the first
       feedback edge 200 ps early and late, keep band 7 with no window flag; c0 peaks at 0.8495 V
       against vt_hi's 0.8525 V trip point. On the RTL and plant of 08b80e7 three of the four
       stepped the band. ``make standby`` at tt on 185f951 (transistors, schematic, band 6 at
       0.889 V, high zone): over 16 relock cycles c0 moved from 0.798 to 0.815 V while vtune
       reached 0.932 V, no window flag was raised and the band was kept (``doc/standby.md``).
   * - 18
     - The oscillator's level ladder was cut with en_vco and took about 1 us to return on wake,
       so the tank drifted through the 256 ns preset.
     - high
     - The ladder is gone. The vco's taps hang on a string fed by the bias block's ib_tune,
       which en_vco does not cut, so they hold through standby and fall only when en_bias falls.
       The power-up that failed when the ladder was kept on before now follows the tails'
       turn-on (finding 28).
     - ``benches/vco_wake_tb.sp`` at tt and ss_hot (vco alone, ib_tune from the bias
       contract fixture): every tap stays within 1 mV of its final level from the wake on, and
       the string draws 20.3 uA (tt) and 18.2 uA (ss_hot) from vcc in standby. The bias block's
       tuning reference draws 62.1 uA from vcc at tt, the string's current included, whether the
       loop runs or stands by (``benches/bias_tune_tb.sp``).
   * - 19
     - The oscillator's gain collapsed at the top of the window at ss_hot (61.5 MHz/V at 0.9 V
       in band 11), because the varactor gate taps were fixed fractions of vcc.
     - high
     - The bias block makes a temperature- and supply-stable current (a current-mode bandgap,
       within 0.993 to 1.009 of 1.2 V over its rppd at every corner and crossing run). In the vco
       it flows down a string of rppd with a diode-connected replica of one varactor finger, so
       each tap is the replica's gate-source voltage plus a fixed voltage, and a fourth, weakly
       coupled varactor group holds the top of the window. R0 was re-centred to 4.5 kohm
       (``doc/notes/filter-recentre.md``).
     - Row ``kvco_spread`` (at most 1.5): 1.21, 1.29 and 1.21 at tt, ss_hot and ff_cold in the
       CI run on ce0f99e, with Kvco 285 to 345, 284 to 367 and 270 to
       327 MHz/V over both output bands. In the same runs bandwidth 4.18 to 5.15, 3.72 to 4.78
       and 3.43 to 4.43 MHz, phase margin at least 61.1, 61.0 and 58.9 degrees, and relock
       0.94, 1.17 and 0.83 us.
   * - 20
     - The cold start runs ahead of the bias and the pump. The band search starts 205 ns after
       en_bias, when the unit tail carries 67% of its current at tt and 28% at ss_hot, and the
       pump's servos need 6.0 to 7.1 us after en_cp.
     - high
     - The bias block's tuning reference starts from a bleed and a kick with a precharged
       amplifier, so every bias current settles within 2% in 0.29 to 0.78 us after en_bias
       (``doc/notes/bias-enable.md``). The sequencer waits 96 ref/4 cycles (1.19 us at
       322.265625 MHz) before it starts the oscillator. en_cp rises with en_bias, and the pump's
       wake ties each source's gate to its servo's replica and holds each Miller capacitor at its
       working level, so both currents settle in 0.23 to 0.34 us
       (``doc/notes/pump-cold-wake.md``). The model's cold lock counts the bias wait, the
       oscillator's start, the search and the preset, and waits for the pump if it is late.
     - Rows ``bias_enable`` (``benches/bias_enable_tb.sp`` in the model bench, at most 1.19 us):
       0.46, 0.78 and 0.29 us, and ``pump_cold_wake`` (``benches/cp_wake_tb.sp`` in the model
       bench, at most 0.5 us): 0.23, 0.34 and 0.33 us at tt, ss_hot and ff_cold, hand runs on
       185f951. cold_lock (stretch) 6.43, 6.55 and 6.35 us in the same runs. Logic bench cold
       starts lock 3304 reference cycles after reset.
   * - 21
     - Static phase error under mismatch is set by the detector's timing and A3's offset, and
       three of ten samples at tt fall outside 10 ps.
     - high
     - Not built yet.
     - Pending row ``tauwake:spec:static_phase_error_mismatch``.
   * - 22
     - The crossings are not closed (-199 ps/V on the feedback path at rails_split_a, the
       feedback path bench fails at ss_cold, the pump's equal-pulse charge misses at ss_cold and
       ss_hot_bcs_rc, and vco_tb and cp_lock_tb ran at no crossing).
     - high
     - Not built yet. vco_tb's crossing bench now names its cells and prints every varactor
       group's gate peak, and ran at tt.
     - Pending row ``crossings``.

Held-out run of the calibrated loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The loop's power-up failed at some band codes. At ss_hot in band 14 the ramp stopped at
       1.25 us with "Timestep too small" in xbias.xqswitch or xout.xqt. Run at every band code on
       commit 93aa22f, the old power-up started 4 of 16 bands at tt and 3 of 16 at ss_hot.
     - high
     - The tails of div_front, cml_div2 and out_buffer sit behind a PMOS gate that turns on when
       vb_cml passes 0.83 to 0.89 V, and the fastest tail current then grows by a factor e every
       0.56 to 1.76 ns, which the 4 ns gear steps could not follow. The power-up now runs a fine
       stretch at 0.25 ns from vb_cml passing 0.5 V until every tail carries half its design
       current, both ends set by stop conditions on the circuit's own nodes, and fails by name if
       a tail turns on faster than one step (``doc/notes/loop-power-up-turn-on.md``).
     - ``make powerup-bands`` (``doc/powerup-bands.md``): 48 of 48 power-ups started at every
       band code at tt, ss_hot and ff_cold. The ``powerup`` row runs this power-up at both
       outputs' bands at each corner and needs every tail settled in each run.

Review of the built specification
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A wake after drift past a window edge never locked; the search reran.
     - high
     - A wake arms the window monitor at release, hold two cycles.
     - Logic bench wake_after_drift cases; model relock 10 mV past the edge misses at tt, ss_hot
       (pending ``relock``).
   * - 30
     - Documents gave the 10 mV drift wake as the longest relock and its ff_cold figure as met.
     - low
     - The figures name the 10 mV case; a lock point nearer the edge takes longer.
     - README, datasheet, pending ``relock``.
   * - 31
     - The varactor column's Metal5 plates stood 0.21 um apart, under Mn.e and Mn.f.
     - medium
     - ``cap_gap()`` sets each gap from the plates' widths: 0.24 um, 0.6 um between mid and lo.
     - No CI check: signoff's drc reports neither rule; one stand-in run outside the project.
