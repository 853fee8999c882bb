# bias: tuning reference current

The bias block sources a reference current out of `ib_tune` into the oscillator's tap string. The
current is a fixed voltage over rppd: 20.3 uA at tt, and within 1.4% of 1.2 V over an rppd of
w=1u l=230u at every corner and crossing run. That rppd and voltage make up the contract fixture
that the oscillator's testbenches use in place of the block. Each tap of the string is a replica
Vgs plus an I·R offset over rppd, and because both the voltage behind the current and the resistor
ratio stay fixed, the offsets stay fixed in volts.

## Why the beta multiplier could not serve

The beta multiplier's current follows the mobility and the square of its resistor, so its current
times an rppd moves with the corner. ib_cp times the resistance of an rppd w=1u l=20u, with the
bias block alone, ib_cp held at 0.6 V and read 20 us after a 1 us supply ramp (hand run,
schematic), was 0.1033 V at tt, 0.1217 V at ss_hot (+18%) and 0.0925 V at ff_cold (-10%). The
taps need the current within 2%.

## Circuit

The core is a current-mode bandgap. Two cascoded PMOS units feed two branches with the same
current. Branch a runs into one npn13G2 diode in parallel with R2, branch b into R1 and 24 diode
units, again in parallel with R2. An amplifier holds both branch nodes at one voltage, so each
branch carries Vbe/R2 plus Vt ln 24/R1, and ib_tune, two units, carries twice that. Every resistor
is rppd, so the current times any rppd is a weighted sum of Vbe and Vt that R1 and R2 make flat
over temperature.

| device | size | purpose |
|---|---|---|
| xtunesa, xtunesb, xtunediode, xtunesense | hv PMOS 16u/8u, two fingers | branch unit, 10 uA, large for low flicker |
| xtuneso | hv PMOS 32u/8u, four fingers | two units, 20 uA out of ib_tune |
| xtuneca, xtunecb, xtuneco | hv PMOS 8u/1u (xtuneco twice) | cascodes, equal drain voltages on the units |
| xtuneqa | npn13G2 Nx=1 | branch a diode |
| xtuneqb1 to xtuneqb3 | npn13G2 Nx=8 each | branch b diode, 24 units, 87 mV across R1 at tt |
| xtuner1 | rppd 1u/99.2u, 25.7 kohm | R1, the Vt share and the slope over temperature |
| xtuner2a, xtuner2b | rppd 1u/422.8u and 1u/403u, 109 and 104 kohm | R2, the Vbe share and the level |
| xtuneina, xtuneinb | hv PMOS 40u/4u, four fingers | amplifier input pair |
| xtuneloada, xtuneloadb | hv NMOS 4u/16u | amplifier mirror load |
| xtunetail | hv PMOS 4u/2u on pbias | amplifier tail, 10 uA from the beta multiplier |
| xtunecomp, xtunezero | 2 pF cap_cmim, 30 kohm rppd | dominant pole and a zero near 2.6 MHz |
| xtunedrive | hv NMOS 2u/8u | drives xtunediode with 5.1 uA at tt, at the mirror load's current density |
| xtunebleed, xtunebleedcut | rppd 1u/930u, 240 kohm, and an hv NMOS 1u/2u | carries the other half of xtunediode's current, cut with en low |
| xtunecasr | rppd 1u/247u, 64 kohm | cascode bias, about 0.47 V across each unit |

The amplifier drives an NMOS into a diode-connected unit whose gate feeds the branch units and the
output, and the drop over xtunecasr in that path sets the cascodes' gate. A resistor from that gate
to vss carries half of the diode's current, so the drive and the loop gain are halved and the
compensation capacitor is smaller for the same crossover. The amplifier's tail
comes from the beta multiplier, whose spread only moves the amplifier's bias. The loop, opened at
xtunedrive's gate in an AC run (hand run, schematic, commit e7db7d2), crosses over at 0.61 MHz at
ss_hot, 0.89 MHz at tt and 1.22 MHz at ff_cold with 78, 74 and 70 degrees of phase margin and at
least 23.6 dB of gain margin. The block before the change (commit 08b80e7) crossed over at 0.56,
0.84 and 1.23 MHz with 81, 78 and 73 degrees and at least 21.7 dB.

