* cml input buffer and first divide-by-2
.subckt div_front inp inn outp outn run en vb_cml vcc vdd vss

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

* Couple the tank in through a capacitive divider. The tank swings up to
* 0.8 V around vcc, and the divider brings it to a little under half at the bases.
xccp bp inp cap_cmim w=3.7u l=3.7u ; 20 fF series, light load on the tank; bottom plate on the tank side
xccn bn inn cap_cmim w=3.7u l=3.7u ; 20 fF series; bottom plate on the tank side
xcsp bp vss cap_cmim w=3.7u l=3.7u ; 20 fF shunt, sets the attenuation
xcsn bn vss cap_cmim w=3.7u l=3.7u ; 20 fF shunt
xrbp vin bp vss rhigh w=0.5u l=3.7u ; 10 kohm bias feed
xrbn vin bn vss rhigh w=0.5u l=3.7u ; 10 kohm bias feed

* bias the input near vcc - 0.9 V
xrd vcc vin vss rppd w=0.5u l=12u ; 6.3 kohm, drop tracks the tail current
xrdc vin nsink vss rppd w=0.5u l=5.7u ; 3 kohm, takes vce off the sink
xqd nsink vbt ed vss npn13G2 Nx=1 ; bias sink, 0.14 mA
xred ed vss vss rppd w=1u l=12.2u ; 3.2 kohm
xcin vin vss cap_cmim w=8u l=8u ; 100 fF, bias decoupling

* buffer the input down to the clock level
xqbp ckn bp eb vss npn13G2 Nx=1 ; buffer pair, 1 mA tail
xqbn ckp bn eb vss npn13G2 Nx=1 ; buffer pair
xqbt1 eb vbt ebt vss npn13G2 Nx=1 ; two unit tails, 1 mA
xqbt2 eb vbt ebt vss npn13G2 Nx=1 ; two unit tails, 1 mA
xrbt ebt vss vss rppd w=1u l=1.15u ; 400 ohm, two unit tails
xrlp ctop ckp vss rppd w=1u l=0.9u ; 300 ohm, 0.3 V static clock swing at 1 mA
xrln ctop ckn vss rppd w=1u l=0.9u ; 300 ohm
xrsh vcc ctop vss rppd w=1u l=2.06u ; 600 ohm, clock high at vcc - 0.6 V

* track in the master while ckp is high
xqcm1 md ckp tm vss npn13G2 Nx=1 ; clock switch, 0.5 mA
xqcm2 mh ckn tm vss npn13G2 Nx=1 ; clock switch
xqdm1 mqn outn md vss npn13G2 Nx=1 ; data pair, inverting feedback from the slave
xqdm2 mqp outp md vss npn13G2 Nx=1 ; data pair
xqhm1 mqn mqp mh vss npn13G2 Nx=1 ; hold pair
xqhm2 mqp mqn mh vss npn13G2 Nx=1 ; hold pair
xqtm tm vbt etm vss npn13G2 Nx=1 ; unit tail, 0.5 mA
xrtm etm vss vss rppd w=1u l=2.84u ; 800 ohm unit tail
xrlm1 vcc mqp vss rppd w=1u l=2.06u ; 600 ohm, 300 mV at the unit current
xrlm2 vcc mqn vss rppd w=1u l=2.06u ; 600 ohm

* track in the slave while ckn is high
xqcs1 sd ckn ts vss npn13G2 Nx=1 ; clock switch, 0.5 mA
xqcs2 sh ckp ts vss npn13G2 Nx=1 ; clock switch
xqds1 outn mqp sd vss npn13G2 Nx=1 ; data pair
xqds2 outp mqn sd vss npn13G2 Nx=1 ; data pair
xqhs1 outn outp sh vss npn13G2 Nx=1 ; hold pair
xqhs2 outp outn sh vss npn13G2 Nx=1 ; hold pair
xqts ts vbs ets vss npn13G2 Nx=1 ; unit tail, off in reset
xrts ets vss vss rppd w=1u l=2.84u ; 800 ohm unit tail
xrbl1 ts bl1 vss rhigh w=0.5u l=7.4u ; 100 kohm bleed in five segments, holds the idle tail's vce down in reset
xrbl2 bl1 bl2 vss rhigh w=0.5u l=7.4u ; bleed
xrbl3 bl2 bl3 vss rhigh w=0.5u l=7.4u ; bleed
xrbl4 bl3 bl4 vss rhigh w=0.5u l=7.4u ; bleed
xrbl5 bl4 ets vss rhigh w=0.5u l=7.4u ; bleed
xrls1 vcc outp vss rppd w=1u l=2.06u ; 600 ohm
xrls2 vcc outn vss rppd w=1u l=2.06u ; 600 ohm

* Pull outn down by one unit current in reset, so outp rests high and the next
* stage rests with its master transparent.
xrrs outn rr vss rppd w=1u l=6u ; 1.6 kohm, with the switch about 0.5 mA at vcc - 0.3
xmrr rr rst vss vss sg13_hv_nmos w=10u l=0.45u ng=4 ; reset switch, about 2.5 kohm at 1.2 V gate

.ends
