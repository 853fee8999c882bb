* dual-compensated charge pump
.subckt cp_dual up upb dn dnb vref_cp ibias en out vdd vss

* invert the enable
xen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic drive only
xen_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic drive only

* take the op-amp bias from ibias
xbias_diode ibias ibias vdd vdd sg13_lv_pmos w=5u l=1u ng=5 ; 20 uA, 4 uA per finger
xbias_off ibias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parks the pin near vdd when off
xbias_flip bias_n ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ; 8 uA into the nmos diode
xbias_ndiode bias_n bias_n vss vss sg13_lv_nmos w=2u l=1u ng=2 ; 8 uA, 4 uA per finger

* force vref_cp across the reference resistor (A0)
* The reference and its copy run at a quarter of Icp, so the resistor is 4 x 750 ohm.
xref_resistor ref_node vss vss rppd w=1u l=11.4u ; 3.0 kohm, same width as the filter's R0
xref_source ref_node ref_gate vdd vdd sg13_lv_pmos w=64u l=1u ng=16 ; 100 uA, long for low clm
xa0_tail a0_tail ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 4 uA
xa0_in_sense a0_first ref_node a0_tail a0_tail sg13_lv_pmos w=4u l=1u ng=2 ; inputs sit at 0.3 V
xa0_in_ref a0_mirror vref_cp a0_tail a0_tail sg13_lv_pmos w=4u l=1u ng=2 ; matched to the other input
xa0_load_diode a0_mirror a0_mirror vss vss sg13_lv_nmos w=2u l=4u ng=1 ; 2 uA mirror, long for gain against the driver level
xa0_load a0_first a0_mirror vss vss sg13_lv_nmos w=2u l=4u ng=1 ; 2 uA mirror, long for gain against the driver level
* The driver is a PMOS from vdd, so ref_gate follows vdd above the loop's bandwidth as the source
* gates need.
xa0_driver ref_gate a0_first vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; 64 uA at 0.8 V, sets a0_first near the mirror's level
xa0_sink ref_gate bias_n vss vss sg13_lv_nmos w=16u l=1u ng=16 ; 64 uA, brings ref_gate and the bypassed copy gate down from vdd in about 30 ns
xa0_first_off a0_first enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; parks low, since a high park would feed the input pair backwards into its mirror
xa0_zero a0_comp ref_gate vss rppd w=1u l=11.4u ; 3 kohm nulling resistor, above 1/gm of the driver, 20 kohm left a flat gain out to 75 MHz
xa0_miller a0_first a0_comp cap_cmim w=23.6u l=23.6u ; 0.84 pF of the 3 pF, the rest is parked with the wake devices
xref_gate_off ref_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; turns the sources off

* match the down replica to the reference copy
* filter the copy's gate against vdd
* The copy sets both output currents, so its gate is held to vdd above 0.4 MHz and A0's residual
* error at the servo crossovers does not reach Iup and Idn.
xcopy_filter ref_gate copy_gate vss rhigh w=1u l=140u ; 200 kohm
xcopy_hold copy_gate vdd cap_cmim w=36.5u l=36.5u ; 2 pF, 0.4 MHz with the resistor
xcopy_source down_replica copy_gate vdd vdd sg13_lv_pmos w=64u l=1u ng=16 ; matches ref_source
xdown_replica_switch down_replica vdd down_replica_low vss sg13_lv_nmos w=2u l=0.13u ng=1 ; quarter of the down switch, held on
xdown_replica_sink down_replica_low down_gate vss vss sg13_lv_nmos w=12u l=0.4u ng=4 ; quarter of the down sink, 0.4u as the sink

* match the up replica to the down sink
xup_replica_source up_replica_top up_gate vdd vdd sg13_lv_pmos w=32u l=0.4u ng=8 ; quarter of the up source
xup_replica_switch up_replica vss up_replica_top vdd sg13_lv_pmos w=12u l=0.13u ng=3 ; quarter of the up switch, held on
xup_replica_switch_n up_replica vdd up_replica_low vss sg13_lv_nmos w=2u l=0.13u ng=1 ; quarter of the down switch, held on
xup_replica_sink up_replica_low down_gate vss vss sg13_lv_nmos w=12u l=0.4u ng=4 ; quarter of the down sink, sets Iup against Idn

