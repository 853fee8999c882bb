# Loop: operating point of the whole loop

## What failed

The first oscillator run of the whole loop (the fit run through `pll_analog`, tt) stopped
before the transient. ngspice printed "The temperature limiting function received NaN", gmin and
source stepping failed, and the operating point gave up at the bias block's replica switch
(`xbias.xqswitch`). The same happened at ss_hot for every loop deck, and at tt for some starting
tuning voltages and not others.

`benches/loop_op.sp` now asks for exactly the start that each loop deck makes: the loop harness,
the deck's own `.ic`, self-heating on, and no `.nodeset`, supply sweep or convergence option. It
solves every fit start (bands 0 to 15 with vtune forced at 0.3, 0.6 and 0.9 V) and every
ten-cycle start (pump on, vtune free on its `.ic`) in one ngspice session, and prints one line a
case. The settling deck has its own netlist, so its start was run as `benches/loop_settle.sp`
cut to 20 ps. With the blocks as they stand (schematic):

| start | tt | ss_hot | ff_cold |
|---|---|---|---|
| fit, band 0, vtune 0.3 V | fails | fails | solves |
| ten-cycle, band 0 | fails | fails | solves |
| settling deck | solves after gmin stepping, 19 CPU s | fails | solves after gmin stepping, 28 CPU s |

The two loop starts took 131, 115 and 113 CPU s at tt, ss_hot and ff_cold. The whole deck ran
once, at ff_cold, in 4091 CPU s: 47 of its 64 starts solved. The 17 that failed (15 fit starts,
11 of them at 0.6 V, and the ten-cycle starts of bands 4 and 12) follow no pattern of band,
which is what a fragile gmin-stepping path gives. The whole deck was not run at tt,
ss_hot or the supply crossings.

## Cause

The failure starts in the simulator's first Newton step. ngspice
starts every VBIC junction at its critical voltage, which it computes from the saturation current
at the model's nominal 27 C. The npn13G2 card has EA 1.056 eV and XIS 2.3, so at 105 C the real
saturation current is about 6600 times the nominal one, and the first iterate puts about 0.4 A
and 1 W into every Nx=1 device (computed from the model card; at 27 C it is about 5 mA and
9 mW). With rth near 11 kK/W, the thermal node is clamped to about 100 K of rise an iteration,
the saturation current follows the temperature up, and within a few iterations the node is NaN.
The direct Newton attempt can't recover from that, and ngspice falls back to gmin stepping.

Single-device runs show that no circuit around the transistor prevents it. Each is one npn13G2
with its collector on vcc, solved with gmin and source stepping turned off (diagnostic runs only,
schematic):

| case | result |
|---|---|
| base at 1.0 V, 2.6 kohm emitter resistor, 27 to 60 C | converges directly |
| the same at 70, 80, 90 and 105 C | NaN |
| the same at ss_hot with Nx 2, 4 and 8, or emitter resistors 260 ohm to 260 kohm | NaN |
| the same at ss_hot with self-heating off | no NaN, direct Newton still fails |
| Nx=1 with its base and emitter both at 0 V (an idle tail), tt | NaN |
| Nx=1 with 0.2 V or more across base and emitter, tt | converges directly |

At tt the same thing happens whenever the direct attempt takes long enough. In `div_front` alone
(vb_cml from a source, tt), self-heating on in any one of its 18 transistors and off in the rest
still turns the attempt NaN; with it off in all 18 the attempt fails without NaN.

A plain operating point of any npn13G2 circuit at ss_hot therefore depends on ngspice's own
dynamic gmin stepping, which follows the circuit from heavily loaded nodes down to the real ones.
That path breaks wherever a positive-feedback structure has to jump. The structures found in the
loop are listed below with what the runs showed.

| structure | finding | run |
|---|---|---|
| bias core and kick | The kick leaves a zero-current state that gmin stepping has to jump across. A steady 1 uA start current into nbias made the bias block alone, and the bias block with `div_front`, solve at tt, ss_hot and ff_cold. | plain `.op`, bias block with and without `div_front`, schematic |
| vb_cml follower | Its base node (`drive`) is fed only by the PMOS mirror of the replica amplifier, so the first iterate multiplies the mirror's full current by two betas into the tail emitter resistors. A starting guess on `drive` and `vb_cml` alone lets the bias block solve directly at tt. | plain `.op` with `.nodeset`, diagnostic only |
| idle slave tails | In reset each divider holds its slave tail's base at vss, an Nx=1 device at 0 V, which is the single-device NaN case above. | single-device run, tt |
| TSPC node y | With clk high and x low, both devices that drive y are off, so y has no dc path. The divider's clock rests high in reset, so this is the state every loop start solves. | inspection; the divider chain's operating point at ff_cold leaves y at 1.20 V |