With en low, tune_gate is parked at vcc, so no current leaves ib_tune and the pin is released to
its load. The amplifier's output is held at vss, and the bleed, the kick and the follower are cut.

## Start

Three parts bring the core up after en, and none of them acts in operation.

| device | size | purpose |
|---|---|---|
| xtunebleed | rppd 240 kohm from tune_gate | core current from the moment en rises, so the all-off state cannot hold |
| xtunestart, xtunestartcut | hv PMOS 2u/1u, hv NMOS 4u/2u | kick tune_gate down from vcc, about 0.1 mA, until the core carries an eighth of its current |
| xtunesense, xtunestartsink | branch unit against 1.2 uA from nbias | tune_start, which ends the kick |
| xprefollow | hv NMOS 4u/1u from vcc | lifts tune_error to the drive's gate voltage in about 30 ns at tt |
| xprereplica, xpreload | hv NMOS 1u/8u against 1.9 uA from pbias | ends the precharge at 0.7 to 0.8 of the drive's current |

Until the diodes conduct, both branches are plain resistors. R2 of branch a is 5% longer than that
of branch b, which keeps the amplifier driving the core up through that range. The difference is
part of the bandgap's balance, and R1 and R2 are set with it in place. The notes bias: tuning
reference start and bias: settling after en give the versions that failed.

## Results

All figures in this section are from the schematic at commit e7db7d2, with the commit before the
change (08b80e7) beside them where they moved. `benches/bias_tune_tb.sp` ramps the supplies in
1 us with en already high, holds ib_tune at 0.9 V and at 1.45 V, takes en low from 10 to 12 us and
steps vcc by 20 mV at 18 us. The ratio is to the contract fixture at the same corner. The
crossings use the corner definitions of the crossing runs through `model/spice.py`'s corner header
(hand runs, about 3.5 CPU s each). The tt runs with both rails low and both rails high were not
rerun.

| corner | fixture (uA) | ib_tune at 0.9 V (uA) | ratio at 0.9 V | ratio at 1.45 V | settled after ramp start (us) | settled after en (us), before | overshoot after ramp (%), before | overshoot after en (%), before |
|---|---|---|---|---|---|---|---|---|
| tt | 20.284 | 20.286 | 1.0001 | 1.0001 | 1.23 | 0.50, 2.41 | 0.8, 0.0 | 0.25, 0.0 |
| ss_hot | 18.158 | 18.217 | 1.0032 | 1.0031 | 1.61 | 0.89, 2.48 | 0.0, 0.0 | 0.0, 0.0 |
| ff_cold | 22.750 | 22.717 | 0.9985 | 0.9985 | 1.31 | 0.45, 1.78 | 3.7, 0.4 | 1.05, 0.5 |
| ss_cold | 18.619 | 18.709 | 1.0048 | 1.0048 | 1.52 | 0.73, 3.56 | 0.0, 0.0 | 0.0, 0.0 |
| ff_hot_low | 22.189 | 22.034 | 0.9930 | 0.9928 | 1.52 | 0.74, 1.58 | 2.8, 1.8 | 2.15, 2.02 |
| rails_split_a | 20.284 | 20.290 | 1.0003 | 1.0002 | 1.41 | 0.46, 2.40 | 1.6, 0.0 | 0.21, 0.0 |
| rails_split_b | 20.284 | 20.282 | 0.9999 | 0.9999 | 1.32 | 0.56, 2.38 | 0.4, 0.0 | 0.24, 0.0 |
| ss_hot_bcs_rc | 22.189 | 22.382 | 1.0087 | 1.0085 | 1.40 | 0.64, 1.58 | 0.2, 1.5 | 0.15, 1.77 |
| ff_cold_wcs_rc | 18.619 | 18.516 | 0.9945 | 0.9945 | 1.29 | 0.63, 2.39 | 1.2, 0.0 | 0.0, 0.0 |

Settling is to within 1% of the final current. The ramp column counts from the start of the 1 us
ramp. The current came up from the all-off state in every run. The overshoot from the ramp at
ff_cold and ff_hot_low and after en at ff_hot_low is above 2% (note bias: settling after en).

