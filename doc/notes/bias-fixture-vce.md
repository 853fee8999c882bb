# bias: replica tail beyond BVceo

## What failed

With the contract unit wired as stated (600 ohm load from vcc straight to the tail's collector), the tail's collector sits at vcc - 0.3 V and its emitter at 0.4 V. In a single-device run at tt (schematic), the base current reversed at that bias.

## Cause

The tail then sees about 1.8 V from collector to emitter, which is above npn13G2's BVceo of 1.6 to 1.7 V. Avalanche current leaves through the base. In a real CML stage, the switching pair sits between the load and the tail, and the tail sees far less.

## Fix

Both the replica in the bias block and the contract unit in `benches/bias_tb.sp` put an npn13G2 between the load and the tail, with its base near vcc - 0.6 V (a ladder tap in the block, a bench source in the testbench). The replica tail then runs at about 0.7 V from collector to emitter (`replica_vce_on`), and the switching device at about 1.1 V. With en low, the replica tail still holds about 2.1 V from collector to emitter (`replica_vce_peak`), with its base and emitter held at vss (`benches/bias_tb.sp` at tt, ss_hot and ff_cold, schematic). That is a BVcer rather than a BVceo case and is listed as open.
