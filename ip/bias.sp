* tauwake bias
.subckt bias en vb_cml ib_cp ib_pre ib_win ib_tune vcc vdd vss

* shift en to vcc levels
xeninvp en_inv en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; on vdd only, minimum inverter
xeninvn en_inv en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; on vdd only, minimum inverter
xshiftna off_hv en vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ; overpowers the latch at 1.14 V gate drive
xshiftnb on_hv en_inv vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ; overpowers the latch at 1.14 V gate drive
xshiftpa off_hv on_hv vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 ; weak latch half
xshiftpb on_hv off_hv vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 ; weak latch half

* set 10 uA a branch in the beta-multiplier core
xcorep pbias pbias vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ; mirror, long for ro
xcorepo nbias pbias vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ; mirror, long for ro
xcoren nbias nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ; unit nmos, 10 uA
xcorek pbias nbias degen vss sg13_hv_nmos w=16u l=2u ng=4 ; four units, K = 4
xcorer degen vss vss rppd w=1u l=53.3u ; 13.8 kohm, sets 10 uA with K = 4

* kick the core out of its zero-current state
xkickpull kick off_hv vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 ; about 1 uA, loses to one unit
xkicksense kick nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ; unit, pulls kick low once running
xkick pbias kick vss vss sg13_hv_nmos w=1u l=1u ng=1 ; small, only has to break the zero state

* park every bias node while en is low
xoffp pbias on_hv vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ; parks pbias at vcc
xoffn nbias off_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; parks nbias at vss
xoffkick kick off_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; holds start-up off
xoffdrive drive off_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; holds follower off
xoffvb vb_cml off_hv vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; discharges the vb_cml cap

* divide vcc for the swing reference, 20 uA
* The ladder is rppd because rhigh's heads carry a large share and a different temperature
* coefficient, which moved the 0.12 ratio by 2% at ss_hot.
xladtop1 vcc lad1 vss rppd w=1u l=20.1u ; three equal units make 0.12 vcc
xladtop2 lad1 lad2 vss rppd w=1u l=20.1u ; unit
xladtop3 lad2 vref_top vss rppd w=1u l=20.1u ; unit
xladmid1 vref_top lad3 vss rppd w=1u l=20.1u ; unit
xladmid2 lad3 lad4 vss rppd w=1u l=20.1u ; unit
xladmid3 lad4 vswitch vss rppd w=1u l=20.1u ; unit
xladbot vswitch lad_bot vss rppd w=1u l=386.4u ; nineteen units in one, one pair of heads
xladoff lad_bot on_hv vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ; ladder off with en, Ron under 0.5% of the ladder

* copy a unit stage at a third of its current
* The replica tail runs at a third of the unit's current density, so its Vbe is lower by about
* Vt ln 3 plus the unit's ohmic drop. xrecomp adds that back in rsil, whose 3100 ppm/K follows Vt.
xrl1 vcc rl1 vss rppd w=1u l=2.068u ; unit load, 600 ohm
xrl2 rl1 rl2 vss rppd w=1u l=2.068u ; unit load
xrl3 rl2 sense vss rppd w=1u l=2.068u ; unit load
xqswitch sense vswitch rep_mid vss npn13G2 Nx=1 ; stands in for the switching pair
xqtail rep_mid vb_cml rep_e vss npn13G2 Nx=1 ; replica tail at 167 uA
xre1 rep_e re1 vss rppd w=1u l=2.842u ; unit emitter, 800 ohm
xre2 re1 re2 vss rppd w=1u l=2.842u ; unit emitter
xre3 re2 re3 vss rppd w=1u l=2.842u ; unit emitter
xrecomp re3 vss vss rsil w=1u l=36.2u ; 260 ohm, makes up the replica's lower Vbe at a third of the density

* compare the replica drop with the ladder
xqref vcc vref_top ref_shift vss npn13G2 Nx=1 ; level shift, 10 uA
xbalance sense sense_base vss rppd w=1u l=46.6u ; 12.1 kohm, gives both followers the ladder's source resistance
xqsense vcc sense_base sense_shift vss npn13G2 Nx=1 ; level shift, 10 uA
xsinkref ref_shift nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ; unit
xsinksense sense_shift nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ; unit
xampa amp_mirror sense_shift amp_tail vss sg13_hv_nmos w=20u l=4u ng=2 ; wide for gm, long for offset
xampb amp_out ref_shift amp_tail vss sg13_hv_nmos w=20u l=4u ng=2 ; wide for gm, long for offset
xampcut drive on_hv amp_out vss sg13_hv_nmos w=2u l=0.5u ng=1 ; opens the reverse path through the pair when off
xamptail amp_tail nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 ; two units, 20 uA
xamppa amp_mirror amp_mirror vcc vcc sg13_hv_pmos w=8u l=4u ng=2 ; mirror load
xamppb drive amp_mirror vcc vcc sg13_hv_pmos w=8u l=4u ng=2 ; mirror load
xcomp drive vss cap_cmim w=36.6u l=36.6u ; 2 pF, dominant pole, drive slews to its level in about 0.2 us, 67 degrees or more

* buffer and filter vb_cml
xqfollow vcc drive vb_cml vss npn13G2 Nx=1 ; low output impedance for 15 bases
xsinkfollow vb_cml nbias vss vss sg13_hv_nmos w=20u l=2u ng=5 ; five units, 50 uA
xfilter1 vb_cml vss cap_cmim w=82u l=82u ; 10 pF of the vb_cml filter
xfilter2 vb_cml vss cap_cmim w=82u l=82u ; 10 pF of the vb_cml filter

* sink the vdd-side bias currents
xsinkcp ib_cp nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 ; two units, 20 uA
xsinkpre ib_pre nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ; unit, 10 uA
xsinkwin ib_win nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ; unit, 10 uA

