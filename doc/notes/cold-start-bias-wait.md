# Sequencer: bias wait before the band search

## What failed

The review of the calibrated loop (finding 20) found that the sequencer started the oscillator and
the band search 16 ctrl_clk cycles (205 ns at 312.5 MHz) after en_bias. The bias block's tuning
reference, which sets the oscillator's varactor taps, comes within 1% of its current 1.78 to
2.48 us after en at tt, ss_hot and ff_cold (note bias: tuning reference current), so the search
measured the bands on taps that were still moving.

## Fix

The bias block now settles faster after en (note bias: enable), and `benches/bias_enable_tb.sp`
steps en with the supplies up and every output loaded as in the loop. On the schematic at commit
e7db7d2 every tail and the tuning reference come within 2% of their final currents 458 ns (tt),
779 ns (ss_hot) and 292 ns (ff_cold) after en, and the oscillator's taps within 2 mV 1.47, 1.94
and 1.16 us after en.

The bias wait is the parameter BIAS_CYCLES of `tauwake_ctrl`, passed to the sequencer. It is 96
ctrl_clk cycles, 1.19 us at 322.265625 MHz and 1.23 us at 312.5 MHz, which is half as long again
as the ss_hot figure. en_cp still rises with en_bias at the start of the wait, and the pump's
currents come within 2% 0.23 to 0.34 us after en_cp (note Pump: wake from power-down), so the pump
is ready before the oscillator starts. The sequencer's timer takes its width from the longest of
its waits.

The taps are not waited for. They are the oscillator's own 1 pF string, and they lag the tuning
reference by about 1.1 us. A tap 20 mV off moves the tank by about 6 MHz (0.06%), well inside one
count of 256 (0.39%), and the band search's first count ends about 2.2 us after en_bias, when the
taps are within 2 mV at each of the three corners.

The model bench runs both testbenches at its corner. The row bias_enable holds the bias's settling
within the wait, the row pump_cold_wake holds the pump's within 0.5 us, and the cold lock adds the
bias wait, the oscillator's start, the search, the preset and the release before the loop's own
settling, and would wait for the pump if it came later.

## Results

The logic bench (RTL in Icarus around the plant) shows the wait in the cold-start cases. Each lock
time grows by the cycles added to the wait:

| case | bias wait of 16 cycles (commit 08b80e7) | 80 cycles (commit 4735405) | 96 cycles (commit 84b2773) |
|---|---|---|---|
| cold_start_10g | 2984 reference cycles | 3240 reference cycles | 3304 reference cycles |
| cold_start_10g3125 | 2984 reference cycles | 3240 reference cycles | 3304 reference cycles |

benches/standby_sequence_tb.sv, run by hand through `model.standby_run.record_sequence` on
commits 08b80e7 and 4735405 (band 6, zone high, first feedback edge 400 ps after run), records
the same sequence from the standby request on, shifted by the 64 cycles.
