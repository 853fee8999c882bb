* tuning-voltage preset buffer
.subckt vtune_preset preset lvl0 lvl1 vp_lo vp_mid vp_hi c0 cp ibias vdd vss

* invert the controls
xpreinvn presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic inverter
xpreinvp presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic inverter
xl0invn lvl0b lvl0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic inverter
xl0invp lvl0b lvl0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic inverter
xl1invn lvl1b lvl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic inverter
xl1invp lvl1b lvl1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic inverter

* select the level, lvl0 first and then lvl1
xlon vp_lo lvl0b half vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives a gate only
xlop vp_lo lvl0 half vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives a gate only
xmidn vp_mid lvl0 half vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives a gate only
xmidp vp_mid lvl0b half vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives a gate only
xlown half lvl1b sel vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives a gate only
xlowp half lvl1 sel vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives a gate only
xhin vp_hi lvl1 sel vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives a gate only
xhip vp_hi lvl1b sel vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives a gate only

* take the bias current and gate it with preset
xbias ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; diode, 10 uA at 2.5 uA per finger
xbiaspassn ibias preset pgate vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, passes the gate level
xbiaspassp ibias presetb pgate vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static, passes the gate level
xbiasoff pgate preset vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; parks the tail gate at vdd

* steer the tail to the pmos pair below vp_mid and to the nmos pair above it
xptail ptail pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ; tail, 20 uA, twice the diode
xswitch ntaild vp_mid ptail ptail sg13_lv_pmos w=32u l=0.5u ng=8 ; current switch, twice a pair device
xntaild ntaild ntaild vss vss sg13_lv_nmos w=8u l=1u ng=4 ; diode of the nmos tail
xntail ntail ntaild vss vss sg13_lv_nmos w=8u l=1u ng=4 ; nmos tail, copies the switched 20 uA

* sense on the pmos pair, own well
xpin1 na sel ptail ptail sg13_lv_pmos w=16u l=0.5u ng=4 ; input, carries the levels below vp_mid
xpin2 nb out ptail ptail sg13_lv_pmos w=16u l=0.5u ng=4 ; input, matches pin1

* sense on the nmos pair
xnin1 pa sel ntail vss sg13_lv_nmos w=8u l=0.5u ng=4 ; input, carries the levels above vp_mid
xnin2 pb out ntail vss sg13_lv_nmos w=8u l=0.5u ng=4 ; input, matches nin1

* bias the output cascodes
xcascsrc vcn pgate vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 2.5 uA
xcascn vcn vcn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ; long weak diode, vcn about 0.25 V above na
xcasccopy vcp vcn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ; 2.5 uA
xcascp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ; long weak diode, vcp about 0.25 V below pa

* fold the feedback halves across
xpb pb pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; diode, up to 20 uA
xpbcopy na pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; copies nin2 into na
xnb nb nb vss vss sg13_lv_nmos w=2u l=4u ng=1 ; diode, long and narrow so the copy ignores its drain level
xnbcopy pa nb vss vss sg13_lv_nmos w=2u l=4u ng=1 ; copies pin2 into pa

* mirror ten times into the output through cascodes
xpa pam pa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ; diode side, up to 20 uA
xpacasc pa vcp pam vdd sg13_lv_pmos w=4u l=0.3u ng=2 ; sets the diode drain as in the output
xpout pom pa vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 ; 100 uA idle, 200 uA slewing
xpoutcasc out vcp pom vdd sg13_lv_pmos w=40u l=0.3u ng=20 ; cascode, removes the output level from the ratio
xna nam na vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; diode side, up to 20 uA
xnacasc na vcn nam vss sg13_lv_nmos w=2u l=0.3u ng=1 ; sets the diode drain as in the output
xnout nom na vss vss sg13_lv_nmos w=20u l=0.5u ng=10 ; 100 uA idle, 200 uA slewing
xnoutcasc out vcn nom vss sg13_lv_nmos w=20u l=0.3u ng=10 ; cascode, removes the output level from the ratio

* park the mirrors while preset is low
xpaoff pa preset vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static pull-up
xpboff pb preset vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static pull-up
xvcpoff vcp preset vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static pull-up
xnaoff na presetb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static pull-down
xnboff nb presetb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static pull-down
xvcnoff vcn presetb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static pull-down

* hold the idle output at vp_mid, so the open switch sees at most 0.3 V
xparkn out presetb vp_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
xparkp out preset vp_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static

* connect the output to c0 and cp
xc0n out preset c0 vss sg13_lv_nmos w=40u l=0.13u ng=8 ; about 100 ohm with c0p at 0.6 V, keeps Gm times R near 0.3
xc0p out presetb c0 vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; about 100 ohm with c0n at 0.6 V
xcpn out preset cp vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 2 kohm into 2 pF
xcpp out presetb cp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; 2 kohm into 2 pF

.ends vtune_preset
