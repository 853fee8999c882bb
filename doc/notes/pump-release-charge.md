# Pump charge after the detector's reset

## What failed

In standby the pump runs with en_cp high and the detector held in reset, so both sources flow into the dump node. The ten-cycle run of the loop bench (schematic, tt, band 6, vtune 0.747 V) starts in that state and releases pfd_rst 1.5 ns before the first reference edge. The first feedback edge reached the detector 33 ps after the first reference edge, so a net up charge of about +13 fC was expected. Instead vtune stepped down by about 2.2 mV at each of the first pulses, which read as about -115 fC a cycle into C0. The steps died out over about five cycles, and vtune rose after that. benches/cp_lock_tb.sp starts with the detector already running and benches/cp_wake_tb.sp reads currents, so neither covers the first pulses.

## Release bench

benches/cp_release_tb.sp drives the detector and the pump into the loop filter from kit buffers, with the bias fixture and vref_cp of benches/cp_lock_tb.sp. The operating point is solved with the reset held, the reset is released 1.5 ns before the first reference edge, and the feedback edges come 33 ps late. The bench integrates the current through a 0 V sense source at the pump output over 24 windows, each from midway between two pulses to the next midpoint, so the first window opens before the release. The mean of cycles 17 to 24 serves as the steady charge. Each cycle also prints the up and dn pulse widths, the dump node against out, and how far up_gate and down_gate have moved since the release.

| corner | cycle 1 (fC) | cycles 17 to 24 (fC) | cycle 1 minus steady (fC) | worst of cycles 1 to 10 (fC) | up / dn width, cycle 1 (ps) | up / dn width, later (ps) |
|---|---|---|---|---|---|---|
| tt | +14.49 | +14.60 | -0.11 | 1.65 | 194.3 / 153.6 | 193.7 / 153.1 |
| ss_hot | +12.38 | +11.33 | +1.04 | 1.04 | 257.7 / 216.1 | 256.0 / 214.6 |
| ff_cold | +16.85 | +18.36 | -1.51 | 2.44 | 150.5 / 110.6 | 150.3 / 110.4 |

All figures are from the schematic. The runs took 83, 95 and 84 CPU seconds. Started from its own dc state, the pump delivers the expected charge from the first cycle on, at every corner. The candidates named for the loop's excess do not show up in the bench:

