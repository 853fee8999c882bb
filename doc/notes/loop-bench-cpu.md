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

## Third attempt

The settling run and the ten-cycle run were each about 500 CPU s. Three changes brought the bench
under its budget:

- The runs that start from a held state (power-up, fit, ten-cycle, settling) factor their
  matrix with KLU instead of Sparse, with the same waveforms to a fraction of a femtosecond
  (note KLU and the held start). That took 11% off the settling run and 27% off the ten-cycle run.
- The settling deck leaves out the vtune preset and the window comparators, which sit idle while
  the loop settles, and loads the bias block's outputs with their input diodes instead. They were
  109 of its 369 transistors. With KLU, the settling run fell from about 580 to about 330 CPU s.
- The power-up integrates by gear (note Loop power-up: output buffer tail at turn-on), and the
  tuning-port run steps at 3 ps.

The fit run grew from 4.2 to 7.4 ns at 3 ps steps (note Loop: where the ten-cycle run places its
reference), and the ten-cycle run by one reference period.

| run (CPU s, hand runs, extracted div_front) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band table | 51 | 58 | 61 |
| power-up | 79 | 74 | 66 |
| fit | 101 | 83 | 102 |
| pump, charge, port, filter | 59 | 60 | 63 |
| reference path | 4 | 9 | 3 |
| settling run | 331 | 334 | 327 |
| ten-cycle run | 387 | 365 | 492 |
| total | 1011 | 983 | 1113 |

The budget is 1200 CPU s a corner. The three runs ran together, with the model bench beside them.

In the CI run on a clean clone of that code (commit e3c121a), with every bench and corner started
together on 8 cores, the same runs took 1181, 1154 and 1285 CPU s: the settling run 388 to 406 s
and the ten-cycle run 447 to 584 s. The CPU time of a run grows when more runs share the cores,
and ff_cold passed the budget there. That CI run took 32.3 minutes of wall time, 1399 s of it in
the spec check, where the ff_cold loop bench was the last to finish, and 501 s in the faults
check.

The settling run and the ten-cycle run need the fit, the block measurements and the reference
path's delay, but not each other, so the bench now runs them side by side, each in a folder of
its own, and reads each run's CPU time from its own process. The CPU time is unchanged; the
bench's wall time falls by the shorter of the two.
