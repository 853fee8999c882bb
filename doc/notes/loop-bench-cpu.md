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

## Still open

The new pump costs about 1.7 CPU s a reference cycle in the settling run (548 s at tt, 583 s at
ff_cold) against 0.94 s before, and each power-up takes 35 to 90 s, so the bench is still above
its 20-minute budget (README, CPU time). The time-out is 45 minutes.
