# Standby: the oscillator drifts through the wake's preset

## What failed

The standby run (`make standby`, tt, schematic with the extracted div_front, run of commit
e82d242) woke the loop with the logic's own sequence. The preset held vtune within 1.3 mV of
its 0.403 V level, but the tank did not hold its frequency. With vtune moving by less than 3 mV,
the tank frequency (as simulated at 3 ps steps) fell from +8271 ppm of 10 GHz 32 ns after en_vco
rose to -1837 ppm at 316 ns,
and it was still falling at 16.9 ppm/ns when the dividers started. After the release the loop
had to follow a frequency that kept moving. The same run needed 261 ns for vtune to come within
2 mV of its final preset value, against 320 ns from the wake to the detector's release.

## Cause

In standby the vco cut its level ladder (xlad_switch). That ladder sets the three varactor gate
biases and the band switches' on and off levels, and each of its five taps carries 1 pF of
filtering. On wake the taps recharge through the 50 kohm top resistor, so they come back with a
time constant near 200 ns. benches/vco_wake_tb.sp (vco alone, coil replaced by its winding
resistance, tt, schematic) wakes the vco after a standby long enough to empty the taps:

| node | settled within 1 mV after the wake, switch cut in standby | same, ladder kept on |
|---|---|---|
| tune_hi, bias_on, tune_mid | 1023 to 1025 ns | held through standby |
| tune_lo, bias_off | 997 to 1006 ns | held through standby |
| core_bias | 141 ns | 140 ns |
| tail_base | 35 ns | 35 ns |

While the gate biases rise, the varactors move the tank and also pull charge through the tuning
port, which the preset buffer has to absorb. This explains both the drift and the slow preset.

## Fix

xlad_switch now has its gate on vss, so the ladder stays on in standby and the switch keeps its
series resistance in the ladder's ratio. In standby the vco then draws 23.4 uA from vcc
instead of none (about 58 uW), read from the same wake bench less its 0.5 mA bias fixture. In operation nothing changes:
benches/vco_tb.sp at tt gives the same figures before and after the change (9.5307 GHz, 0.986 V
peak to peak, 7.40 mA, ripple 1.58 mV at the port, 1.399 V largest collector-emitter peak,
schematic with the extracted div_front). The bases' filter (core_bias, 141 ns) stays switched
because it settles well before the release.

The standby run was then repeated with the change (commit dff80ee, same conditions). The tank
drifted by -0.27 ppm/ns before the dividers started instead of -16.9 ppm/ns, vtune came within
2 mV of its preset value in 162 ns instead of 261 ns, and the first 16 relock cycles stayed within
7.4 ps of the model. The page on the standby run gives both runs side by side.

## Reverted

With the ladder kept on, the loop bench's power-up ramp at tt ran the output buffer's tail
(xpll.xout.xqt) into the self-heating NaN at 1.14 us, in the CI run on a clean clone of d755605.
The same ramp with the switch cut in standby, as before, ran at tt in a hand run of the loop bench
on the same code otherwise. The ladder's state during the ramp moves the ramp's path through the
tail's turn-on, which is the start fault of the note Loop power-up by gear, not a fault of the
ladder. The change was taken out so that the loop starts at every corner, and the drift through
the wake's preset stays open (`standby_ladder_wake` in signoff/pending) until the power-up no
longer depends on such changes. The second standby run above was made with the change, so it shows
the fix and not the design as it now stands.

## Resolved

The ladder is gone. The varactor and band switch levels now hang on a string fed by the bias
block's ib_tune (note vco: varactor taps from a reference current), which en_vco does not cut, so
they hold through standby and fall only with en_bias. `benches/vco_wake_tb.sp` at tt and ss_hot
(vco alone, ib_tune from the bias contract fixture, schematic) keeps every tap within 1 mV of its
final level from the wake on. The power-up no longer depends on such changes, because it follows
the gated tails' turn-on at fine steps (note Loop power-up: gated tails and the step), and it
started at every band code at tt, ss_hot and ff_cold. The standby run on transistors has not been
repeated with the string.