* buffer the steering inputs
* Each pair switches make-before-break: the last stage of every chain is skewed so that the gate
* that turns its switch on moves fast and the other follows slowly. Both ends of an up interval then
* start from a falling edge at upb or up, and both ends of a down interval from a falling edge at
* dnb or dn, each through its own chain of the same devices. Chain delays cancel within each
* interval, and the detector's up and dn sides are alike, so the intervals match without trim.
* The up chains need four inverters and drive 48u gates, so the dn chains carry two inverters more
* and the down sink switches with the up source. With 46 ps between them, out and the dump node
* swung by tens of millivolts at every edge and ideal pulses left up to 2 fC a cycle (note Pump
* steering timing).
xup_in_p up_a up vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; input, same load on all four pins
xup_in_n up_a up vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; input, same load on all four pins
xup_cross_p upb_a up_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak, pulls the up_a and upb_a crossing to mid-level
xup_cross_n upb_a up_a vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; weak, pulls the up_a and upb_a crossing to mid-level
xupb_cross_p up_a upb_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak, as the other half
xupb_cross_n up_a upb_a vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; weak, as the other half
xup_mid_p up_b up_a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; fanout 2
xup_mid_n up_b up_a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; fanout 2
xup_pre_p up_n up_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; fanout 2
xup_pre_n up_n up_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; fanout 2
xup_last_p up_drive up_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; slow rise into the 48u steer gate
xup_last_n up_drive up_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; fast fall, turns the steer on first
xupb_in_p upb_a upb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as the up side
xupb_in_n upb_a upb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; as the up side
xupb_mid_p upb_b upb_a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; as the up side
xupb_mid_n upb_b upb_a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as the up side
xupb_pre_p upb_n upb_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; as the up side
xupb_pre_n upb_n upb_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; as the up side
xupb_last_p upb_drive upb_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; as the up side
xupb_last_n upb_drive upb_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; as the up side

* drive dn_drive from dnb and dnb_drive from dn, five inverters each
xdn_in_p dn_a dnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; input, same load on all four pins
xdn_in_n dn_a dnb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; input, same load on all four pins
xdn_cross_p dnb_a dn_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak, as on the up side
xdn_cross_n dnb_a dn_a vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; weak, as on the up side
xdnb_cross_p dn_a dnb_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak, as on the up side
xdnb_cross_n dn_a dnb_a vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; weak, as on the up side
xdn_mid_p dn_b dn_a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; fanout 2
xdn_mid_n dn_b dn_a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; fanout 2
xdn_delay_p dn_c dn_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; delay pair, puts the down switches with the up switches
xdn_delay_n dn_c dn_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; delay pair, balanced so both edges keep their timing
xdn_late_p dn_d dn_c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; delay pair, second inverter keeps the polarity
xdn_late_n dn_d dn_c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; delay pair
xdn_last_p dn_drive dn_d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; fast rise, turns the switch on first
xdn_last_n dn_drive dn_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; slow fall from the 8u switch gate
xdnb_in_p dnb_a dn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as the dn side
xdnb_in_n dnb_a dn vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; as the dn side
xdnb_mid_p dnb_b dnb_a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; as the dn side
xdnb_mid_n dnb_b dnb_a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as the dn side
xdnb_delay_p dnb_c dnb_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; as the dn side
xdnb_delay_n dnb_c dnb_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as the dn side
xdnb_late_p dnb_d dnb_c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; as the dn side
xdnb_late_n dnb_d dnb_c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as the dn side
xdnb_last_p dnb_drive dnb_d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as the dn side
xdnb_last_n dnb_drive dnb_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the dn side

* steer the output sources
* Both sources run all the time and are steered between out and the dump node, which A3 holds at out's
* voltage. This keeps the source drains and the servo gates still while the pump switches.
xup_filter up_gate up_main_gate vss rhigh w=1u l=56u ; 75 kohm
xup_hold up_main_gate vdd cap_cmim w=36.5u l=36.5u ; 2 pF, 0.9 MHz with the resistor and the source's gate
xup_source up_top up_main_gate vdd vdd sg13_lv_pmos w=128u l=0.4u ng=32 ; 400 uA with 0.2 V across at out 0.9 V, 0.4u for output resistance
xup_switch out upb_drive up_top vdd sg13_lv_pmos w=48u l=0.13u ng=12 ; 0.1 V or less across at 400 uA
xup_steer dump up_drive up_top vdd sg13_lv_pmos w=48u l=0.13u ng=12 ; same as the up switch
xdown_switch out dn_drive down_bottom vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 0.08 V across at out 0.3 V, the replica copies it
xdown_steer dump dnb_drive down_bottom vss sg13_lv_nmos w=8u l=0.13u ng=4 ; same as the down switch
xdown_sink down_bottom down_gate vss vss sg13_lv_nmos w=48u l=0.4u ng=16 ; 400 uA with 0.25 V across at out 0.3 V, 0.4u halves the device spread of 0.2u, 0.8u slowed A2 past the supply limit
xdump_cap dump vss cap_cmim w=18u l=18u ; 0.5 pF holds the dump node through short skews
xup_gate_off up_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; turns the up source off
xdown_gate_off down_gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; turns the down sink off

