# vco: varactor taps from a reference current

## What failed

The varactor gate biases and the band switches' levels came from a resistor ladder on vcc, so
every tap was a fixed fraction of the supply. At ss_hot (vcc 2.375 V) the taps fell by 5.4 to
6.5%, the top group's C-V edge moved about 50 mV down, and the gain collapsed at the top of the
window. The band tables of commit 93aa22f (`python3 -m model.band_table --corner C --mode model`,
schematic with the extracted div_front) gave:

| corner | worst Kvco ratio in a target band (five table voltages) | least to largest Kvco | least overlap | range margin, bottom / top |
|---|---|---|---|---|
| tt | 1.39 (band 6) | 247 to 367 MHz/V | 44.7% | 6.20% / 6.40% |
| ss_hot | 6.10 (band 11) | 61.5 to 390 MHz/V | 36.0% | 10.17% / 2.04% |
| ff_cold | 1.28 (band 0) | 246 to 346 MHz/V | 50.7% | 1.67% / 11.21% |

Band 11 at ss_hot went from 375 MHz/V at 0.3 V to 61.5 MHz/V at 0.9 V. The review of the
calibrated loop (finding 19) put the loop's bandwidth at 1.06 MHz and its phase margin at 49.5
degrees there.

## Cause

The varactor's edge sits where the gate minus vtune reaches its threshold with the body at vtune,
and that threshold moves little over the corners. benches/vco_replica_tb.sp finds the channel
voltage at which one finger group (w 9 um, l 0.25 um, 8 fingers, rfmode 1) is halfway between its
smallest and largest small-signal capacitance, for a fixed gate voltage:

| gate | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.7 V | 0.294 V | 0.288 V | 0.313 V |
| 1.0 V | 0.554 V | 0.542 V | 0.577 V |
| 1.4 V | 0.910 V | 0.895 V | 0.936 V |

The edge moves by -15 to +27 mV over the corners, while the ladder moved the top tap from 1.200 V
at tt to 1.136 V at ss_hot and 1.272 V at ff_cold, so the supply was the main cause.

## Design

The vco now takes a reference current on a new port, `ib_tune`, after vb_cml. The bias block
sources it from vcc, nominally 20 uA at tt, as a steady 1.2 V over an rppd (w 1 um, l 230 um).
Every testbench that places the vco alone makes it with this fixture:

```
* make ib_tune with the bias contract fixture, a steady 1.2 V over the bias block's kind of rppd
vtref tref_top 0 1.2
xtref tref_top tref_sense 0 rppd w=1u l=230u b=0
vtref_sense tref_sense 0 0
ftref vcc ib_tune vtref_sense 1
```

The current flows down a string to vss. The string holds a diode-connected replica of one varactor
finger, and every other element is an rppd, so each tap is the replica's gate-source voltage plus
a fixed voltage (ib_tune times an rppd is 1.2 V times a ratio of rppd lengths).

| element | size | drop at tt | node above it | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| xtune_lift | rppd 1 x 23.6 um | 124 mV | tune_source | 0.124 V | 0.124 V | 0.125 V |
| xtune_replica | sg13_lv_nmos 1.125 x 0.25 um, one finger, rfmode 1 | 539 mV | tune_lo | 0.664 V | 0.681 V | 0.643 V |
| xtune_r1 | rppd 1 x 8.84 um | 48 mV | bias_off | 0.711 V | 0.729 V | 0.691 V |
| xtune_r2 | rppd 1 x 62.86 um | 329 mV | tune_mid | 1.040 V | 1.057 V | 1.020 V |
| xtune_r3 | rppd 1 x 16.81 um | 89 mV | tune_hi | 1.129 V | 1.146 V | 1.109 V |
| xtune_r4 | rppd 1 x 13.35 um | 71 mV | bias_on | 1.200 V | 1.217 V | 1.180 V |
| xtune_r5 | rppd 1 x 20.38 um | 108 mV | ib_tune | 1.308 V | 1.324 V | 1.288 V |

The levels are from the operating point of the vco with the fixture (schematic). The pin stays
between 0.9 and 1.45 V, the bias block's output range, at all three corners. The string is not cut
by en, so in standby, with the bias block on, the taps stay at their levels. With the bias block
off they fall through the replica's subthreshold current. In a hand run at tt with the fixture's
current stepped to zero, every tap was below 0.36 V after 1 us and at 0.14 V after 100 us.

### Replica

The replica must move its gate-source voltage with the corner as the edge's gate minus channel
does. At the fixture's current, benches/vco_replica_tb.sp gives the replica's gate-source voltage
with its source at 0.12 V as 0.539 V at tt, 0.557 V at ss_hot and 0.518 V at ff_cold (+17.7 and
-21.0 mV). Times the edge's slope of about 0.88 V per volt of gate, this keeps the edges of the
table above within +1 to +9 mV of their tt place at ss_hot and ff_cold, against about 50 mV with
the ladder. One finger of the varactor at the whole 20 uA was the best of the widths tried. In
hand runs of the same circuit with the source at 0.6 V, a wider replica tracked the ss_hot shift
better and the ff_cold shift worse, and a narrower one the reverse:

