* lc oscillator core
.subckt vco outp outn vtune band0 band1 band2 band3 en vb_cml vcc vdd vss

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
xtail tail tail_base tail_emitter vss npn13G2 Nx=6 ; six units of the contract tail
xtail_degen tail_emitter vss vss rppd w=6u l=2.8u b=0 ; 800/6 ohm, contract scaling

* regenerate with the cross-coupled pair
xcore_p outp base_p tail vss npn13G2 Nx=4 ; 3 mA peak per side, near peak ft
xcore_n outn base_n tail vss npn13G2 Nx=4 ; mirror of xcore_p
xcross_p outn base_p cap_cmim w=11.5u l=11.5u ; 200 fF, about 0.8 of the swing to the base, keeps the bases near 2 V
xcross_n outp base_n cap_cmim w=11.5u l=11.5u ; mirror of xcross_p
xbase_rp core_bias base_p vss rhigh w=1u l=3.4u b=0 ; 5 kohm, light tank load through xcross_p
xbase_rn core_bias base_n vss rhigh w=1u l=3.4u b=0 ; mirror of xbase_rp

* bias the core bases
xcore_switch core_top on_low vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; cuts the bias string in standby
xcore_r_top core_top core_bias vss rhigh w=1u l=4.1u b=0 ; 6 kohm top, base at 2.0 V holds Vce under 1.6 V
xcore_r_bot core_bias vss vss rhigh w=1u l=28u b=0 ; 40 kohm bottom
xcore_filter core_bias vss cap_cmim w=36u l=36u ; 2 pF, base bias noise filter

* derive varactor and bank levels from vcc
xlad_switch lad_top on_low vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ; cuts the ladder in standby, ladder falls to 0 safely
xlad_r1 lad_top tune_hi vss rhigh w=1u l=35.35u b=0 ; 50.2 kohm, about 23 uA down the ladder
xlad_r2 tune_hi bias_on vss rppd w=1u l=12.7u b=0 ; 3.35 kohm, tune_hi at 1.20 V
xlad_r3 bias_on tune_mid vss rppd w=1u l=21.4u b=0 ; 5.6 kohm, bias_on at 1.12 V
xlad_r4 tune_mid tune_lo vss rhigh w=1u l=6.1u b=0 ; 8.8 kohm, tune_mid at 0.99 V
xlad_r5 tune_lo bias_off vss rppd w=1u l=10.6u b=0 ; 2.8 kohm, tune_lo at 0.78 V
xlad_r6 bias_off vss vss rhigh w=1u l=20.5u b=0 ; 29.2 kohm, bias_off at 0.71 V
xlad_c1 tune_hi vss cap_cmim w=26u l=26u ; 1 pF, each tap filtered
xlad_c2 bias_on vss cap_cmim w=26u l=26u ; 1 pF
xlad_c3 tune_mid vss cap_cmim w=26u l=26u ; 1 pF
xlad_c4 tune_lo vss cap_cmim w=26u l=26u ; 1 pF
xlad_c5 bias_off vss cap_cmim w=26u l=26u ; 1 pF

* Isolate the varactor channels from the vtune port. The channels carry the tank's common-mode
* swing at twice the oscillation frequency, which xtune_c sinks here instead of the loop filter.
xtune_r vtune tune_var vss rppd w=2u l=2.8u b=0 ; 400 ohm, pole with the 0.9 pF of varactor and sink above 400 MHz
xtune_c tune_var vss cap_cmim w=8.2u l=8.2u ; 100 fF, kept small because it adds to the loop's C3

* tune with staggered varactor groups
xvc_lo_p outp var_lo_p cap_cmim w=9.85u l=9.85u ; 147 fF coupling, about 0.8 of the swing on the gate
xvc_lo_n outn var_lo_n cap_cmim w=9.85u l=9.85u ; mirror
xvr_lo_p tune_lo var_lo_p vss rhigh w=1u l=14u b=0 ; 20 kohm gate bias
xvr_lo_n tune_lo var_lo_n vss rhigh w=1u l=14u b=0 ; mirror
xvar_lo_p tune_var var_lo_p tune_var vss sg13_lv_nmos w=9u l=0.25u ng=8 rfmode=1 ; 12 to 36 fF, lower third of the window
xvar_lo_n tune_var var_lo_n tune_var vss sg13_lv_nmos w=9u l=0.25u ng=8 rfmode=1 ; mirror
xvc_mid_p outp var_mid_p cap_cmim w=9.5u l=9.5u ; 137 fF coupling
xvc_mid_n outn var_mid_n cap_cmim w=9.5u l=9.5u ; mirror
xvr_mid_p tune_mid var_mid_p vss rhigh w=1u l=14u b=0 ; 20 kohm gate bias
xvr_mid_n tune_mid var_mid_n vss rhigh w=1u l=14u b=0 ; mirror
xvar_mid_p tune_var var_mid_p tune_var vss sg13_lv_nmos w=5.6u l=0.25u ng=5 rfmode=1 ; 8 to 22 fF, middle of the window
xvar_mid_n tune_var var_mid_n tune_var vss sg13_lv_nmos w=5.6u l=0.25u ng=5 rfmode=1 ; mirror
xvc_hi_p outp var_hi_p cap_cmim w=5.9u l=5.9u ; 53 fF coupling, keeps the gate peak under 1.5 V at the highest bias
xvc_hi_n outn var_hi_n cap_cmim w=5.9u l=5.9u ; mirror
xvr_hi_p tune_hi var_hi_p vss rhigh w=1u l=14u b=0 ; 20 kohm gate bias
xvr_hi_n tune_hi var_hi_n vss rhigh w=1u l=14u b=0 ; mirror
xvar_hi_p tune_var var_hi_p tune_var vss sg13_lv_nmos w=98.5u l=0.25u ng=88 rfmode=1 ; larger to make up for the weaker coupling
xvar_hi_n tune_var var_hi_n tune_var vss sg13_lv_nmos w=98.5u l=0.25u ng=88 rfmode=1 ; mirror