* sense out against up_replica (A1)
xa1_ntail a1_nsource bias_n vss vss sg13_lv_nmos w=1u l=4u ng=1 ; 1 uA
xa1_nin_a a1_fold out a1_nsource vss sg13_lv_nmos w=4u l=0.5u ng=1 ; weak inversion, low vgs
xa1_nin_b a1_nside_b up_replica a1_nsource vss sg13_lv_nmos w=4u l=0.5u ng=1 ; weak inversion, low vgs
xa1_ptail a1_psource ibias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ; 1 uA
xa1_pin_a a1_pside_a out a1_psource a1_psource sg13_lv_pmos w=8u l=0.5u ng=2 ; body to source for headroom
xa1_pin_b a1_pside_b up_replica a1_psource a1_psource sg13_lv_pmos w=8u l=0.5u ng=2 ; body to source for headroom

* sum the A1 pairs
* The two mirrors into a1_x run at 1/16 of the pair currents to lower the transconductance. The
* replica node adds a gain of about 50 to the loop, and this keeps the crossover between 0.3 and 6 MHz.
xa1_fold_diode a1_fold a1_fold vdd vdd sg13_lv_pmos w=8u l=2u ng=16 ; up to 1 uA, fingers as in source_x
xa1_nside_diode a1_nside_b a1_nside_b vdd vdd sg13_lv_pmos w=8u l=2u ng=8 ; up to 0.5 uA
xa1_nside_mirror a1_pside_a a1_nside_b vdd vdd sg13_lv_pmos w=8u l=2u ng=8 ; 1 to 1
xa1_pside_diode_a a1_pside_a a1_pside_a vss vss sg13_lv_nmos w=8u l=2u ng=16 ; up to 1 uA, fingers as in sink_x
xa1_pside_diode_b a1_pside_b a1_pside_b vss vss sg13_lv_nmos w=4u l=2u ng=4 ; up to 0.5 uA
xa1_pside_mirror a1_fold a1_pside_b vss vss sg13_lv_nmos w=4u l=2u ng=4 ; 1 to 1
xa1_source_x a1_x a1_fold vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ; 1/16 of the fold diode
xa1_sink_x a1_x a1_pside_a vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ; 1/16 of its diode

* drive the up gate
xa1_driver up_gate a1_x vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; 24 uA, sets the gate pole
xa1_sink up_gate bias_n vss vss sg13_lv_nmos w=6u l=1u ng=6 ; 24 uA
xa1_x_off a1_x en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ; holds the driver off, long for low leakage
xa1_zero a1_x a1_comp vss rppd w=1u l=11.4u ; 3 kohm nulling resistor
xa1_miller a1_comp up_gate cap_cmim w=57.7u l=57.7u ; 5 pF

* sense out against down_replica (A2)
xa2_ntail a2_nsource bias_n vss vss sg13_lv_nmos w=1u l=4u ng=1 ; 1 uA
xa2_nin_a a2_fold out a2_nsource vss sg13_lv_nmos w=4u l=0.5u ng=1 ; weak inversion, low vgs
xa2_nin_b a2_nside_b down_replica a2_nsource vss sg13_lv_nmos w=4u l=0.5u ng=1 ; weak inversion, low vgs
xa2_ptail a2_psource ibias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ; 1 uA
xa2_pin_a a2_pside_a out a2_psource a2_psource sg13_lv_pmos w=8u l=0.5u ng=2 ; body to source for headroom
xa2_pin_b a2_pside_b down_replica a2_psource a2_psource sg13_lv_pmos w=8u l=0.5u ng=2 ; body to source for headroom

