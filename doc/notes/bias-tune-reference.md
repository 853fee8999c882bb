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
| xtunecomp, xtunezero | 5 pF cap_cmim, 15 kohm rppd | dominant pole and a zero near 2 MHz |
| xtunedrive | hv NMOS 4u/8u | drives xtunediode, at the mirror load's current density |
| xtunecasr | rppd 1u/123.5u, 32 kohm | cascode bias, about 0.47 V across each unit |

The amplifier drives an NMOS into a diode-connected unit whose gate feeds the branch units and the
output, and the drop over xtunecasr in that path sets the cascodes' gate. The amplifier's tail
comes from the beta multiplier, whose spread only moves the amplifier's bias. The loop, opened at
xtunedrive's gate in an AC run (hand run, schematic), crosses over at 0.56 MHz at ss_hot, 0.84 MHz
at tt and 1.23 MHz at ff_cold with 81, 78 and 73 degrees of phase margin and at least 22 dB of gain
margin.

With en low, tune_gate is parked at vcc, so no current leaves ib_tune and the pin is released to
its load. The amplifier's output is held at vss, and the start device is held off.

## Start

The start device (xtunestart, about 3 uA) charges the compensation capacitor until xtunedrive
conducts, and it switches off once the core carries an eighth of its branch current (xtunesense
against 1.2 uA from nbias). Until the diodes conduct, both branches are plain resistors. R2 of
branch a is 5% longer than that of branch b, which keeps the amplifier driving the core up through
that range. The difference is part of the bandgap's balance, and R1 and R2 are set with it in
place. The note bias: tuning reference start gives the versions that failed.

## Results

All figures in this section are from the schematic at commit 4060333. `benches/bias_tune_tb.sp`
ramps the supplies in 1 us with en already high, holds ib_tune at 0.9 V and at 1.45 V, takes en low
from 10 to 12 us and steps vcc by 20 mV at 18 us. The ratio is to the contract fixture at the same
corner. The crossings and the tt supply splits use the corner definitions of the crossing runs
through `model/spice.py`'s corner header (hand runs, about 6 CPU s each).

| corner | fixture (uA) | ib_tune at 0.9 V (uA) | ratio at 0.9 V | ratio at 1.45 V | settled after ramp start (us) | settled after en (us) | overshoot after en (%) |
|---|---|---|---|---|---|---|---|
| tt | 20.284 | 20.289 | 1.0003 | 1.0002 | 3.05 | 2.41 | 0.0 |
| ss_hot | 18.158 | 18.231 | 1.0040 | 1.0038 | 3.16 | 2.48 | 0.0 |
| ff_cold | 22.750 | 22.715 | 0.9984 | 0.9984 | 2.41 | 1.78 | 0.5 |
| tt, vcc 2.375 V, vdd 1.14 V | 20.284 | 20.288 | 1.0002 | 1.0002 | 3.04 | 2.38 | 0.0 |
| tt, vcc 2.625 V, vdd 1.26 V | 20.284 | 20.289 | 1.0003 | 1.0002 | 3.03 | 2.40 | 0.0 |
| ss_cold | 18.619 | 18.713 | 1.0050 | 1.0050 | 4.28 | 3.56 | 0.0 |
| ff_hot_low | 22.189 | 22.049 | 0.9937 | 0.9935 | 2.14 | 1.58 | 2.0 |
| rails_split_a | 20.284 | 20.289 | 1.0003 | 1.0002 | 3.05 | 2.40 | 0.0 |
| rails_split_b | 20.284 | 20.288 | 1.0002 | 1.0002 | 3.03 | 2.38 | 0.0 |
| ss_hot_bcs_rc | 22.189 | 22.487 | 1.0135 | 1.0131 | 2.22 | 1.58 | 1.8 |
| ff_cold_wcs_rc | 18.619 | 18.514 | 0.9944 | 0.9943 | 3.04 | 2.39 | 0.0 |

Settling is to within 1% of the final current. The ramp column counts from the start of the 1 us
ramp. The current came up from the all-off state in every run.

With en low the pin current is at most 0.35 nA at every corner. A 20 mV step on vcc moves ib_tune
by 0.06 nA at tt, -0.03 nA at ss_hot and 0.05 nA at ff_cold, read 3.9 us after the step, and by at
most 5.3 nA (ss_hot_bcs_rc) at the crossings.

An offset of 1 mV at the amplifier's input moves ib_tune by 0.53% (hand run, tt, schematic).
Mismatch samples were not run.

### Noise

`benches/bias_tune_noise.sp` holds ib_tune at 1.2 V and runs .noise on the current into the pin.

| corner | 1 kHz (pA/√Hz) | 100 kHz (pA/√Hz) | 10 MHz (pA/√Hz) |
|---|---|---|---|
| tt | 12.1 | 4.59 | 1.12 |
| ss_hot | 12.5 | 4.90 | 1.09 |
| ff_cold | 11.6 | 4.23 | 1.17 |

At 100 kHz and tt the amplifier's input pair gives 2.8 pA/√Hz of the 4.6, the flicker of branch b's
unit 2.0 and R1 1.7. At 10 MHz the output unit's own channel noise gives 0.99 of the 1.12 pA/√Hz
(hand run of the same deck with each device's contribution). Into a 50 kohm string the current
noise becomes 230 nV/√Hz at 100 kHz and 56 nV/√Hz at 10 MHz, before the taps' filters.

### Rest of the block

`benches/bias_tb.sp` before (commit 93aa22f) and after (commit 4060333), schematic. ib_tune runs
into the stand-in for the tap string, which sits at 1.252 V at tt and 1.257 V at ss_hot.

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| unit drop (mV) | 301.27 | 301.27 | 285.61 | 285.61 |
| ib_cp (uA) | 19.936 | 19.936 | 21.017 | 21.017 |
| ib_pre, ib_win (uA) | 9.968 | 9.968 | 10.508 | 10.508 |
| start-up after the ramp (us) | 0.457 | 0.458 | 0.677 | 0.677 |
| start-up after en (us) | 0.696 | 0.696 | 0.902 | 0.903 |
| vcc current, en high (uA) | 308.0 | 370.1 | 303.0 | 360.5 |
| vcc current, en low (nA) | 1.1 | 7.3 | 8.8 | 10.4 |

`signoff sim signoff/tauwake.toml powerup` settles 20 of 20 tails at tt and at ss_hot, as before.
The core reaches half its current 0.617 us (tt) and 0.681 us (ss_hot) into the ramp, and vb_cml
is within 2% at 1.373 and 1.564 us.

## Supply current

The tuning reference draws 62.1 uA from vcc at tt: 20.3 uA leaves through ib_tune into the
string, 20.3 uA runs in the two branches, 10.4 uA in xtunediode, 10.0 uA in the amplifier and
1.3 uA in the start sense. At ss_hot it draws 57.6 uA and at ff_cold 68.2 uA (`benches/bias_tune_tb.sp`,
sum of the devices' drain currents). The bias block stays enabled in standby, so the same current
flows there and is the cost of keeping the oscillator's taps up.
