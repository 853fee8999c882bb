# div_front: front bench

The front bench (`benches/front_tb.sp`) drives div_front from a sine source at vcc behind 114 ohm a
side, 0.744 V pp differential open circuit, with one cml_div2 as its load. It checks 8 GHz and
10.3125 GHz, then halves the interval from 10.3125 to 64 GHz eight times, ten transient runs in
all. A point divides when, over 16 input cycles after 0.5 ns, the differential output crosses zero
exactly 16 times and moves from beyond 100 mV on one side to beyond 100 mV on the other exactly 16
times. If either fixed point fails, the deck exits with an error and prints no figure.

## Drive

The swing is the oscillator's smallest. Band 0 at vtune 0.3 V at ss_hot gives 0.754 V pp in the
oscillator bench's own 1 to 3 ns window and 0.744 V pp once settled, from 2.5 ns on. Band 0 at 0.9
V gives 0.775 V, and the loop's lock bands at ss_hot give 0.998 V (band 11) and 1.104 V (band 14).
These come from `benches/vco_tb.sp` at ss_hot on the schematic, with the band and vtune parameters
set and its swing read over 0.5 ns windows.

The source resistance is half of the tank's parallel resistance. An AC run of the oscillator with
its coil, div_front and out_buffer on the tank and the core's vb_cml on ground (tail off) gives 228
ohm differential at 9.02 GHz in band 0 at 0.3 V at ss_hot, 258 ohm at tt and 325 ohm in band 14 at
ss_hot. The coil alone would give 314 ohm at 9 GHz. A series resistor is used instead of a resonant
model, because the search runs far from the tank's own frequency.

## Results

| corner | max_input_ghz | least half-cycle peak at 10.3125 GHz | CPU |
|---|---|---|---|
| tt | 44.92 | 284 mV | 96 s |
| ss_hot | 30.24 | 235 mV | 93 s |
| ff_cold | 62.95 | 314 mV | 106 s |

Each row is one run of `signoff sim signoff/div_front.toml front --schematic --corner ...` on the
schematic as it stood before the layout, with its wire-load estimates. Once the layout replaced
them, the bare schematic gave 49.9, 34.4 and 63.8 GHz and the extracted netlist 39.3, 27.3 and
53.9 GHz at tt, ss_hot and ff_cold. CPU is the user time of that command.

## CPU time printed as elapsed time

The deck first printed its cost with `rusage totalcputime`, but this ngspice build prints only
the elapsed time under every rusage keyword (a run that slept 2 s reported 2.0 s). In the CI run
on a clean clone, with the loop's benches beside it, it read 204 to 227 s a corner. The deck now
calls `benches/cpu_seconds.sh`, which reads the user and system time of the calling ngspice from
/proc and prints `cpu_seconds`.

## Bias block does not start in the deck

With the bias block in place of the fixture, the operating point failed at tt and at ss_hot: the
npn13G2 temperature limiting function received NaN, and gmin and source stepping both failed. This
is the fault described in "bias: operating point at ss_hot", whose fix is a 1 us supply ramp, far
too long for a run at a 50 GHz time step. The deck therefore drives the contract unit (npn13G2 with
its 800 ohm emitter resistor) with the current that puts 0.12 vcc across a 600 ohm rppd unit, which
is the drop that the bias block regulates to. A fixed 0.5 mA would be 15% high at ss_hot, where
that current is 0.434 mA.

## Start from reset

The first version held run low through the operating point and released it at 0.2 ns. Switching on
the slave tail pulled vbt down by 55 mV, and vbt, vin and the output swing were still settling
after 3 ns. At 42 GHz (tt) the least half-cycle peak was 125 mV after 1 ns of settling and 143 mV
after 3 ns, against 148 mV with run high from the start, and 44 GHz failed.

The run input is now high in the operating point, so every tail starts at its running current and
the swing settles within 0.25 ns. That operating point is balanced to about 1e-10 V, so a 0.5 mA
pull on outn for 30 ps starts the divider, as the reset would. Near the limit the outcome depends
on the start: at tt, 45.54 GHz divided from the balanced start and fails with the pull. The pull
gives the lower figure (44.92 GHz against 45.75 GHz). A 3 ns settle with a 48-cycle window gave the
same verdicts at 44.92 and 45.13 GHz (tt).

## Operating point

Every point's operating point prints that the temperature limiting function received NaN and then
completes through ngspice's own dynamic gmin stepping. div_front alone and cml_div2 alone, each fed
from ideal sources at tt, do the same, and the vb_cml fixture alone does not. Removing groups of
div_front's transistors did not isolate one device, so it follows Newton's path, as described in
"Loop: operating point of the whole loop".

## Search bounds

With the upper bound at 24 GHz every point divided at tt, so the bound is now 64 GHz. At ff_cold
the schematic reaches 62.95 GHz, close to it. If every point divides, the deck says that the figure
is only a lower bound.
