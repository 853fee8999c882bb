# Loop power-up: gated tails and the step

## What failed

The loop bench's power-up ramp failed at ss_hot with band 14, the 10.3125 GHz band, on a clean
clone: ngspice reported "Timestep too small" 1.25 us after the ramp started, at the bias block's
replica switch (`xpll.xbias.xqswitch`). The ramp integrated by gear at steps of up to 4 ns. The
loop bench runs only the 10.0 GHz band, so its own runs had not met it.

`python3 -m model.powerup_bands` runs that power-up alone, for one band code at one corner. Run
at every band code with vtune held at 0.6 V (commit 93aa22f, schematic with the extracted
div_front), the old ramp failed at most band codes at tt and ss_hot:

| corner | started | failed | where |
|---|---|---|---|
| tt | bands 0, 1, 2 and 4 | the other 12 | 1.141 us, `xpll.xout.xqt` |
| ss_hot | bands 1, 10 and 12 | the other 13 | 1.249 to 1.250 us, `xpll.xout.xqt` (11), `xpll.xbias.xqswitch` (bands 0 and 11) |
| ff_cold | all 16 | none | |

The band code changes nothing near the failure. Which runs pass depends on the last few steps
before it, and the same sensitivity explains why keeping the oscillator's ladder on in standby made
the ramp fail at tt in CI (note Standby: the oscillator drifts through the wake's preset). With the
ladder kept on, the old ramp failed at 8 of the 16 band codes at tt instead of 12.

## Cause

div_front, cml_div2 and out_buffer pass vb_cml to their tail bases (`vbt`) through an hv PMOS
whose gate sits at vss while the block is enabled (note cml: gated tails snap on at power-up).
Its body is at vdd, so while vb_cml rises the switch stays off and `vbt` rests near 0.13 V. Once
vb_cml passes about 0.83 V (ss_hot) to 0.89 V (ff_cold), the switch turns on and `vbt` catches up
with vb_cml at eight to ten times vb_cml's own slope. Every tail behind a switch then turns on
together, its current rising as exp(t/tau) with tau close to the thermal voltage over `vbt`'s
slope, until its emitter resistor takes over. The tails fed from vb_cml directly (the oscillator's,
the bias replica's and cml2cmos's) turn on seven to ten times more slowly.

The same ramp with its steps cut to 0.25 ns runs at every corner. Its waveforms (commit 93aa22f,
band 8 at tt, 14 at ss_hot and 1 at ff_cold, schematic with the extracted div_front):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| vb_cml passes 0.3 V | 0.976 us | 1.050 us | 0.927 us |
| vb_cml's largest slope between 0.5 and 0.9 V | 3.9 V/us | 2.9 V/us | 4.5 V/us |
| largest slope of out_buffer's `vbt` | 35.6 V/us | 23.3 V/us | 46.4 V/us |
| largest slope of div_front's and cml_div2's `vbt` | 30.5 to 31.9 V/us | 20.1 to 20.4 V/us | 39.5 to 43.0 V/us |
| shortest e-fold of out_buffer's tail current (`xout.xqt`) | 0.92 ns at 1.130 us | 1.76 ns at 1.234 us | 0.56 ns at 1.060 us |
| shortest e-fold of the dividers' gated tails | 0.99 to 1.27 ns | 1.97 to 2.34 ns | 0.64 to 0.75 ns |
| shortest e-fold of the tails on vb_cml directly | 8.2 to 8.3 ns | 13.3 to 13.5 ns | 5.6 to 5.7 ns |
| every tail at half its design current | 1.185 us | 1.311 us | 1.113 us |

A 4 ns step therefore spans 2.3 e-folds of the output tail's current at ss_hot, a tenfold rise,
and 4.4 at tt. At ss_hot the failing 4 ns ramp and a 1 ns ramp agree within 4 mV on vb_cml,
`xout.vbt` and `xout.eet` up to 1.246 us, when the output tail carries about a quarter of its
current and its thermal node rises by more than 100 K/us. The next step's Newton iterate
overshoots the tail's junction, the self-heating node takes the overflow as NaN ("temperature
limiting function received NaN"), and no shorter step recovers. Where ngspice names the bias
block's replica switch instead, it fails at the same instant.

## Fix

The power-up (`Bench.power_up` in `model/loop_bench.py`) now runs in three stretches, each its
own ngspice run of the loop harness:

| stretch | starts from | ends when | steps |
|---|---|---|---|
| ramp | zero supplies, with uic | vb_cml passes 0.5 V | 4 ns |
| turn-on | the ramp's end, held as .ic, the ramps going on | every tail on vb_cml carries half its design current (emitter at 0.08 vcc) | 0.25 ns |
| settle | the turn-on's end, held as .ic | 16 us after the ramp started | 25 ns |

Both ends of the turn-on stretch are ngspice stop conditions on the circuit's own nodes, so they
follow the bias wherever its start-up falls. Below 0.5 V on vb_cml no tail on it carries more
than 1 uA (a five-unit npn13G2 carries 0.84 uA at 0.5 V and 105 C), and from half its design
current on each tail follows its base through its emitter resistor, so every exponential turn-on
falls inside the stretch. Steps of 0.25 ns put 2.2 steps in the shortest e-fold (0.56 ns at
ff_cold), 3.6 at tt and 7 at ss_hot, so no step moves a tail's junction by more than half a
thermal voltage. The turn-on stretch reads its own shortest e-fold, and the power-up fails, naming
the tail, when one is shorter than a step. A faster vb_cml from a new bias block would show up
there instead of as a NaN at some band.

The held operating points at the start of the turn-on and settle stretches skip the direct Newton
attempt (`noopiter`). At tt and ss_hot that attempt ran out of iterations in every held operating
point of the old power-up and cost 3.5 to 4 CPU s before gmin stepping solved the point (held
operating points of band 1 alone, 7.0 against 10.5 CPU s). At ff_cold it succeeds, and gmin
stepping costs 1.2 to 1.4 s more there (3.1 against 1.9 s).

`make powerup-bands` runs the power-up at every band code and corner and writes the table on the
page Loop power-up at every band code. With the fix all 48 power-ups started (commit f0011d2,
same conditions as above). The final node voltages agree with the old power-up's within 4 uV at tt
in band 6 at 0.746 V, where both run.

With the oscillator's ladder kept on in standby (the vco of commit 4c56888 in place of today's,
tt, vtune 0.6 V), the old power-up failed at 8 of the 16 band codes and the new one at none. The
new one also started at all 16 band codes at ss_hot and at ff_cold with that vco.

