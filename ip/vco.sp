* lc oscillator core
.subckt vco outp outn vtune band0 band1 band2 band3 en vb_cml ib_tune vcc vdd vss

* shift enable to vcc
xen_inv_n en_low en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small inverter, drives two hv gates
xen_inv_p en_low en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos for a centred threshold
xls_n1 on_low en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; pull-down with a 1.2 V gate must beat the pmos latch
xls_n2 on en_low vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; mirror of xls_n1
xls_p1 on_low on vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 ; weak latch so the 1.2 V side can flip it
xls_p2 on on_low vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 ; mirror of xls_p1

* gate the tail base
xtail_pass vb_cml on tail_base vss sg13_hv_nmos w=4u l=0.45u ng=2 ; passes 1.25 V with 2.5 V gate, no dc load
xtail_clamp tail_base on_low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds the tail off in standby
xtail_filter tail_base vss cap_cmim w=20u l=20u ; 0.6 pF, filters switch and bias noise off the tail

* sink the tail current
* Six units of the contract tail, each with its own 800 ohm; the kit's library holds the npn13G2 only at Nx=1.
xtail1 tail tail_base tail_emitter vss npn13G2 Nx=1 ; unit 1 of six
xtail2 tail tail_base tail_emitter vss npn13G2 Nx=1 ; unit 2 of six
xtail3 tail tail_base tail_emitter vss npn13G2 Nx=1 ; unit 3 of six
xtail4 tail tail_base tail_emitter vss npn13G2 Nx=1 ; unit 4 of six
xtail5 tail tail_base tail_emitter vss npn13G2 Nx=1 ; unit 5 of six
xtail6 tail tail_base tail_emitter vss npn13G2 Nx=1 ; unit 6 of six
xtail_degen1 tail_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm unit, six in parallel for 800/6
xtail_degen2 tail_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm unit, six in parallel for 800/6
xtail_degen3 tail_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm unit, six in parallel for 800/6
xtail_degen4 tail_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm unit, six in parallel for 800/6
xtail_degen5 tail_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm unit, six in parallel for 800/6
xtail_degen6 tail_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm unit, six in parallel for 800/6

* regenerate with the cross-coupled pair
* Each side is four Nx=1 units, 3 mA peak per side near peak ft; the kit's library holds the npn13G2 only at Nx=1.
xcore_p1 outp base_p tail vss npn13G2 Nx=1 ; unit 1 of four
xcore_p2 outp base_p tail vss npn13G2 Nx=1 ; unit 2 of four
xcore_p3 outp base_p tail vss npn13G2 Nx=1 ; unit 3 of four
xcore_p4 outp base_p tail vss npn13G2 Nx=1 ; unit 4 of four
xcore_n1 outn base_n tail vss npn13G2 Nx=1 ; mirror of xcore_p1
xcore_n2 outn base_n tail vss npn13G2 Nx=1 ; mirror of xcore_p2
xcore_n3 outn base_n tail vss npn13G2 Nx=1 ; mirror of xcore_p3
xcore_n4 outn base_n tail vss npn13G2 Nx=1 ; mirror of xcore_p4
xcross_p outn base_p cap_cmim w=11.5u l=11.5u ; 200 fF, about 0.8 of the swing to the base, keeps the bases near 2 V
xcross_n outp base_n cap_cmim w=11.5u l=11.5u ; mirror of xcross_p
xbase_rp core_bias base_p vss rhigh w=1u l=3.4u b=0 ; 5 kohm, light tank load through xcross_p
xbase_rn core_bias base_n vss rhigh w=1u l=3.4u b=0 ; mirror of xbase_rp

* bias the core bases
xcore_switch core_top on_low vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; cuts the bias string in standby
xcore_r_top core_top core_bias vss rhigh w=1u l=4.1u b=0 ; 6 kohm top, base at 2.0 V holds Vce under 1.6 V
xcore_r_bot1 core_bias core_bot vss rhigh w=1u l=14u b=0 ; 40 kohm bottom in two 14 um segments to fit beside the tap string
xcore_r_bot2 core_bot vss vss rhigh w=1u l=14u b=0 ; second segment
xcore_filter core_bias vss cap_cmim w=36u l=36u ; 2 pF, base bias noise filter

