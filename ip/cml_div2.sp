* cml divide-by-2
.subckt cml_div2 inp inn outp outn run en vb_cml vcc vdd vss

* invert the 1.2 V controls
xmenp enb en vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ; logic, drives small hv gates
xmenn enb en vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ; logic
xmrnp runb run vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ; logic
xmrnn runb run vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ; logic

* pull the reset while enabled and run is low
xmrs1 rs1 run vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ; nor, two in series
xmrs2 rst enb rs1 vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 ; nor, two in series
xmrs3 rst run vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ; nor
xmrs4 rst enb vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ; nor

* gate the tail bias
xmbp vb_cml enb vbt vdd sg13_hv_pmos w=4u l=0.45u ng=2 ; pass, under 15 mV drop at 5 uA of base current
xmbn vbt enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds tails off
xcbt vbt vss cap_cmim w=10u l=10u ; 150 fF, quiets the tail bases
xmsp vbt runb vbs vdd sg13_hv_pmos w=4u l=0.45u ng=2 ; pass to the slave tail
xmsn vbs runb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; slave tail off in reset

* shift the clock down one vbe
xqf1 vcc inp cp vss npn13G2 Nx=1 ; follower, 0.26 mA
xqf2 vcc inn cn vss npn13G2 Nx=1 ; follower, 0.26 mA
xqs1 cp vbt es1 vss npn13G2 Nx=1 ; follower sink
xqs2 cn vbt es2 vss npn13G2 Nx=1 ; follower sink
xrs1 es1 vss vss rppd w=1u l=5.95u ; 1.6 kohm, half a unit tail
xrs2 es2 vss vss rppd w=1u l=5.95u ; 1.6 kohm, half a unit tail

* track in the master while inp is high
xqcm1 md cp tm vss npn13G2 Nx=1 ; clock switch, 0.5 mA
xqcm2 mh cn tm vss npn13G2 Nx=1 ; clock switch
xqdm1 mqn outn md vss npn13G2 Nx=1 ; data pair, inverting feedback from the slave
xqdm2 mqp outp md vss npn13G2 Nx=1 ; data pair
xqhm1 mqn mqp mh vss npn13G2 Nx=1 ; hold pair
xqhm2 mqp mqn mh vss npn13G2 Nx=1 ; hold pair
xqtm tm vbt etm vss npn13G2 Nx=1 ; unit tail, 0.5 mA
xrtm etm vss vss rppd w=1u l=2.84u ; 800 ohm unit tail
xrlm1 vcc mqp vss rppd w=1u l=2.06u ; 600 ohm, 300 mV at the unit current
xrlm2 vcc mqn vss rppd w=1u l=2.06u ; 600 ohm

* track in the slave while inn is high
xqcs1 sd cn ts vss npn13G2 Nx=1 ; clock switch, 0.5 mA
xqcs2 sh cp ts vss npn13G2 Nx=1 ; clock switch
xqds1 outn mqp sd vss npn13G2 Nx=1 ; data pair
xqds2 outp mqn sd vss npn13G2 Nx=1 ; data pair
xqhs1 outn outp sh vss npn13G2 Nx=1 ; hold pair
xqhs2 outp outn sh vss npn13G2 Nx=1 ; hold pair
xqts ts vbs ets vss npn13G2 Nx=1 ; unit tail, off in reset
xrts ets vss vss rppd w=1u l=2.84u ; 800 ohm unit tail
xrbl ts ets vss rhigh w=0.5u l=37u ; 100 kohm bleed, holds the idle tail's vce down in reset
xrls1 vcc outp vss rppd w=1u l=2.06u ; 600 ohm
xrls2 vcc outn vss rppd w=1u l=2.06u ; 600 ohm

* Pull outn down by one unit current in reset, so outp rests high and the next
* stage rests with its master transparent.
xrrs outn rr vss rppd w=1u l=6u ; 1.6 kohm, with the switch about 0.5 mA at vcc - 0.3
xmrr rr rst vss vss sg13_hv_nmos w=10u l=0.45u ng=4 ; reset switch, about 2.5 kohm at 1.2 V gate

* estimate the wire loads
cw_cp cp vss 2f ; 20 um M2 to both clock pairs
cw_cn cn vss 2f ; 20 um M2
cw_mqp mqp vss 2f ; 20 um M2 latch to latch
cw_mqn mqn vss 2f ; 20 um M2
cw_outp outp vss 4f ; 40 um M3 to the next stage
cw_outn outn vss 4f ; 40 um M3
.ends