| replica width | ss_hot shift | ff_cold shift |
|---|---|---|
| 0.5 um | +36.5 mV | -35.4 mV |
| 1.125 um | +18.6 mV | -22.2 mV |
| 2.25 um | +10.6 mV | -16.8 mV |
| 9 um | -0.7 mV | -8.5 mV |

The edge needs +8 to +16 mV at ss_hot and -22 to -29 mV at ff_cold over the window. No width
matches both, and 1.125 um leaves the same +5 mV at both corners in the middle of the window.

Lifting the replica's source from 0.12 V to 0.6 V changes its corner shifts by about 1 mV
(benches/vco_replica_tb.sp prints the source at 0.12, 0.3, 0.45 and 0.6 V), so the body effect
gives no reason to lift it further. The source stays at 0.12 V because the replica's gate is the
lowest tap, tune_lo, and a higher source would push that tap above the low group's level.

### Varactor groups

A fourth group was added because the string alone did not hold the top of the window (see below).

| group | tap at tt | coupling | varactor (l 0.25 um, rfmode 1) | place in the window |
|---|---|---|---|---|
| lo | tune_lo, 0.66 V | 161 fF | w 10.125 um, 9 fingers | bottom |
| mid | tune_mid, 1.04 V | 171 fF | w 7 um, 6 fingers | middle |
| hi | tune_hi, 1.13 V | 20 fF | w 9 um, 8 fingers | upper middle |
| top | ib_tune, 1.31 V | 48 fF | w 105.3 um, 94 fingers | top |

The lo and mid groups are coupled strongly, so their gates carry nearly the whole tank swing and
their edges are wide. The hi and top groups are coupled weakly, so their edges are narrower and
their gates stay under the thin-oxide limit at the highest taps. At tt in band 15 at 0.9 V the mid
gate rises 0.37 V above its tap, the hi gate 0.22 V and the top gate 0.09 V.

### Bank and fixed capacitor

The new groups add capacitance and range, so the bank and the fixed capacitor were re-centred. The
bank's capacitor areas grew by 8% (bit 1 44 fF, bit 2 86 fF, bit 3 171 fF) and bit 0's by 5.8%
(22.5 fF), so that the steps that switch bit 0 and the others overlap alike. The fixed capacitor
went from 272 to 261 fF (differential), which balances the range margin at the top at ss_hot
against the margin at the bottom at ff_cold.

### Filtering

Each tap keeps 1 pF to vss, directly on the string node. The corner of each tap's response to its
source (vcc for the ladder, ib_tune for the string) was read from an ac run of the vco alone (hand
runs, schematic):

| corner | ladder, commit 93aa22f | string |
|---|---|---|
| tt | 1.05 to 1.31 MHz | 0.74 to 0.76 MHz |
| ss_hot | 0.95 to 1.19 MHz | 0.61 to 0.62 MHz |
| ff_cold | 1.29 to 1.58 MHz | 0.90 to 0.92 MHz |

Note that the replica's flicker noise now reaches every tap. In the same hand runs the noise on
tune_lo at tt was 241 nV/rtHz at 10 kHz and 22.5 nV/rtHz at 1 MHz, against 68 and 17 nV/rtHz on
the ladder. The jitter estimate at tt (`python3 -m model.jitter --corner tt --band 7`, hand loop)
gave 0.315 ps of random jitter with the string and 0.316 ps with the ladder (commit 93aa22f), each
at its own lock point, with the varactor bias share at 0.093 and 0.083 ps.

## Figures

Band tables of commits f63dcae and 9b61613, whose vco netlist is the same (`python3 -m
model.band_table --corner C --mode model`, schematic with the extracted div_front). Kvco is the
model's kvco() at 0.3, 0.45, 0.6, 0.75 and 0.9 V in every band that holds 10.0 or 10.3125 GHz
between its 0.3 and 0.9 V ends. The per-band figures come from hand runs of the same measurement
that keep the table, and they print the same overlap, lock points and ratios.

| corner | bands | worst Kvco ratio | least to largest Kvco | least overlap | range margin, bottom / top | lock bands (vtune) |
|---|---|---|---|---|---|---|
| tt | 6, 7, 9, 10 | 1.12 (band 10) | 277 to 345 MHz/V | 43.2% | 6.86% / 6.98% | 7 (0.545 V), 10 (0.551 V) |
| ss_hot | 11, 13, 14 | 1.17 (band 14) | 284 to 367 MHz/V | 37.3% | 10.93% / 2.60% | 11 (0.593 V), 14 (0.472 V) |
| ff_cold | 1, 2, 5, 6 | 1.13 (band 1) | 264 to 337 MHz/V | 49.0% | 2.24% / 11.87% | 2 (0.497 V), 5 (0.628 V) |