* sum the A2 pairs
* The mirrors into a2_x are scaled like A1's, for the same reason.
xa2_fold_diode a2_fold a2_fold vdd vdd sg13_lv_pmos w=8u l=2u ng=16 ; up to 1 uA, fingers as in source_x
xa2_nside_diode a2_nside_b a2_nside_b vdd vdd sg13_lv_pmos w=8u l=2u ng=8 ; up to 0.5 uA
xa2_nside_mirror a2_pside_a a2_nside_b vdd vdd sg13_lv_pmos w=8u l=2u ng=8 ; 1 to 1
xa2_pside_diode_a a2_pside_a a2_pside_a vss vss sg13_lv_nmos w=8u l=2u ng=16 ; up to 1 uA, fingers as in sink_x
xa2_pside_diode_b a2_pside_b a2_pside_b vss vss sg13_lv_nmos w=4u l=2u ng=4 ; up to 0.5 uA
xa2_pside_mirror a2_fold a2_pside_b vss vss sg13_lv_nmos w=4u l=2u ng=4 ; 1 to 1
xa2_source_x a2_x a2_fold vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ; 1/16 of the fold diode
xa2_sink_x a2_x a2_pside_a vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ; 1/16 of its diode

* drive the down gate
* The driver is an NMOS from vss, so down_gate holds still against vss above the loop's bandwidth
* and the sink does not copy vdd ripple.
xa2_driver down_gate a2_x vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 24 uA, sets the gate pole
xa2_load down_gate ibias vdd vdd sg13_lv_pmos w=6u l=1u ng=6 ; 24 uA
xa2_x_off a2_x enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; holds the driver off, long for low leakage
xa2_zero a2_x a2_comp vss rppd w=1u l=11.4u ; 3 kohm nulling resistor
xa2_miller a2_comp down_gate cap_cmim w=57.7u l=57.7u ; 5 pF

* buffer out onto the dump node (A3)
* A3 carries the static difference of the two sources, and the dump cap takes the edges.
xa3_ntail a3_nsource bias_n vss vss sg13_lv_nmos w=1u l=4u ng=1 ; 1 uA
xa3_nin_a a3_fold dump a3_nsource vss sg13_lv_nmos w=4u l=0.5u ng=1 ; weak inversion, low vgs
xa3_nin_b a3_nside_b out a3_nsource vss sg13_lv_nmos w=4u l=0.5u ng=1 ; weak inversion, low vgs
xa3_ptail a3_psource ibias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ; 1 uA
xa3_pin_a a3_pside_a dump a3_psource a3_psource sg13_lv_pmos w=8u l=0.5u ng=2 ; body to source for headroom
xa3_pin_b a3_pside_b out a3_psource a3_psource sg13_lv_pmos w=8u l=0.5u ng=2 ; body to source for headroom

* sum the A3 pairs
xa3_fold_diode a3_fold a3_fold vdd vdd sg13_lv_pmos w=2u l=2u ng=2 ; up to 1 uA
xa3_nside_diode a3_nside_b a3_nside_b vdd vdd sg13_lv_pmos w=2u l=2u ng=2 ; up to 0.5 uA
xa3_nside_mirror a3_pside_a a3_nside_b vdd vdd sg13_lv_pmos w=2u l=2u ng=2 ; 1 to 1
xa3_pside_diode_a a3_pside_a a3_pside_a vss vss sg13_lv_nmos w=1u l=2u ng=1 ; up to 1 uA
xa3_pside_diode_b a3_pside_b a3_pside_b vss vss sg13_lv_nmos w=1u l=2u ng=1 ; up to 0.5 uA
xa3_pside_mirror a3_fold a3_pside_b vss vss sg13_lv_nmos w=1u l=2u ng=1 ; 1 to 1
xa3_source_x a3_x a3_fold vdd vdd sg13_lv_pmos w=2u l=2u ng=2 ; 1 to 1
xa3_sink_x a3_x a3_pside_a vss vss sg13_lv_nmos w=1u l=2u ng=1 ; 1 to 1

* drive the dump node
xa3_driver dump a3_x vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; 32 uA, as the sink
xa3_sink dump bias_n vss vss sg13_lv_nmos w=8u l=1u ng=8 ; 32 uA, takes up to 8% of Icp so mismatch can't push the dump node off
xa3_x_off a3_x en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ; holds the driver off, long for low leakage
xa3_zero a3_x a3_comp vss rppd w=1u l=11.4u ; 3 kohm nulling resistor
xa3_miller a3_comp dump cap_cmim w=25.8u l=25.8u ; 1 pF