With en low the pin current is at most 0.30 nA at every corner. A 20 mV step on vcc moves ib_tune
by 0.65 nA at tt, 1.56 nA at ss_hot and 0.50 nA at ff_cold, read 3.9 us after the step, and by at
most 25.3 nA (ss_hot_bcs_rc) at the crossings. Before the change these were 0.06, -0.03 and 0.05 nA
and at most 5.3 nA. The bleed's current follows vcc, and the loop corrects it only to its dc gain.

An offset of 1 mV at the amplifier's input moves ib_tune by 0.53% (hand run, tt, schematic, commit
4060333, not rerun). Mismatch samples were not run.

### Noise

`benches/bias_tune_noise.sp` holds ib_tune at 1.2 V and runs .noise on the current into the pin.

| corner | 1 kHz (pA/√Hz), before | 100 kHz (pA/√Hz), before | 10 MHz (pA/√Hz), before |
|---|---|---|---|
| tt | 12.06, 12.08 | 4.59, 4.59 | 1.09, 1.12 |
| ss_hot | 12.50, 12.53 | 4.88, 4.90 | 1.08, 1.09 |
| ff_cold | 11.52, 11.56 | 4.22, 4.22 | 1.10, 1.17 |

At 100 kHz and tt the amplifier's input pair and the flicker of branch b's unit still give most of
the noise. At 10 MHz the output unit's own channel noise gives about 0.94 of the 1.09 pA/√Hz (hand
run of the same deck with each device's contribution). Into a 50 kohm string the current noise
becomes 230 nV/√Hz at 100 kHz and 55 nV/√Hz at 10 MHz, before the taps' filters.

### Rest of the block

`benches/bias_tb.sp`, schematic, before (08b80e7) and after (e7db7d2). ib_tune runs into the
stand-in for the tap string, which sits at 1.252 V at tt and 1.256 V at ss_hot.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| unit drop (mV) | 301.27 | 301.27 | 285.61 | 285.61 | 316.14 | 316.14 |
| ib_cp (uA) | 19.936 | 19.936 | 21.017 | 21.017 | 20.063 | 20.063 |
| ib_pre, ib_win (uA) | 9.968 | 9.968 | 10.508 | 10.508 | 10.031 | 10.031 |
| start-up after the ramp (us) | 0.458 | 0.024 | 0.677 | 0.106 | 0.316 | 0.008 |
| start-up after en (us) | 0.696 | 0.270 | 0.903 | 0.363 | 0.566 | 0.212 |
| vb_cml dip at the 20 uA step (mV) | 7.17 | 6.65 | 7.55 | 7.14 | 6.06 | 5.53 |
| vb_cml peak at its release (mV) | 6.44 | 5.89 | 5.47 | 5.03 | 5.76 | 5.26 |
| vcc current, en high (uA) | 370.1 | 371.9 | 360.5 | 362.4 | 399.2 | 401.2 |
| vcc current, en low (nA) | 7.3 | -15.3 | 10.4 | -2.2 | -7.6 | -17.6 |

The start-up columns time the unit tail to 98% of its current. The vcc current with en low is the
pin current at one time point, so its sign is that of the last transient's tail.

`signoff sim signoff/tauwake.toml powerup --corner ss_hot` on commit e7db7d2 settles 20 of 20
tails in both runs (band 11 for 10 GHz and band 14 for 10.3125 GHz), 101.4 CPU s in all.

## Supply current

The tuning reference draws 62.0 uA from vcc at tt by the deck's sum of its PMOS drain currents,
and 1.9 uA more through xpreload, which the sum leaves out: 20.3 uA leaves through ib_tune into the
string, 20.3 uA runs in the two branches, 10.2 uA in xtunediode (half of it through the bleed),
10.0 uA in the amplifier and 1.3 uA in the start sense. At ss_hot the sum is 57.5 uA and at
ff_cold 68.2 uA (`benches/bias_tune_tb.sp`). The bias block stays enabled in standby, so the same
current flows there and is the cost of keeping the oscillator's taps up.