Over the three corners Kvco spans 264 to 367 MHz/V, a ratio of 1.39. Both outputs lie in a band
with a neighbour on each side at every corner.

The table voltages are 150 mV apart. Runs of the band table deck at 50 mV steps in the lock bands
(hand runs, same netlist) give central differences from 0.35 to 0.85 V within a ratio of 1.14 (tt,
band 7) to 1.21 (tt, band 10), and 1.16 to 1.20 at ss_hot and ff_cold.

### Thin oxide

benches/vco_tb.sp prints every group's gate peak to vss and to its channel, and the open bank
switches' peak. Largest values over both sides, from runs at commit 9b61613 (schematic with the
extracted div_front):

| corner | band | vtune | lo | mid | hi | top | open bank switch |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.3 V | 0.885 / 0.572 | 1.265 / 0.953 | 1.225 / 0.913 | 1.350 / 1.043 | none open |
| tt | 0 | 0.9 V | 0.910 / 0.003 | 1.292 / 0.385 | 1.282 / 0.375 | 1.370 / 0.466 | none open |
| tt | 15 | 0.3 V | 0.975 / 0.651 | 1.360 / 1.035 | 1.271 / 0.946 | 1.373 / 1.060 | 1.005 |
| tt | 15 | 0.9 V | 1.022 / 0.104 | 1.405 / 0.487 | 1.353 / 0.437 | 1.400 / 0.492 | 1.023 |
| ss_hot | 0 | 0.3 V | 0.867 / 0.558 | 1.247 / 0.938 | 1.231 / 0.922 | 1.361 / 1.056 | none open |
| ss_hot | 0 | 0.9 V | 0.886 / 0.000 | 1.266 / 0.361 | 1.276 / 0.371 | 1.378 / 0.475 | none open |
| ss_hot | 15 | 0.3 V | 0.954 / 0.635 | 1.337 / 1.017 | 1.275 / 0.957 | 1.383 / 1.073 | 0.983 |
| ss_hot | 15 | 0.9 V | 0.990 / 0.077 | 1.372 / 0.459 | 1.345 / 0.433 | 1.407 / 0.501 | 0.999 |
| ff_cold | 0 | 0.3 V | 0.883 / 0.568 | 1.266 / 0.950 | 1.208 / 0.893 | 1.332 / 1.023 | none open |
| ff_cold | 0 | 0.9 V | 0.916 / 0.008 | 1.300 / 0.392 | 1.272 / 0.364 | 1.352 / 0.448 | none open |
| ff_cold | 15 | 0.3 V | 0.971 / 0.642 | 1.358 / 1.029 | 1.251 / 0.922 | 1.354 / 1.039 | 1.002 |
| ff_cold | 15 | 0.9 V | 1.027 / 0.107 | 1.410 / 0.490 | 1.340 / 0.422 | 1.380 / 0.473 | 1.024 |

Each group's cell gives the gate's peak to vss, then to its channel. The largest of all is 1.410 V
on the mid gate at ff_cold. The same runs at the ss_cold crossing (ss, -40 C, vdd 1.14 V, vcc
2.375 V), where the threshold and with it every tap is highest, reach 1.477 V on the top gate and
1.461 V on the mid gate in band 15 at 0.9 V.

### Standby

benches/vco_wake_tb.sp wakes the vco with the fixture on throughout. Every tap (tune_lo, bias_off,
tune_mid, tune_hi, bias_on and ib_tune) stays within 1 mV of its final level from the start, at tt
and at ss_hot. The vco draws 20.3 uA from vcc in standby at tt and 18.2 uA at ss_hot, all of it
the string's (vcc current without the vb_cml fixture, commit 9b61613, schematic). The run takes 8
s of CPU a corner.

### Tuning port

The larger varactors raise the capacitance at vtune. benches/vtune_cap.sp at tt (band 8, vtune 0.7
V, schematic with the extracted div_front, hand run) gives 714 fF from the port charge of its
third window against 609 fF at commit 93aa22f. The loop bench measures this capacitance itself.

## Trials that were not kept

The string with the three groups as they were moved the gain's problem from ss_hot to the top of
the window. Its band tables (hand runs of a trial netlist) gave worst ratios of 1.38 (tt), 1.21
(ss_hot) and 1.57 (ff_cold), and runs at 50 mV steps showed the gain at 0.9 V down to 104 MHz/V at
tt and 69 MHz/V at ff_cold.

Four groups with the mid tap at 1.10 V gave flatter tables but put 1.514 V on the mid group's gate
at ss_cold (band 15, vtune 0.9 V, benches/vco_tb.sp, hand run), where the threshold, and with it
every tap, is highest. The mid tap was lowered to 1.04 V, and the hi group got a wider edge
(stronger coupling to a smaller varactor) to fill the middle of the window.