* time the wake from power-down
* The ramp holds force for about 0.3 us and the filter bypass for about 0.1 us longer after ibias
* arrives. Both thresholds are long inverters on the same ramp, so they track each other.
xwake_charge wake_ramp ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 4 uA from ibias, so the wake waits for the bias
xwake_cap wake_ramp vss cap_cmim w=41.6u l=41.6u ; 2.6 pF, 1.5 V/us
xwake_reset wake_ramp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; empties the ramp in power-down
xforce_sense_p force_sense wake_ramp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; weak, trips near 0.36 V
xforce_sense_n force_sense wake_ramp vss vss sg13_lv_nmos w=2u l=1u ng=1 ; long, little crowbar current on the slow ramp
xforce_b_p force_b force_sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic drive only
xforce_b_n force_b force_sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic drive only
xforce_p force force_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; logic drive only
xforce_n force force_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; logic drive only
xbypass_sense_p bypass_sense wake_ramp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; long, little crowbar current on the slow ramp
xbypass_sense_n bypass_sense wake_ramp vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ; weak, trips near 0.56 V
xbypass_b_p bypass_b bypass_sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic drive only
xbypass_b_n bypass_b bypass_sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic drive only
xbypass_p bypass bypass_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic drive only
xbypass_n bypass bypass_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic drive only

* bypass the gate filters
* The gates sit near 0.6 V at ss_hot, where a single PMOS or NMOS switch is weak, so these are pairs.
xcopy_bypass copy_gate bypass_b ref_gate vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; copy_gate follows ref_gate while A0 settles, not through 400 ns
xcopy_bypass_n copy_gate bypass ref_gate vss sg13_lv_nmos w=2u l=0.13u ng=1 ; other half of the pair
xup_bypass up_main_gate bypass_b up_gate vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; up_main_gate follows up_gate, not through 150 ns
xup_bypass_n up_main_gate bypass up_gate vss sg13_lv_nmos w=2u l=0.13u ng=1 ; other half of the pair

* tie each servo gate to the node it senses
* Each replica then runs as a diode and puts its gate near the operating level within a few tens of
* nanoseconds, where the servo would slew it through the 1/16 mirrors.
xup_replica_diode up_gate force_b up_replica vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; up replica source takes the replica sink's current
xup_replica_diode_n up_gate force up_replica vss sg13_lv_nmos w=4u l=0.13u ng=1 ; other half of the pair
xdown_replica_diode down_gate force down_replica vss sg13_lv_nmos w=2u l=0.13u ng=1 ; down replica sink takes the copy's current
xdown_replica_diode_low down_gate force down_replica_low vss sg13_lv_nmos w=2u l=0.13u ng=1 ; and across the replica switch, which splits the copy's and the sink's drain errors

* hold the far Miller plates of A1 and A2
* Each copy of an output stage runs as a diode at the stage's current, so the Miller cap is left at
* its operating voltage when force falls and the servo only trims what the copies miss.
xa1_copy_driver a1_copy a1_copy vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; A1's driver as a diode
xa1_copy_sink a1_copy copy_bias_n vss vss sg13_lv_nmos w=6u l=1u ng=6 ; A1's sink, 24 uA during force only
xa1_x_set a1_comp force_b a1_copy vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; sets the plate, not a1_x, so the 3 kohm is out of the path
xa1_x_set_n a1_comp force a1_copy vss sg13_lv_nmos w=4u l=0.13u ng=1 ; other half of the pair
xa2_copy_load a2_copy copy_ibias vdd vdd sg13_lv_pmos w=6u l=1u ng=6 ; A2's load, 24 uA during force only
xa2_copy_driver a2_copy a2_copy vss vss sg13_lv_nmos w=8.4u l=0.5u ng=2 ; A2's driver as a diode, 5% wide since its drain sits 0.08 V below the driver's
xa2_x_set a2_comp force a2_copy vss sg13_lv_nmos w=2u l=0.13u ng=1 ; sets the plate, not a2_x
xcopy_bias_on copy_bias_n force bias_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate switch, no drop in the copy's path
xcopy_bias_off copy_bias_n force_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; turns the copy sink off
xcopy_ibias_on copy_ibias force_b ibias vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; gate switch, no drop in the copy's path
xcopy_ibias_off copy_ibias force vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; turns the copy load off

* park the rest of A0's Miller cap
* In power-down the 0.84 pF part holds -vdd (a0_first low) and this part 0 V. Joined when en_cp
* rises, the 3 pF holds -0.28 vdd, within the span of A0's operating voltages over the corners
* (-0.24 to -0.32 V), so A0 slews only the difference through its 4 uA tail.
xa0_miller_parked a0_plate a0_comp cap_cmim w=37.9u l=37.9u ; 2.16 pF
xa0_plate_switch a0_plate en a0_first vss sg13_lv_nmos w=2u l=0.13u ng=1 ; joins the parked part when en_cp rises
xa0_plate_park a0_plate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the parked part at vdd in power-down

.ends cp_dual