The fix costs about 6 CPU s a power-up. Run in pairs on a quiet machine (commit f0011d2 against
93aa22f, schematic with the extracted div_front):

| power-up | old, CPU s | new, CPU s | new: ramp, turn-on, settle |
|---|---|---|---|
| tt, band 6 at 0.746 V | 21.3 | 27.2 | 4.5, 12.0, 10.8 |
| ss_hot, band 1 at 0.6 V | 21.9 | 27.9 | 4.6, 12.7, 10.6 |
| ff_cold, band 1 at 0.607 V | 12.9 | 19.2 | 4.5, 7.9, 6.9 |

The old power-up fails at tt in band 7 at 0.435 V and at ss_hot in band 11 at 0.552 V, the bands
and voltages that the powerup row finds for the 10.0 GHz output, and the new one takes 28.4 and
28.3 s there. The loop bench runs one power-up at each corner. A hand run of the whole loop bench
at ss_hot with the new power-up (commit f9102e3, schematic with the extracted div_front, quiet
machine) locked in band 11 and took 400.6 CPU s, 30.1 s of it in the power-up, with a model
error of 6.4%. CPU seconds depend on what else
runs on the machine, and the same power-ups took up to twice as long in the first table run, with
other simulations beside them.

## The powerup row

The row `powerup` now runs the loop bench's own power-up at the bands of both outputs
(`model/powerup_bench.py`). The bank is binary weighted, so 1/f^2 is linear in the band code, and
a line through bands 0 and 15 places every band's centre within 0.03 of a band in the band tables
of all three corners. The bench measures bands 0 and 15 at 0.45 and 0.75 V (four band-table
points in one session), takes 1/f^2 linear in band code and in vtune between them, and picks for
each output the band whose tuning voltage lies nearest 0.6 V, as the band table's lock point does.
On the three corners' band tables this gives the lock point's band every time and its tuning
voltage within 30 mV. Each output's power-up then runs in its own folder, the two side by side,
and in each run every vb_cml tail (read by its emitter voltage) and every vdd-side sink (read by
its drain current) must be within 2% of its value at 16 us by 3 us, 2 us after the supplies reach
their level.

