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

## One power-up run and a shared start

The project's whole CI must stay at or under 100 CPU minutes, and the loop bench is its largest
share. Two parts of each corner's run were simulated more than once:

- The power-up ran as three decks (ramp, turn-on, settle), each starting from the state of the
  one before, held as `.ic` through an operating point of its own.
- The fit run and the ten-cycle run take the same steps up to the detector's release, and the
  ten-cycle run simulated that start again, with a power-up's `.ic` and an operating point.

Both now run in ngspice's shared library (`sim/session.py`). The power-up is one transient
whose largest step the session narrows stretch by stretch, ending each stretch on the same
circuit levels as before (vdd past 0.25 V, then every tail at half its current), so no stretch
restarts from a held state. The fit run's session forks at 3 ns, before the earliest detector
release. One copy runs the fit to its stop, and the other is held until the ten-cycle run gives
it its reference and reset sources, with every corner of those sources set as a breakpoint, and
runs on to the ten-cycle run's stop. `make lock-full` goes on from the same held copy.

These runs were made with `signoff sim signoff/tauwake.toml loop --corner CORNER` and `... powerup
--corner CORNER`, before on commit d824955 and after on the harness of commit f4621c0, with
other workers' runs sharing the machine (their number was not recorded). The vco and div_front
are simulated from their extractions, every other block from its schematic.

| loop bench run (CPU s) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| band table | 26.6 | 29.9 | 31.9 | 30.9 | 40.8 | 36.4 |
| power-up | 69.0 | 44.3 | 68.5 | 44.3 | 63.2 | 34.7 |
| fit (after: with the shared start) | 64.6 | 58.4 | 68.6 | 51.1 | 70.1 | 41.7 |
| filter, pump, charge, port, reference path | 42.2 | 36.3 | 42.6 | 41.8 | 48.6 | 34.0 |
| settling run | 187.1 | 203.6 | 197.7 | 190.0 | 198.4 | 165.8 |
| ten-cycle run (after: from the fork on) | 245.7 | 216.7 | 218.7 | 189.4 | 298.3 | 196.5 |
| total | 635.3 | 589.1 | 628.0 | 547.7 | 719.3 | 509.1 |

The settling run and the band table did not change, so their columns show how far the CPU time
of one run moves with the load beside it. The power-up fell by 25 to 29 s a corner, and the
ten-cycle run by the fit's start.

Every printed figure of the loop bench at tt and ss_hot is the same to every printed digit. At
ff_cold the ten-cycle correction ratio moved from 0.8801 to 0.8858, the model agreement from
19.42 to 19.20%, the settled wander from 0.019507 to 0.019510 ps and the frequency error from
-0.19909 to -0.19912 ppm, because the continued run's steps at the fork differ from those of a
run started again. The power-up bench fell from 124, 138 and 109 to 71, 76 and 69 CPU s at tt,
ss_hot and ff_cold. Its bands, tuning voltages and tails are unchanged, and its fastest turn-on
e-fold moved from 0.532 to 0.526 ns at tt, 0.995 to 0.997 ns at ss_hot and 0.385 to 0.399 ns at
ff_cold, because the stretches' ends now fall on accepted steps of one run.