- The first detector pulse is at most 1.7 ps longer than the later ones.
- up_gate and down_gate move by less than 0.3 mV over the first ten cycles, so no servo winds up while the reset is held.
- The reset holds up and dn low, which is the idle state between pulses, so the switch gates and the source drains start from their idle levels.
- The dump node sits 3.6 mV above out in reset at tt (A3's own offset). The first pulse moves it to about 21 mV below out, as the next section explains.

With 3 ps steps instead of 5 ps, tt gives +14.49 fC in cycle 1 and +14.52 fC over cycles 17 to 24. With the feedback 20 ps late, tt gives +9.80 fC against +9.84 fC. Both are hand runs of the same deck.

## Dump node under a steady offset

Every net charge that a pulse puts into out is taken from the dump node. While the up interval outlasts the down interval, the up source feeds out and the down sink still draws from the dump node. A net +14 fC therefore pulls the 0.5 pF dump node down by about 28 mV, and A3 restores it over tens of nanoseconds. Under a steady offset the dump node settles 30 to 33 mV below out (33 ps, every corner), and the charge per cycle dips by up to 1.9 fC before it slowly recovers. With the feedback 100 ps late (hand run, tt) the dump node falls to 83 mV below out, and the charge drops from +37.8 fC in cycle 1 to +34.0 fC in cycle 5 before it recovers to +38.0 fC by cycle 24. This effect has nothing to do with the reset. It stays within 2.5 fC of the steady charge at 33 ps and within 3.4 fC at 100 ps.

## Cause

The loop's first cycles ran with a pump that had not reached its dc state. The loop bench that made the run holds the final node voltages of its power-up as `.ic` (see the note Loop operating point, section Fix), and that power-up ramps the supplies over 1 us and stops at 3 us. The pump's servos, which slew their 5 pF Miller capacitors through the 1/16 summing mirrors, need about 10 us from the start of a ramp at tt and 11 to 12 us at ss_hot. The ten-cycle run therefore started with its servo gates far from their dc levels, and the pump drew about 363 uA from vdd instead of 812 uA.

| node | loop start (tt) | pump alone, 3 us after the ramp starts (tt) | pump alone, 12 us (tt) | pump alone, 12 us (ss_hot) |
|---|---|---|---|---|
| up_gate (V) | 0.777 | 0.769 | 0.665 | 0.603 |
| down_gate (V) | 0.402 | 0.410 | 0.518 | 0.530 |
| down_replica (V) | 1.174 | 1.173 | 0.749 | 0.747 |
| up_replica (V) | 0.651 | 0.650 | 0.741 | 0.740 |
| pump supply (uA) | 363 | 387 | 812 | 716 |

The loop-start column is the held state of the tt ten-cycle run, and its supply current was read from the release bench's circuit started from that state. The other columns are a hand run of the pump and the detector alone, with the supplies ramped over 1 us, out held at 0.747 V and the reset high, run for 20 us with `uic` at 1 ns steps. At 4 us up_gate was still 0.742 V at tt and down_replica 1.157 V. At 10 us tt was within 0.1 mV of its final state, and ss_hot was within 2 mV.

A copy of the tt ten-cycle deck with 0 V sense sources at the pump output, at the preset's c0 and cp pins, at the window input and at the oscillator's tuning port, run for 11.5 ns, gave the following charges in the first three cycles.

| source | cycle 1 (fC) | cycle 2 (fC) | cycle 3 (fC) |
|---|---|---|---|
| pump | -9.28 | -9.29 | -8.36 |
| oscillator's tuning port | +1.35 | +1.50 | +1.24 |
| window | +0.23 | +0.25 | +0.20 |
| preset, both pins | +0.02 | +0.03 | +0.02 |

The release bench's circuit started from the same pump and detector node voltages (vref_cp 0.288 V as the ladder gave it, filter at 0.7465 V) gave -9.78 fC in cycle 1, rising slowly to -4.58 fC by cycle 11. The charge shortfall at the loop's start is therefore about 24 fC a cycle against the +14.5 fC of the settled pump, not 115 fC, and it comes from the servos' start state.

The vtune steps overstate the charge, because each pulse's charge first lands on C1, C3 and the oscillator's port (about 2 pF together) and reaches C0 through R0 over about 10 ns. c0 moved by only 0.19 mV over the first three cycles. Two start effects add to the steps. c0 snaps 0.8 mV below the deck's starting voltage at the first time step, because the inner nodes of the C0 capacitors keep their power-up value (0.7457 V against 0.7465 V). vtune had also risen 1.9 mV above c0 before the first pulse, while the oscillator started. The vdd surges that come after each pulse (3.4 to 3.8 mA on the whole vdd, about 430 ps after the reference edge) recur in all ten cycles, also after vtune has turned upward, so they are not the cause.

## Fix

No device of cp_dual or pfd was changed, because both meet the release charge from their own dc state at tt, ss_hot and ff_cold. The start state belongs to the loop bench. You need a power-up of at least 12 us, ramp included, before the held state gives the pump its dc point at both tt and ss_hot. Alternatively you can take the pump's own node voltages from a dc solution with the reset held. In the chip en_cp stays high through standby, so a standby release finds the pump at its dc point once en_cp has been high for 12 us.

No netlist changed, so the other pump figures stand. benches/cp_dc_tb.sp and benches/cp_supply_tb.sp were run again on this netlist and repeat the recorded figures: worst mismatch 0.36% at tt and 0.73% at ss_hot, and a net supply sensitivity at 10 MHz of at most 0.067 mA/V at tt and 0.115 mA/V at ss_hot (schematic, 113, 99, 42 and 30 CPU seconds). benches/cp_wake_tb.sp (within 2% by 10 ns at tt and ss_hot), benches/cp_lock_tb.sp (+1.4 to +5.8 fC a cycle) and benches/cp_stability_tb.sp were not run again.

## Open problems

- A cold start has the same servo delay. The note Pump wake from standby gives 8.9 us at tt and 9.8 us at ss_hot after en_cp rises, which is longer than the 3.3 us band search, so en_cp must rise well before the search or the servos need a faster path from power-down. The note Pump cold wake adds that path, and the pump now settles 0.23 to 0.34 us after en_cp rises. The loop bench's power-up was not run again with it.
- The settling run starts from the power-up state as `.nodeset`, so its operating point should solve the pump's dc state, and its slower first response was not traced here. Its 100 ps step keeps the dump node well below out for several cycles, which lowers the charge by up to 10% in the release bench's hand run, and this is one candidate.
- With 2 ps maximum steps the release deck stopped at the third reference edge (timestep too small, reported at vlogic's branch) at tt. Every node was idle at that time, and the buffer outputs and vlogic's current alternated from step to step (trap ringing of about 1 nV and 20 nA). The same deck ran through with 3 ps and 5 ps steps, so it uses 5 ps.
