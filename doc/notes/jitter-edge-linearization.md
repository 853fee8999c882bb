# Jitter: edge noise linearized at the crossing

## What failed

The reference and feedback path noise was first read at each stage's output with every node of
the paths held (through large inductors) at its value at the instant that stage crosses mid-rail,
taken from the path run. At tt (schematic) every stage showed 1 to 20 uV/sqrt(Hz) at 10 kHz, and
the random jitter estimate gave 0.61 ps to the reference path and 0.43 ps to the feedback stages,
against 0.2 ps planned for the reference and detector together.

## Cause

Held at the crossing instant, each stage and the stages before it sit at their switching points at
once, so the linearized chain carries their whole static gain, including the detector's latches.
The edge passes through each stage in 40 to 150 ps and never sees that gain. Below the edge's own
corner, 1/(2 pi tau) with tau the swing over the slew, the node spectrum is an artefact of the
linearization.

## Fix

Each stage now takes only its node noise above that corner (or above half the reference rate, where
higher), folded into a white floor once a reference period. The first stage of each path, the
self-biased amplifier in `ref_buffer` and in `cml2cmos`, also takes its low-frequency noise referred
to its own input and divided by the input's slew, which carries its flicker. The flicker of the
later, faster stages is not included. At tt the reference path and detector now give 0.14 ps and
the feedback stages and detector 0.18 ps of the random jitter estimate.
