# Loop bench: CPU time

## What failed

The first loop bench took 1747 CPU s at tt, 341 s of it in start-point attempts, and on a clean
clone its tt run did not finish inside the bench's 40-minute limit, so CI failed.

## Cause

Every run solved its start point by vcc sweeps with a list of fallbacks, the band was found by
whole-loop runs at 0.6 V, the oscillator was fitted by three 8 ns whole-loop runs, and two more
9 ns runs found the ten-cycle run's first feedback edge.

## Fix

The band comes from 15 band-table points of the oscillator with the loop's loads, in three short
ngspice sessions. One 8.5 ns whole-loop run at the table's lock point gives the loop's own
frequency there, the divider delay and the feedback edges that place the ten-cycle reference, so
the start runs are gone. Each run starts from one power-up (see the operating-point note), and the
settling run covers 320 reference cycles instead of 420.

## Second attempt

In the CI run on a clean clone the bench took 2008 CPU s at ff_cold: 976 s in the ten-cycle run
(40 ns at 2 ps steps), 533 s in the settling run, 199 s in the fit run, 103 s in two power-ups
and the rest in the band table and the block measurements. The ten-cycle start run added later
would have cost another 240 s. The changes were these:

- The fit run is the ten-cycle deck without its reference, stopped at 4.2 ns. It places the
  reference from its own first feedback edge after 2.5 ns, so the separate start run is gone and
  the ten-cycle run starts one feedback period earlier.
- The ten-cycle run steps at 3 ps. On the fit deck at ff_cold, 3 ps read the tank 0.15% slower
  than 2 ps and cost 0.72 of the CPU (151 against 208 s), and 2.5 ps read it 0.07% slower at 0.84
  (hand runs, schematic). The fit run keeps 2 ps, because it sets the lock point.
- One power-up serves the fit and ten-cycle runs, and the power-up steps at up to 10 ns.

Two cuts were tried and not kept. With 160 settling cycles the tt run was still 11.7 ps from
settled over its last 32 cycles, because the filter's zero leaves a tail with a time constant of
about 78 cycles. Larger steps in the settling run did not cut its cost (100 ps: 422 s against
368 s for 192 cycles at ff_cold) and moved its offsets by up to 33 ps (note Loop time step of the
settling run).

## Still open

The settling run costs about 2 CPU s a reference cycle, 655 s at tt, and the ten-cycle run 475 s
(hand run at tt, schematic), so the bench stays above its 20-minute budget at about 1400 to 1500
CPU s (README, CPU time). The time-out is 45 minutes.
