# Standby run: where the model starts

## What failed

The first standby run (tt, commit e82d242) gave the model the tank frequency of the 16 reference
cycles before the dividers start, -851 ppm as simulated. Over the 16 relock cycles the model then
drifted up to 58 ps from the transistors, and it ended at -3134 ppm against their -4204 ppm.

## Cause

That window is not the loop's starting condition. The dividers and the output buffer are off
until the release, and both load the tank once they run, so the tank sits about 760 ppm lower
after the release at the same tuning voltage (second standby run, commit dff80ee). In the first
run the tank was also still drifting, as the note "Standby: the oscillator drifts through the
wake's preset" explains.

## Fix

The model now starts from the tank frequency at the preset level in the relock configuration. The
run reads it in reference cycles 2 to 4 after the release and takes out the loop's own tuning
moves at the fitted Kvco. With that start the largest difference over the 16 cycles was 11.0 ps
in the first run, measured again with `--report-only`, and 7.4 ps in the second.