The four band-table points found bands 7 and 10 at tt, 11 and 14 at ss_hot and 1 and 5 at
ff_cold, and every tail and sink settled in both runs at each corner. The old row and the new one,
each run alone on a quiet machine (`signoff sim signoff/tauwake.toml powerup`, schematic with the
extracted div_front):

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| old deck, one 4 us power-up of the blocks without the coil at 2 ns trapezoidal steps (commit 93aa22f), CPU s | 21.8 | 20.6 | 20.0 |
| the same, wall s | 21.0 | 19.8 | 19.3 |
| new bench, two power-ups side by side and four band-table points (commit f0011d2), CPU s | 73.7 | 64.8 | 53.3 |
| the same, wall s | 40.2 | 35.4 | 30.0 |

The new row takes 2.7 to 3.4 times the CPU time of the old one, 129 s more over the three
corners, and 11 to 19 s more wall time at each corner. Each of its power-ups costs as much as the
loop bench's own, so the row cannot cost less than two of those.

## Open

The gated tails still snap on in the blocks. An hv NMOS pass driven from a vcc-level enable, as
the oscillator's tail has, would let each `vbt` follow vb_cml from zero. It would take the fastest
turn-on in the power-up from 0.56 ns to about 5.6 ns, but it has to go into the drawn div_front and
into cml_div2 as well as out_buffer before the power-up can drop its fine stretch.

## The enable latches in the ramp

The first CI run with the oscillator's tap string (clean clone of b1cdf62) failed the powerup row
at ss_hot in band 14 with vtune at 0.472 V: the ramp stopped at 0.713 us with "Timestep too
small" and the self-heating NaN at out_buffer's tail (`xpll.xout.xqt`), which was still off. The
same power-up run from `python3 -m model.powerup_bands` started, because signoff writes the cells
in another order and the Newton path differs. The deck that CI wrote failed the same way when run
by hand, and its ramp ran through with a largest step of 2 ns or 1 ns.

Run at 0.25 ns steps, nothing near out_buffer moves at 0.71 us. The vco's enable level shifter
(`xvco.on`, `xvco.on_low`) snaps over there, at 975 V/us, as vdd passes about 0.81 V, and the
core's base switch follows. The bias block's own shifter (`on_hv`, `off_hv`) snaps at about
0.48 us, as vdd passes 0.55 V. Both are latches that a 1.2 V pull-down has to overpower, and they
regenerate in about 1.5 ns, which 4 ns steps cannot follow any better than the tails' turn-on.
The tail named in the message is only where the failed Newton iterate first met a thermal node.

The fine stretch therefore starts when vdd passes 0.25 V, below every MOS threshold of the kit at
every corner, instead of when vb_cml passes 0.5 V, and covers both latches, the bias's start and
the tails' turn-on. The failing case then started at ss_hot, and `signoff sim signoff/tauwake.toml
powerup` started both outputs' bands at tt, ss_hot and ff_cold. A power-up now takes 46 to 58 CPU s
against 25 to 37 s with the shorter fine stretch.