The start current was not kept. It raised the core current by 27% at tt and 39% at ff_cold
(`ib_cp` 25.3 and 27.9 uA against 19.9 and 20.1 uA, `benches/bias_tb.sp`, schematic), which moves
every vdd-side amplifier's bias. It also only moved the failures about: the whole loop's fit start
still failed at tt with it, and the settling deck's start then solved at ss_hot but failed at
ff_cold. A weaker kick pull-up with the same start current failed at tt instead. Small changes to
one start-up device decide which corner solves, so none of them removes the cause.

## Fix

No block was changed. `model/loop_bench.py` no longer sweeps vcc, tries a list of start points or
retries with a larger gmin. Each run of the loop harness starts from its own power-up: the same
deck with every timed source held at its value at time zero, the supplies ramped from zero over
1 us, the coil's inductance shorted (which leaves the dc solution as it is but keeps the tank
quiet), the filter's nodes ramped with the supplies to the run's starting tuning voltage and held there,
and a 3 us transient with `uic` at steps of at most 2 ns. A second run continues it for 13 us
more at steps of up to 10 ns, from the first one's final node voltages held as `.ic` (its own
operating point solves as the loop runs' do), with the supplies and filter nodes at their
levels. The length is set by the pump's servos, which need about 12 us from the start of the
ramp to reach their dc point (note Pump charge after the detector's reset). A 3 us power-up left
them far from it, and the ten-cycle run's first pulses then came out about 24 fC short. The
ramp's step limit is the output buffer's: at ss_hot a single 16 us power-up stopped about
1.24 us in, with the self-heating NaN at the buffer's tail (`xout.xqt`, five units at 2.5 mA),
when steps of up to 3, 6 or 10 ns were allowed, with trap and with gear alike, while it ran
with steps of up to 4 ns (91 CPU s) and 2 ns (168 CPU s). That is the fragile path of the first
Newton iterates again, now taken while the bias wakes. The two runs together take 115 CPU s at
tt and ss_hot and reach the same servo levels as the single 2 ns run (schematic). The power-up's final node voltages then go into the run as `.ic`, not `.nodeset`.
ngspice holds every `.ic` node through the operating point and releases it at the first time
step, so the operating point only fills in the devices' internal nodes, and it solves directly.
Two kinds of node are left out of the `.ic` list. The deck's own `.ic` nodes (the tuning node and
the tank's start kick) keep the deck's values. The coil's inner nodes are left free, because an
inductor between two held nodes is a short between two fixed voltages and carries the holds'
current into the first time step. One power-up serves every run at a band code, pump setting and
starting tuning voltage, so the fit run (the ten-cycle deck without its reference) and the
ten-cycle run share it.

The settling deck, which has no oscillator or divider, starts from the harness's power-up state
with the `xpll.` prefix taken off, as a `.nodeset`, because a power-up of its own runs the bias
block's follower (with no tails on vb_cml) into the self-heating NaN at ss_hot. That start solved
at every corner in the CI run on a clean clone.

The item stays open while a plain operating point of the whole loop fails.

## Attempts on the ten-cycle start

In the CI run on a clean clone the ten-cycle run's operating point failed at tt and ss_hot from its
own pump-on power-up taken as a `.nodeset`, at `xpll.xbias.xqswitch`, while it solved at ff_cold.
Single runs of that operating point at tt, on the schematic, each with the power-up's node voltages
as the guess, all failed: with the tuning node held during the power-up (450 CPU s), with
`noopiter` (433 s), with a vcc sweep from 0.5 V instead of the power-up (337 s), and with gmin
1e-11 S (396 s). At ss_hot the gmin 1e-11 S run solved in 122 CPU s. None of these was put into
the bench. Four more single starts at tt (band 6, 0.747 V) from the `.nodeset` failed in 122 to
141 CPU s: as it was, with the pump off, with the tuning node forced by a source as in the fit
run, and without the tank kick. The fit deck itself solved there (74 CPU s).

The power-up's final state held as `.ic` first failed at the first time step at tt, ss_hot and
ff_cold, again reported at `xqswitch`. Two faults of the start caused it. During the power-up
the tuning node had fallen from 0.747 V to 0.02 V, discharged through the junctions of the
blocks on it while the supplies were low, so the held state disagreed with the deck's own
tuning voltage by 0.73 V across the varactor isolation resistor. With the tuning node held
during the power-up that mismatch went, but the coil's inner nodes were still held at the
power-up's values while the kick held the tank 5 mV apart, which put the holds' current through
the inductors. With both mended the start ran at tt, ss_hot and ff_cold (op and 3 ns of
transient, 110, 103 and 73 CPU s, schematic).

A 1 kohm resistor in series with the replica switch's base had made the bias block with
`cml2cmos` converge at tt and ss_hot, but it made the whole loop's start sweep stall at tt, so it
was taken out again.