* drive the band switches
xgate0_n gate0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter on bias_on, a high bit opens the switch
xgate0_p gate0 band0 bias_on bias_on sg13_lv_pmos w=1u l=0.13u ng=1 ; on-level from the filtered ladder
xdrain0_n drain0 gate0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drain bias, 0 when on, bias_off when off
xdrain0_p drain0 gate0 bias_off bias_off sg13_lv_pmos w=1u l=0.13u ng=1 ; off-level from the ladder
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
xbc0_p outp bank0_p cap_cmim w=3.71u l=3.71u ; 21 fF unit for one 0.9% step, oversized against bit 3's edge capacitance
xbc0_n outn bank0_n cap_cmim w=3.71u l=3.71u ; mirror
xbs0 bank0_p gate0 bank0_n vss sg13_lv_nmos w=8u l=0.13u ng=4 ; unit Q near 20 on, small off capacitance
xbr0_p drain0 bank0_p vss rhigh w=1u l=14u b=0 ; 20 kohm drain bias
xbr0_n drain0 bank0_n vss rhigh w=1u l=14u b=0 ; mirror
xbc1_p outp bank1_p cap_cmim w=5.15u l=5.15u ; 41 fF, two units
xbc1_n outn bank1_n cap_cmim w=5.15u l=5.15u ; mirror
xbs1 bank1_p gate1 bank1_n vss sg13_lv_nmos w=16u l=0.13u ng=8 ; two unit switches
xbr1_p drain1 bank1_p vss rhigh w=1u l=14u b=0 ; 20 kohm drain bias
xbr1_n drain1 bank1_n vss rhigh w=1u l=14u b=0 ; mirror
xbc2_p outp bank2_p cap_cmim w=7.25u l=7.25u ; 80 fF, four units
xbc2_n outn bank2_n cap_cmim w=7.25u l=7.25u ; mirror
xbs2 bank2_p gate2 bank2_n vss sg13_lv_nmos w=32u l=0.13u ng=16 ; four unit switches
xbr2_p drain2 bank2_p vss rhigh w=1u l=14u b=0 ; 20 kohm drain bias
xbr2_n drain2 bank2_n vss rhigh w=1u l=14u b=0 ; mirror
xbc3_p outp bank3_p cap_cmim w=10.23u l=10.23u ; 159 fF, eight units
xbc3_n outn bank3_n cap_cmim w=10.23u l=10.23u ; mirror
xbs3 bank3_p gate3 bank3_n vss sg13_lv_nmos w=64u l=0.13u ng=32 ; eight unit switches
xbr3_p drain3 bank3_p vss rhigh w=1u l=14u b=0 ; 20 kohm drain bias
xbr3_n drain3 bank3_n vss rhigh w=1u l=14u b=0 ; mirror

* fix the remaining tank capacitance
xfixed outp outn cap_cmim w=13.4u l=13.4u ; 272 fF differential, dilutes bank and varactors to the planned step and band width

* estimate the wire loads
cw_outp_div outp vss 5f ; 50 um route to the div_front input on top metal, estimate
cw_outn_div outn vss 5f ; 50 um route to the div_front input, estimate
cw_outp_buf outp vss 5f ; 50 um route to the out_buffer input, estimate
cw_outn_buf outn vss 5f ; 50 um route to the out_buffer input, estimate
cw_outp outp vss 10f ; 100 um tank wiring on top metal
cw_outn outn vss 10f ; 100 um tank wiring on top metal
cw_tail tail vss 5f ; 50 um emitter wiring
cw_tune_var tune_var vss 3f ; 30 um route to the six varactors

.ends