* set the varactor and bank levels from ib_tune
* Every offset in the string is an rppd, so ib_tune times it is a fixed voltage, and the replica
* adds the varactor's own threshold. Each group's C-V edge then stays at one vtune over corners.
* The string is not cut by en, so the taps hold their levels through standby.
xtune_lift1 tune_source lift_mid vss rppd w=1u l=11.8u b=0 ; 6.1 kohm in two segments, lifts the replica source to 0.12 V so its gate is tune_lo
xtune_lift2 lift_mid vss vss rppd w=1u l=11.8u b=0 ; second segment
xtune_replica tune_lo tune_lo tune_source vss sg13_lv_nmos w=1.125u l=0.25u ng=1 rfmode=1 ; one varactor finger at 20 uA, follows the C-V edge within 6 mV over corners
xtune_r1 bias_off tune_lo vss rppd w=1u l=8.84u b=0 ; 48 mV, bias_off at 0.71 V
xtune_r2a tune_mid r2_ab vss rppd w=1u l=15.715u b=0 ; 329 mV in four segments, tune_mid at 1.04 V
xtune_r2b r2_ab r2_bc vss rppd w=1u l=15.715u b=0 ; second segment
xtune_r2c r2_bc r2_cd vss rppd w=1u l=15.715u b=0 ; third segment
xtune_r2d r2_cd bias_off vss rppd w=1u l=15.715u b=0 ; fourth segment
xtune_r3 tune_hi tune_mid vss rppd w=1u l=16.81u b=0 ; 89 mV, tune_hi at 1.13 V
xtune_r4 bias_on tune_hi vss rppd w=1u l=13.35u b=0 ; 71 mV, bias_on at 1.20 V, the switches' on-level
xtune_r5a ib_tune r5_ab vss rppd w=1u l=10.19u b=0 ; 108 mV in two segments, ib_tune at 1.31 V is the top group's tap
xtune_r5b r5_ab bias_on vss rppd w=1u l=10.19u b=0 ; second segment
xtune_c1 tune_lo vss cap_cmim w=26u l=26u ; 1 pF on each tap, under 1 MHz from ib_tune at every corner
xtune_c2 bias_off vss cap_cmim w=26u l=26u ; 1 pF
xtune_c3 tune_mid vss cap_cmim w=26u l=26u ; 1 pF
xtune_c4 tune_hi vss cap_cmim w=26u l=26u ; 1 pF
xtune_c5 bias_on vss cap_cmim w=26u l=26u ; 1 pF
xtune_c6 ib_tune vss cap_cmim w=26u l=26u ; 1 pF

* Isolate the varactor channels from the vtune port. The channels carry the tank's common-mode
* swing at twice the oscillation frequency, which xtune_c sinks here instead of the loop filter.
xtune_r vtune tune_var vss rppd w=2u l=2.8u b=0 ; 400 ohm, pole with about 1 pF of varactor and sink above 400 MHz
xtune_c tune_var vss cap_cmim w=8.2u l=8.2u ; 100 fF, kept small because it adds to the loop's C3

