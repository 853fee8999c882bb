# Loss of lock missed at an error of two counts

## What failed

With the target in band 15 and the band table shifted 2.5% down, no tuning
voltage reaches the target and vtune rests on the rail. The fb count then sat
2.4 below 256, so the windows alternated between 253 and 254. Lock stayed
asserted and the sequencer never reran the search, so cal_fail was never
raised (case band_edges of the logic bench, example band table).

## Cause

lock_detect counted windows beyond ±2 in a row, and any other window cleared
that count. A window off by exactly two is neither good nor bad, so it cleared
the count every second window.

## Fix

Only a good window (within ±1) clears the count of bad windows. A window off by
two leaves it as it is, so two bad windows with neutral ones between them still
drop lock. The case now reaches at_end at -1.2% and cal_fail at -2.5%.
