# Model bench: CPU time

The model bench measures the band table, the filter and the pump current once, the pump charge
and the tuning port at each output's lock point, and then the jitter runs: a kick run, an
oscillator noise run and the pump noise and rail runs at each lock point, and the path runs once.
It prints the CPU seconds of every run as `cpu_seconds_<run>` and their sum as
`cpu_seconds_total`. Its budget is 6 CPU minutes a corner, and it misses it.

## What took the time

The printed total was short. The jitter runs of both outputs had the same names, so the second
output's runs replaced the first output's in the list, and the four runs of the 10.0 GHz output
(about 110 s) were never counted. They are now named after their output (`isf_kicks_10g`,
`isf_kicks_10g3125` and so on). Counting them, the bench took 723 CPU s at ff_cold and 525 s at
tt, not the 611 s and 413 s it printed in the same runs.

Most of the time went to three kinds of oscillator run:

- The band table runs 47 points at ff_cold and 44 at tt, and each point solves its own operating
  point before 0.8 ns of transient. At ff_cold that operating point took 845 to 3006 Newton
  iterations in gmin or source stepping, which in the highest bands cost more than the transient.
- Each kick run took 19,000 steps of 0.5 ps, 81 cycles of it for 20 kicks four cycles apart.
- Each tuning-port run takes 4780 steps, and each pump-charge run 25.6 ns. Both decks are shared
  with the loop bench and were left as they are.

## What was cut

The model bench's band table sessions start the oscillator's enable level shifter, a
cross-coupled latch, in its enabled state (`xvco.on` at vcc, `xvco.on_low` at 0) through a
`.nodeset`. The deck itself is unchanged, because the loop bench runs it too. On four points
(two bands at 0.3 and 0.9 V, schematic) the CPU time fell from 22.5 to 11.2 s at ff_cold, 14.2
to 12.3 s at tt and 19.3 to 17.0 s at ss_hot. The frequencies were the same to ten digits at tt
and ss_hot and within 0.45 ppm at ff_cold. A `.nodeset` of every node from one operating point
was also tried. It brought the operating point at ff_cold down to 9 iterations, but at tt and
ss_hot Newton still failed from it and the gmin stepping that followed cost more (24.7 against
14.6 s at tt, 28.4 against 18.4 s at ss_hot), so only the latch is set.

The kick run now places 12 kicks 3 cycles apart, and the fit drops one cycle after each kick,
which leaves 37 cycles of kicks instead of 81. The ISF is fitted with four harmonics. Refitting
the old 20-kick runs showed that dropping one cycle instead of two moves the ISF rms by 0.1% and
that the harmonics above the fourth carry less than 0.1% of it.

The filter resistor noise comes from its own deck (`benches/noise_filter.sp`) with the filter
alone. In the pump noise deck each of its two analyses repeated the pump's operating point, which
takes about 2.5 s of gmin stepping at ff_cold. The R0 and R3 spectra are the same to every printed
digit, and the pump spectra within 3e-10.

## CPU time before and after

Both runs are `python3 -m model.model_bench --corner X` on the schematic, before at commit
1b2c733 and after with the changes above.

| run | ff_cold before (s) | ff_cold after (s) | tt before (s) | tt after (s) |
|---|---|---|---|---|
| band table | 307.1 | 169.6 | 141.3 | 106.2 |
| kick runs, both outputs | 192.1 | 89.5 | 180.4 | 81.2 |
| tuning port, both outputs | 102.4 | 90.3 | 91.2 | 85.9 |
| pump charge, both outputs | 56.4 | 48.5 | 49.6 | 45.0 |
| oscillator, pump and filter noise, pump rail, both outputs | 44.2 | 29.4 | 39.6 | 27.0 |
| paths, filter, pump current | 21.2 | 15.8 | 22.9 | 16.0 |
| total | 723.4 | 443.1 | 525.0 | 361.3 |

The CPU time of an unchanged run moves by up to 40% from one run to the next on this machine,
with other benches running beside it. The six unchanged runs (filter, pump current, pump charge
and tuning port) took 167 s before and 147 s after at ff_cold, and 117 s in an earlier run of this
work. The bench was not run at ss_hot. Compare totals only with that in mind.

## Figures before and after