* tune with staggered varactor groups
xvc_lo_p outp var_lo_p cap_cmim w=10.32u l=10.32u ; 161 fF coupling, about 0.8 of the swing on the gate
xvc_lo_n outn var_lo_n cap_cmim w=10.32u l=10.32u ; mirror
xvr_lo_p1 tune_lo vr_lo_p_mid vss rhigh w=1u l=7u b=0 ; 20 kohm gate bias in two 7 um segments, to fit beside the coupling cap
xvr_lo_p2 vr_lo_p_mid var_lo_p vss rhigh w=1u l=7u b=0 ; second segment
xvr_lo_n1 tune_lo vr_lo_n_mid vss rhigh w=1u l=7u b=0 ; mirror
xvr_lo_n2 vr_lo_n_mid var_lo_n vss rhigh w=1u l=7u b=0 ; second segment
xvar_lo_p tune_var var_lo_p tune_var vss sg13_lv_nmos w=10.125u l=0.25u ng=9 rfmode=1 ; 14 to 42 fF, bottom of the window
xvar_lo_n tune_var var_lo_n tune_var vss sg13_lv_nmos w=10.125u l=0.25u ng=9 rfmode=1 ; mirror
xvc_mid_p outp var_mid_p cap_cmim w=10.64u l=10.64u ; 171 fF coupling, tap held at 1.04 V so the gate peak stays under 1.5 V at ss_cold
xvc_mid_n outn var_mid_n cap_cmim w=10.64u l=10.64u ; mirror
xvr_mid_p1 tune_mid vr_mid_p_mid vss rhigh w=1u l=7u b=0 ; 20 kohm gate bias in two 7 um segments, to fit beside the coupling cap
xvr_mid_p2 vr_mid_p_mid var_mid_p vss rhigh w=1u l=7u b=0 ; second segment
xvr_mid_n1 tune_mid vr_mid_n_mid vss rhigh w=1u l=7u b=0 ; mirror
xvr_mid_n2 vr_mid_n_mid var_mid_n vss rhigh w=1u l=7u b=0 ; second segment
xvar_mid_p tune_var var_mid_p tune_var vss sg13_lv_nmos w=7u l=0.25u ng=6 rfmode=1 ; 10 to 29 fF, middle of the window
xvar_mid_n tune_var var_mid_n tune_var vss sg13_lv_nmos w=7u l=0.25u ng=6 rfmode=1 ; mirror
xvc_hi_p outp var_hi_p cap_cmim w=3.63u l=3.63u ; 20 fF coupling, about 0.4 of the swing, a wider edge than the top group's
xvc_hi_n outn var_hi_n cap_cmim w=3.63u l=3.63u ; mirror
xvr_hi_p1 tune_hi vr_hi_p_mid vss rhigh w=1u l=7u b=0 ; 20 kohm gate bias in two 7 um segments, to fit beside the coupling cap
xvr_hi_p2 vr_hi_p_mid var_hi_p vss rhigh w=1u l=7u b=0 ; second segment
xvr_hi_n1 tune_hi vr_hi_n_mid vss rhigh w=1u l=7u b=0 ; mirror
xvr_hi_n2 vr_hi_n_mid var_hi_n vss rhigh w=1u l=7u b=0 ; second segment
xvar_hi_p tune_var var_hi_p tune_var vss sg13_lv_nmos w=9u l=0.25u ng=8 rfmode=1 ; 13 to 37 fF, near 0.7 V
xvar_hi_n tune_var var_hi_n tune_var vss sg13_lv_nmos w=9u l=0.25u ng=8 rfmode=1 ; mirror
xvc_top_p outp var_top_p cap_cmim w=5.63u l=5.63u ; 48 fF coupling, keeps the gate peak under 1.5 V at the highest tap
xvc_top_n outn var_top_n cap_cmim w=5.63u l=5.63u ; mirror
xvr_top_p1 ib_tune vr_top_p_mid vss rhigh w=1u l=7u b=0 ; 20 kohm gate bias in two 7 um segments, to fit beside the coupling cap
xvr_top_p2 vr_top_p_mid var_top_p vss rhigh w=1u l=7u b=0 ; second segment
xvr_top_n1 ib_tune vr_top_n_mid vss rhigh w=1u l=7u b=0 ; mirror
xvr_top_n2 vr_top_n_mid var_top_n vss rhigh w=1u l=7u b=0 ; second segment
xvar_top_p tune_var var_top_p tune_var vss sg13_lv_nmos w=105.3u l=0.25u ng=94 rfmode=1 ; larger to make up for the weak coupling, top of the window
xvar_top_n tune_var var_top_n tune_var vss sg13_lv_nmos w=105.3u l=0.25u ng=94 rfmode=1 ; mirror

