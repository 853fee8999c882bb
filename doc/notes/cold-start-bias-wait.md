# Sequencer: bias wait before the band search

## What failed

The review of the calibrated loop (finding 20) found that the sequencer started the oscillator and
the band search 16 ctrl_clk cycles (205 ns at 312.5 MHz) after en_bias. The bias block's tuning
reference, which sets the oscillator's varactor taps, comes within 1% of its current 1.78 to
2.48 us after en at tt, ss_hot and ff_cold (note bias: tuning reference current), so the search
measured the bands on taps that were still moving.

## Fix

The bias wait is now the parameter BIAS_CYCLES of `tauwake_ctrl`, passed to the sequencer, and is
set to 80 ctrl_clk cycles (1.02 us at 312.5 MHz) for now. en_cp still rises with en_bias at the
start of the wait, so the pump's servos wake during it. The sequencer's timer takes its width from
the longest of its waits, so any value can be set without touching the sequencer.

The 80 cycles are provisional. They are shorter than the tuning reference's settling above and
than the pump's servos after en_cp (note Pump wake from standby), and the final value will come
from the bias block's settling time at ss_hot with margin.

## Results

The logic bench (RTL in Icarus around the plant) shows the wait in the cold-start cases. Each lock
time grows by 256 reference cycles, the 64 ctrl_clk cycles added to the wait:

| case | before (commit 08b80e7) | after (commit 4735405) |
|---|---|---|
| cold_start_10g | 2984 reference cycles | 3240 reference cycles |
| cold_start_10g3125 | 2984 reference cycles | 3240 reference cycles |

benches/standby_sequence_tb.sv, run by hand through `model.standby_run.record_sequence` on
commits 08b80e7 and 4735405 (band 6, zone high, first feedback edge 400 ps after run), records
the same sequence from the standby request on, shifted by the 64 cycles.