Every figure comes from the same two pairs of runs (schematic, with jitter as the model's
estimate). The tuning voltages, pump gains, bandwidths, phase margin, relock, cold lock and output
swing printed the same six digits. The band overlap at ff_cold moved from 50.6885 to 50.6864%,
through the sub-ppm shifts of the band ends. Every other figure that moved comes from the kick
run: the oscillator's parts of the random jitter, q_max, gamma, the oscillator's rail
sensitivity and its share of the deterministic jitter.

| figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| random jitter | 0.3521 ps | 0.3533 ps | 0.2673 ps | 0.2689 ps |
| deterministic jitter | 0.5588 ps | 0.5579 ps | 0.3220 ps | 0.3210 ps |
| oscillator part of the random jitter | 0.1302 ps | 0.1332 ps | 0.1083 ps | 0.1122 ps |
| ISF rms | 1.429e-3 rad/fC | 1.465e-3 rad/fC | 1.366e-3 rad/fC | 1.419e-3 rad/fC |
| ISF mean | -3.5e-5 rad/fC | 7.4e-6 rad/fC | -2.9e-5 rad/fC | 8.4e-6 rad/fC |
| oscillator rail sensitivity at 100 MHz | 344 kHz/V | 239 kHz/V | 82 kHz/V | 472 kHz/V |
| kick fit residual | 0.75 fs | 0.62 fs | 1.14 fs | 0.54 fs |

The ISF figures move by about as much between kick runs of the same kind. With the loop held
fixed at ff_cold, four kick sets gave the ISF rms below, and the rms of each output lands near
1.37e-3 or near 1.41e-3 rad/fC whatever the kick count. The ISF mean and the rail sensitivity at
100 MHz, which the mean sets, scatter by a factor of several. The oscillator's share of the
deterministic jitter stays below 0.01 ps and the low-frequency part of the random jitter below
0.004 ps.

| kicks, spacing, cycles dropped | ISF rms 10.0 GHz | ISF rms 10.3125 GHz | random jitter, worse output |
|---|---|---|---|
| 20, 4, 2 (before) | 1.366e-3 | 1.411e-3 | 0.2673 ps |
| 20, 3, 1 | 1.410e-3 | 1.366e-3 | 0.2687 ps |
| 16, 3, 1 | 1.369e-3 | 1.417e-3 | 0.2676 ps |
| 12, 3, 1 (five harmonics) | 1.419e-3 | 1.366e-3 | 0.2689 ps |

## What was not cut

Each output keeps its own kick run. The noise run takes its bias points from the kick run at its
own band and tuning voltage, and the band's switches are part of that state.

The band table points keep their 0.8 ns. Against the mean over 1 to 2.5 ns of a 2.5 ns run (four
points at each corner, schematic), a 0.6 ns point timed after 0.2 ns did as well as the 0.8 ns
point at tt and ff_cold, but at ss_hot it read 262 to 582 ppm high against 176 to 344 ppm. The
start amplitude is set for tt and is 19% too large at ss_hot, so the swing is still falling
there. A start that follows the corner would let the points shorten, and it belongs in the deck.

The tuning-port and pump-charge runs hold 139 s at ff_cold. A session with both lock points would
still run both transients and save one ngspice start, about 1 s. Shortening them means changing
their decks, which are the loop bench's.

## Third attempt

The tuning-port deck now steps at 3 ps. At tt it read the port charge within 0.03% and the swing
within 0.15% of 2 ps steps, in 31.9 against 41.4 CPU s. KLU, which the loop bench's held starts
use, was tried on the tuning-port, kick and pump-charge decks: it ran them 12 to 14% faster at
ff_cold with the same figures, but at ss_hot the tuning port's own operating point failed under
it at both lock points, so these decks stay on Sparse (note KLU and the held start).

Hand runs of `python3 -m model.model_bench --corner ...` with the extracted div_front, all three
corners together beside three loop bench runs, took 350, 428 and 447 CPU s at tt, ss_hot and
ff_cold. The budget of 360 s is met at tt only. At ff_cold the band table takes 181 s for 47
points, each an operating point (about 1.4 s) and a 0.8 ns transient (about 2.2 s) when one point
was timed alone, and the two kick runs take 102 s. At ss_hot the two oscillator noise runs take 60 s, against 22 to 25 s at
the other corners.

In the CI run on a clean clone of commit fc97559 the bench took 375, 429 and 441 CPU s at tt,
ss_hot and ff_cold, so the budget is missed at every corner there, after three attempts.
