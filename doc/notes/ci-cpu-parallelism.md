# CI: whole CPU time over 100 minutes

## What failed

The CI run on a clean clone of commit 0ca11d1 (8 cores, every bench at once) passed, but took
104.1 CPU minutes (103.3 user, 0.9 sys) against the 100 CPU minutes that a 2-core machine allows.
The benches' own CPU counts add up to 75.5 minutes in the spec check and 21.5 in the faults check;
the loop bench takes 37.5 minutes over three corners, the model bench 19.7, and the fault that
halves R0 runs the model bench at three corners for 17.5 more.

## Attempt

With all 8 cores busy, the model bench took 358 CPU s at tt, against about 262 s when it ran alone
in an earlier session, so fewer simulations at once looked like a cut. `make test` was changed to
run the loop's configuration with at most four simulations at once and each drawn cell's with one
(commit e5912df). The CI run on a clean clone of that commit passed, but took 115.3 CPU minutes
(114.2 user, 1.1 sys) and 40.2 minutes of wall time: the benches' counts rose to 81.3 minutes in
the spec check and 25.1 in the faults check, the model bench to 397, 429 and 468 CPU s at tt,
ss_hot and ff_cold (358, 408 and 416 s before).

## Cause

Not found. Fewer simulations at once did not lower the CPU time of each one, so sharing the
machine's cores is not what makes the benches cost more in CI than alone; the speed of the machine
itself differed between the two runs by more than the change could show.

## Fix

None yet. The change was reverted. The row `ci_cpu` in `signoff/pending` stays open; a cut has to
come from the benches themselves (the loop bench's ten-cycle and settling runs take about 500 CPU s
a corner, and the R0 fault's three model bench runs about 1050 s).