* set the tuning reference, Vbe/R2 plus Vt ln 24/R1 in each branch
* xtuner2a is 5% longer than xtuner2b. Until the diodes conduct, both branches are plain
* resistors, and the difference keeps the amplifier driving the core up instead of resting.
xtunesa tune_source_a tune_gate vcc vcc sg13_hv_pmos w=16u l=8u ng=2 ; branch unit, 10 uA, large for low flicker
xtunesb tune_source_b tune_gate vcc vcc sg13_hv_pmos w=16u l=8u ng=2 ; branch unit
xtuneso tune_source_out tune_gate vcc vcc sg13_hv_pmos w=32u l=8u ng=4 ; two branch units, 20 uA out
xtuneca tune_a tune_cascode tune_source_a vcc sg13_hv_pmos w=8u l=1u ng=1 ; cascode, wide for headroom at 1.45 V out
xtunecb tune_b tune_cascode tune_source_b vcc sg13_hv_pmos w=8u l=1u ng=1 ; cascode, as xtuneca
xtuneco ib_tune tune_cascode tune_source_out vcc sg13_hv_pmos w=16u l=1u ng=2 ; two cascode units
xtuneqa tune_a tune_a vss vss npn13G2 Nx=1 ; unit diode
xtuneqb1 tune_diode_b tune_diode_b vss vss npn13G2 Nx=8 ; 8 of 24 units, 87 mV across R1
xtuneqb2 tune_diode_b tune_diode_b vss vss npn13G2 Nx=8 ; 8 of 24 units
xtuneqb3 tune_diode_b tune_diode_b vss vss npn13G2 Nx=8 ; 8 of 24 units
xtuner1 tune_b tune_diode_b vss rppd w=1u l=99.2u ; R1, 25.7 kohm, PTAT share, flat over temperature
xtuner2a tune_a vss vss rppd w=1u l=422.8u ; R2, 109 kohm, Vbe share, 20 uA out at tt
xtuner2b tune_b vss vss rppd w=1u l=403u ; R2, 104 kohm, 5% under xtuner2a

* hold both branches at one voltage
xtunetail tune_tail pbias vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ; core unit, 10 uA
xtuneina tune_mirror tune_a tune_tail vcc sg13_hv_pmos w=40u l=4u ng=4 ; large against flicker and offset
xtuneinb tune_error tune_b tune_tail vcc sg13_hv_pmos w=40u l=4u ng=4 ; as xtuneina
xtuneloada tune_mirror tune_mirror vss vss sg13_hv_nmos w=4u l=16u ng=1 ; long, low gm keeps its noise off the input
xtuneloadb tune_error tune_mirror vss vss sg13_hv_nmos w=4u l=16u ng=1 ; as xtuneloada
xtunecomp tune_zero vss cap_cmim w=36.6u l=36.6u ; 2 pF, dominant pole, 70 degrees of margin or more
xtunezero tune_error tune_zero vss rppd w=1u l=115.6u ; 30 kohm, zero near 2.6 MHz
xtunedrive tune_cascode tune_error vss vss sg13_hv_nmos w=2u l=8u ng=1 ; load's current density at 5 uA
xtunecasr tune_gate tune_cascode vss rppd w=1u l=247u ; 64 kohm at the drive's 5 uA, about 0.47 V across the source units
xtunediode tune_gate tune_gate vcc vcc sg13_hv_pmos w=16u l=8u ng=2 ; branch unit

* bleed half of the diode's current
* The bleed carries about half of xtunediode's current, so the drive and its loop gain are halved
* and xtunecomp is smaller for the same crossover. It also pulls tune_gate down as soon as en
* rises, which keeps the core out of its all-off state without a start current.
xtunebleed tune_gate bleed vss rppd w=1u l=930u ; 240 kohm, 5.1 uA of the diode's 10.2 at tt
xtunebleedcut bleed on_hv vss vss sg13_hv_nmos w=1u l=2u ng=1 ; cuts the bleed with en low, long against leakage at vcc

* pull tune_gate down until the core conducts
* The branch devices are off from vcc down to their threshold, and the drive alone is too weak
* to cross that range quickly. The kick stops once the core carries an eighth of its current.
xtunesense tune_start tune_gate vcc vcc sg13_hv_pmos w=16u l=8u ng=2 ; branch unit, reads the core current
xtunestartsink tune_start nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 ; 1.2 uA, an eighth of a branch
xtunestart kick_mid tune_start tune_gate vcc sg13_hv_pmos w=2u l=1u ng=1 ; about 0.1 mA at en, off once tune_start rises
xtunestartcut kick_mid on_hv vss vss sg13_hv_nmos w=4u l=2u ng=1 ; opens the kick path with en low, long against leakage at vcc

* precharge the amplifier's output
* A follower lifts tune_error until a replica of the drive carries xpreload's current, which is
* 0.7 to 0.8 of the drive's own at tt, ss_hot and ff_cold. The follower is then off, and the
* loop has only the rest of the way to go.
xprereplica pre_sense tune_error vss vss sg13_hv_nmos w=1u l=8u ng=1 ; half the drive's width
xpreload pre_sense pbias vcc vcc sg13_hv_pmos w=1u l=2.8u ng=1 ; 1.9 uA from the core
xprefollow vcc pre_sense tune_error vss sg13_hv_nmos w=4u l=1u ng=1 ; lifts tune_error to 1.1 V in about 30 ns at tt

* park the tuning reference while en is low
xofftune tune_gate on_hv vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ; parks tune_gate at vcc, releases ib_tune
xofftunestart tune_start off_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; kick ready for en
xoffpre pre_sense off_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; holds the follower off
xofftuneerror tune_error off_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ; holds xtunedrive off

.ends bias
