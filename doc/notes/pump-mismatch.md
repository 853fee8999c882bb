# Pump mismatch

The static phase error must hold with fixed-seed device mismatch (ten samples). The samples below are runs of the pump bench with the kit's mismatch libraries and `.option seed` = 1 to 10 at tt, schematic. A sample's draws depend on the deck, so the same seed in two different decks is two different samples.

## What failed

The first mismatch run (`signoff sim signoff/tauwake.toml pump --corner tt --samples 10`, pump as it was before the note Pump steering timing's third attempt) gave -7.1, +3.6, -16.7, -21.5, -19.4, -21.0 and -27.0 ps in its first seven samples, against -9.8 ps without mismatch.

## Cause

There were three causes.

The up and down currents differ by several percent in a sample. In `benches/pump_match.sp` with seeds 1 to 10, Iup - Idn at 0.6 V was +1.1, -0.7, +1.5, -5.2, +9.2, +3.1, +17.0, +12.0, -6.8 and +0.1%. The ratio is Iup/Idn = (up source / up replica source) x (up replica sink / down sink), so only those four devices count. Both sinks were 0.2 um long and the replica sink 6 um wide. The kit gives every low-voltage device a 2 nm spread on its length, whatever its size, which is 1% of the current at 0.2 um, and a threshold spread of 3.9 mV um over the square root of its area. At the sinks' low overdrive that is several percent.

A3 could sink only 16 uA, 4% of Icp. With the detector idle both sources run into the dump node, so A3 has to take their difference. In the samples where Iup exceeded Idn by more than that, A3's output sat at the rail and the dump node stayed 120 to 143 mV above out (samples 5 and 9 of the bench deck). The make-before-break steps then split more of both currents toward out at both ends of each pulse, and those samples put +11 to +14 fC a cycle into the filter at aligned edges.

The detector's set paths and the steering chains differ by a few picoseconds in a sample. In sample 2 the path from ref to upb was 7.8 ps slower than the one from fb to dnb, spread over the edge NAND (5.7 ps) and the stages after it. Every device in these paths is 0.13 um long, so the 2 nm length spread is 1.5% of each stage's current and does not shrink with width. Hand runs with every detector device three times as wide, and then the inner gates six times as wide, and with the steering chains three times as wide, moved sample 2 from +15.2 ps to +12.5 and +13.1 ps and left the other samples within about 3 ps of where they were. None of these was kept.

## Fix

- The down sink and both replica sinks are 0.4 um long at twice the width (48u and 12u). At 0.8 um the current spread over seeds 1 to 10 fell to between -2.5 and +5.6%, but the supply rejection at ss_hot and 0.9 V rose to 0.175 mA/V against 0.17. The larger gates slowed A2, so less of the reference's vdd ripple reached Idn at 10 MHz while Iup kept its 0.31 mA/V, and the two no longer cancelled. At 0.4 um it is 0.149 mA/V.
- A3's sink and driver are twice as wide, so A3 takes up to 32 uA, 8% of Icp.

## Results

`benches/pump_match.sp` with seeds 1 to 10 now gives Iup - Idn at 0.6 V of -0.7, -2.1, +1.8, -3.9, +5.4, +1.7, +9.0, +7.3, -4.8 and +0.1%. The spread is about two thirds of what it was, and seed 7 (36.6 uA) still exceeds A3's range.

The pump bench's mismatch run (`signoff sim signoff/tauwake.toml pump --corner tt --samples 10`) gave, as the worst of 0.3, 0.6 and 0.9 V in each sample:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| zero-charge offset (ps) | +1.52 | +15.20 | -2.78 | +4.17 | -2.17 | -10.29 | -15.65 | -6.78 | +4.50 | -4.17 |

Three of ten are outside ±10 ps (sigma 8.6 ps), against -1.67 ps without mismatch. Sample 2 is the detector timing case above. The samples took 38 to 55 CPU s each.

## Other pump figures

The short pump benches were run again on the schematic with every change of this note and of the note Pump steering timing (hand runs with `python3 -m model.spice`).

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `benches/cp_dc_tb.sp` worst mismatch, 0.3 to 0.9 V | 0.356% | 0.727% | 0.248% |
| `benches/cp_dc_tb.sp` Iup over the window | 378.1 to 397.0 uA | 323.4 to 343.5 uA | 438.6 to 459.4 uA |
| `benches/cp_dc_tb.sp` equal 150 ps pulses at 0.6 V | -0.69 fC | -2.81 fC | -0.08 fC |
| `benches/cp_dc_tb.sp` idle supply | 837 uA | 741 uA | 949 uA |
| `benches/cp_supply_tb.sp` net at 10 MHz, worst of 0.3, 0.6, 0.9 V | 0.082 mA/V | 0.149 mA/V | 0.133 mA/V |
| `benches/cp_wake_tb.sp` Iup / Idn error 0.3 us after the standby release | -0.019% / +0.026% | -0.009% / +0.020% | not run |
| `benches/cp_wake_tb.sp` cold start from en_cp | 6.4 us | 7.1 us | not run |

`benches/cp_stability_tb.sp` at ss_hot (105 and -40 C, out at 0.3 to 0.9 V) gives at least 100 degrees of phase margin for A0, 63 for A1, 78 for A2 and 85 for A3. The runs took 127, 116 and 115 CPU s (dc), 43, 43 and 57 s (supply) and 379 and 339 s (wake). The idle supply rose by 14 uA at tt, mostly A3's wider output stage.

## Open problem

The detector's and the chains' timing spread remains. Wider devices do not reduce the length spread, so the timing paths need longer devices, or each device split into several parallel instances, or fewer stages between the detector's inputs and the switches. Each of these changes the detector's reset pulse and the chains' alignment, so it needs the bench at every corner again. This row is not met.

## Second attempt

### What was tried

Three changes were tried on the schematic at tt, and none was kept. The samples come from hand runs of the pump bench with the kit's mismatch libraries and the signoff sample header (`.option seed` = 1 to 10), and seed 2 of the circuit as it stands reproduced the +15.20 ps of the signoff run.

The four ratio devices (up source, up replica source, up replica sink and down sink) were each split into four instances of a quarter of the width. In a hand deck that measures Iup and Idn of one pump at out 0.3 to 0.9 V, Iup - Idn at 0.6 V over seeds 1 to 10 went from -2.0, -1.8, -3.4, -1.5, +1.6, -1.0, -1.7, +0.6, +2.8 and -2.0% to -3.3, -0.4, -1.6, +0.6, -0.8, -1.0, +2.1, -0.8, -5.0 and +1.5%. The spread did not shrink, because the threshold spread of the 12u x 0.4u replica sink dominates, and splitting leaves that spread where it is. Instances were repeated rather than given `m=`. The kit's mismatch model scales the threshold and mobility spread of a device by the square root of m times its area, but draws one length and one width for all m copies. Note that `benches/pump_match.sp` compares the up current of one pump with the down current of another, so its sample spread also holds each pump's reference and copy path, which a single pump shares between its two currents.

With the pump's own mismatch switched off (`mm_ok=0` on every cp_dual device) and every other cell drawn as before, the pump bench gave +7.5, +13.2, -5.0, -9.4, +2.0, -11.7, -9.5, +2.4, +7.7 and +4.6 ps in samples 1 to 10. The detector is therefore the main source of the spread in the first attempt's samples.

Every detector device was then repeated four times at its own width, which averages the length, width and threshold spread by two. A hand deck with the detector alone, driven by ideal 60 ps edges, showed the difference of the up and down intervals falling from 5.2 to 2.6 ps rms over 14 seeds. The pump bench gave the results below, with the charge slope down from 418 to 476 uA to 330 to 372 uA at tt without mismatch, and 197 CPU s at tt, over the 3 minutes allowed.

The last change repeated four times only the detector's input inverters, edge NANDs and output NANDs, and left its output drivers as they were.

| detector | samples 1 to 10 (ps) | outside ±10 ps | CPU a sample |
|---|---|---|---|
| as it stands | +1.52, +15.20, -2.78, +4.17, -2.17, -10.29, -15.65, -6.78, +4.50, -4.17 | 3 | 38 to 55 s |
| every device four times | -3.88, -7.46, +4.92, -9.72, +11.01, +10.26, +12.16, +10.89, +6.05, +14.84 | 5 | 73 to 100 s |
| set path four times | +5.98, +6.29, +14.53, -5.76, -13.00, -4.62, +24.33, -3.00, -3.05, +7.04 | 3 | 63 to 70 s |

### Cause

A sample's draws depend on the deck, so the pump's draws changed with the detector's device count. The new samples show a spread that grows across the window, which the first attempt's samples hardly had. Sample 7 of the last change gave +6.0, +14.1 and +24.3 ps at 0.3, 0.6 and 0.9 V. At the top of the window the up switch pair runs with 0.1 V across, so the split of the current between out and the dump node during each make-before-break step depends on the voltage between them. A3's input offset is one candidate for this part, and it was not measured. Fixing the detector alone cannot meet the row while this part remains.

### Result

The pump is unchanged, so the figures of the first attempt and of the note Pump bench still hold. This row is not met. The next attempt needs the spread of A3's offset and the pump's part of each sample (detector mismatch switched off) before the detector is changed again, and must keep the detector's device count within the bench's CPU budget.