* drive the band switches
xgate0_n gate0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter on bias_on, a high bit opens the switch
xgate0_p gate0 band0 bias_on bias_on sg13_lv_pmos w=1u l=0.13u ng=1 ; on-level from the tap string
xdrain0_n drain0 gate0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drain bias, 0 when on, bias_off when off
xdrain0_p drain0 gate0 bias_off bias_off sg13_lv_pmos w=1u l=0.13u ng=1 ; off-level from the tap string
xgate1_n gate1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same driver per bit
xgate1_p gate1 band1 bias_on bias_on sg13_lv_pmos w=1u l=0.13u ng=1 ; same as bit 0
xdrain1_n drain1 gate1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as bit 0
xdrain1_p drain1 gate1 bias_off bias_off sg13_lv_pmos w=1u l=0.13u ng=1 ; same as bit 0
xgate2_n gate2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as bit 0
xgate2_p gate2 band2 bias_on bias_on sg13_lv_pmos w=1u l=0.13u ng=1 ; same as bit 0
xdrain2_n drain2 gate2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as bit 0
xdrain2_p drain2 gate2 bias_off bias_off sg13_lv_pmos w=1u l=0.13u ng=1 ; same as bit 0
xgate3_n gate3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as bit 0
xgate3_p gate3 band3 bias_on bias_on sg13_lv_pmos w=1u l=0.13u ng=1 ; same as bit 0
xdrain3_n drain3 gate3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as bit 0
xdrain3_p drain3 gate3 bias_off bias_off sg13_lv_pmos w=1u l=0.13u ng=1 ; same as bit 0

* switch the binary band bank
xbc0_p outp bank0_p cap_cmim w=3.93u l=3.93u ; 23.8 fF unit for one band step, 6% over the bare tank's to win back the range that the drawn switches' strip capacitance takes
xbc0_n outn bank0_n cap_cmim w=3.93u l=3.93u ; mirror
xbs0 bank0_p gate0 bank0_n vss sg13_lv_nmos w=8u l=0.13u ng=4 ; unit Q near 20 on, small off capacitance
xbr0_p drain0 bank0_p vss rhigh w=1u l=14u b=0 ; 20 kohm drain bias
xbr0_n drain0 bank0_n vss rhigh w=1u l=14u b=0 ; mirror
xbc1_p outp bank1_p cap_cmim w=5.51u l=5.51u ; 46 fF, two units
xbc1_n outn bank1_n cap_cmim w=5.51u l=5.51u ; mirror
xbs1 bank1_p gate1 bank1_n vss sg13_lv_nmos w=16u l=0.13u ng=8 ; two unit switches
xbr1_p drain1 bank1_p vss rhigh w=1u l=14u b=0 ; 20 kohm drain bias
xbr1_n drain1 bank1_n vss rhigh w=1u l=14u b=0 ; mirror
xbc2_p outp bank2_p cap_cmim w=7.75u l=7.75u ; 91 fF, four units
xbc2_n outn bank2_n cap_cmim w=7.75u l=7.75u ; mirror
xbs2 bank2_p gate2 bank2_n vss sg13_lv_nmos w=32u l=0.13u ng=16 ; four unit switches
xbr2_p drain2 bank2_p vss rhigh w=1u l=14u b=0 ; 20 kohm drain bias
xbr2_n drain2 bank2_n vss rhigh w=1u l=14u b=0 ; mirror
xbc3_p outp bank3_p cap_cmim w=10.94u l=10.94u ; 181 fF, eight units
xbc3_n outn bank3_n cap_cmim w=10.94u l=10.94u ; mirror
xbs3 bank3_p gate3 bank3_n vss sg13_lv_nmos w=64u l=0.13u ng=32 ; eight unit switches
xbr3_p drain3 bank3_p vss rhigh w=1u l=14u b=0 ; 20 kohm drain bias
xbr3_n drain3 bank3_n vss rhigh w=1u l=14u b=0 ; mirror

* fix the remaining tank capacitance
xfixed outp outn cap_cmim w=12.37u l=12.37u ; 231 fF differential, centres the extracted range between ss_hot's top and ff_cold's bottom

.ends
