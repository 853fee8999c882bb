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
       the lock point. Rows bandwidth, relock and output_swing are pending
       (``tauwake:spec:bandwidth``, ``relock``, ``output_swing``) until the model bench exists.
   * - 2
     - A 1.1% band step of MIM capacitance against a 1.6% varactor band leaves 21% overlap at
       ss_hot, and a 0.47 V band step can cross the window's hysteresis.
     - high
     - 16 bands about 0.9% apart. ``benches/vco_tb.sp`` gives steps of 0.8 to 1.0% and at least
       47% overlap at tt and 38% at ss_hot.
     - Row band_overlap is pending (``tauwake:spec:band_overlap``) until the model bench runs
       the band table at every corner.
   * - 3
     - The band search can end on a band that needs vtune outside 0.3 to 0.9 V, and nothing
       corrects it.
     - high
     - Search rules for the logic: count 256 cycles a bit, compare the end code with its
       neighbour, step once toward the window after loop close, raise cal_fail if that fails.
     - Logic not written yet (``logic``, ``tauwake:spec:logic_cases``); rows vtune_10g and
       vtune_10g3125 pending.
   * - 4
     - A vdd-referenced single-ended reference input and a buffer matched in total delay give
       about 2.7 ps pp of deterministic jitter for 20 mV of vdd ripple.
     - high
     - Differential reference input; ``ref_buffer`` is a copy of the feedback path's vdd
       stages (the ``cml2cmos`` output stage and a TSPC output stack with the same loads).
     - ``benches/fbpath_tb.sp``: the feedback path minus the reference path moves 13.5, -11.8
       and -0.4 ps/V at tt, ss_hot and ff_cold (limit 30 ps/V). Row deterministic_jitter is
       pending until the model bench exists.
   * - 5
     - Single-pair op-amps in the pump cannot follow vtune over 0.3 to 0.9 V at 1.14 V, and a
       railed amplifier leaves 6 to 15% current mismatch.
     - high
     - Complementary input pairs in A1, A2 and the preset buffer. NMOS input pairs for the two
       upper comparators, PMOS pairs for the two lower ones.
     - ``benches/cp_stability_tb.sp``, run once at ss process and vdd 1.14 V: the phase margins
       are listed below the table. ``benches/cp_dc_tb.sp``: worst mismatch 1.07% at ss_hot.
       Rows pump_current_matching and static_phase_error are pending until the pump bench;
       ``benches/cp_lock_tb.sp`` still shows 24 fC a cycle of net charge at ss_hot.
   * - 6
     - Band-switch gates driven from vdd turn vdd ripple into tuning ripple (0.6 to 1.1 ps pp).
     - medium
     - The band bits are shifted inside ``vco`` to a filtered vcc-derived on-level (1.12 V)
       and off-level (0.71 V); the varactor gate biases come from the same filtered divider.
     - Row deterministic_jitter pending (model bench).
   * - 7
     - Relock from a mid-window preset with the lock point 0.27 V away takes about 1.3 us at
       the slowest loop, against 1.5 us.
     - medium
     - ``vtune_window`` has zone comparators at 0.5 and 0.7 V, and ``vtune_preset`` drives one
       of three levels (0.4, 0.6 or 0.8 V) chosen by the zone recorded at standby entry.
     - ``benches/preset_tb.sp``: 207 ns worst settling to 5 mV. Row relock pending (model
       bench and standby logic).
   * - 8
     - The CI run would take about 45 minutes against its 30-minute aim.
     - medium
     - Band table in one session, the behavioural oscillator emits the divided edge, the
       ten-cycle run at 50 steps a cycle, faults aimed at short benches.
     - The loop bench prints the CPU seconds of each simulation; the README quotes them. It took
       1747 CPU seconds at tt, over its 20-minute aim, with 341 s spent on start points.
   * - 9
     - In standby the reference keeps running, so the detector wakes with UP latched. A first
       feedback edge 50 ps before a reference edge only clears UP, and the detector then reads
       a full-cycle lag and drives vtune to the rail.
     - high
     - ``pfd`` has a reset input that clears both flip-flops and holds up and dn low. The loop
       bench holds it until half a reference period before the first reference edge.
     - ``benches/pfd_tb.sp`` (both outputs stay below 1 mV while rst is high). The logic's
       release and the relock model that starts from the detector's state are pending
       (``wake_detector_release``, ``relock_from_detector_state``).
   * - 10
     - After standby the reference changes to the other rate, 3.1% (about 3.5 bands) away. Wake
       keeps the old band, the window monitor steps one band and then waits for lock forever.
     - high
     - Rule for the logic: if lock is not reached within a set time after wake or a band
       step, rerun the band search, and raise cal_fail only if that search fails. A logic
       case changes the reference during standby.
     - Pending (``wake_band_research``, ``logic``).

Pump servo phase margins
------------------------

``benches/cp_stability_tb.sp`` at the ss process with vdd forced to 1.14 V, schematic, one run
with the temperature swept inside it, after the dump-node amplifier A3 was added. Each loop is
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
