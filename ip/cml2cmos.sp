* cml to cmos converter
.subckt cml2cmos inp inn out vb_cml vcc vdd vss

* follow the cml input down one vbe
xqfp vcc inp fp vss npn13G2 Nx=1 ; follower, 0.12 mA fits one emitter
xqfn vcc inn fn vss npn13G2 Nx=1 ; follower, matches xqfp
xqtp fp vb_cml tp vss npn13G2 Nx=1 ; follower tail, unit device at 1/10 current
xqtn fn vb_cml tn vss npn13G2 Nx=1 ; follower tail, matches xqtp
xrtp tp vss vss rppd w=0.5u l=15.4u b=0 ; 8 kohm, 10 x unit emitter resistor for 50 uA
xrtn tn vss vss rppd w=0.5u l=15.4u b=0 ; matches xrtp

* divide the dc level to 0.6 V and pass the swing through the capacitors
xrap fp lp vss rppd w=0.5u l=28.3u b=0 ; 14.7 kohm upper divider leg
xran fn ln vss rppd w=0.5u l=28.3u b=0 ; matches xrap
xrbp lp vss vss rppd w=0.5u l=17.9u b=0 ; 9.3 kohm lower divider leg
xrbn ln vss vss rppd w=0.5u l=17.9u b=0 ; matches xrbp
xcap fp lp cap_cmim w=16u l=16u ; 0.4 pF, 40 x the stage input so the swing passes whole
xcan fn ln cap_cmim w=16u l=16u ; matches xcap

* amplify to one rail-to-rail output with a self-biased complementary pair
xmnp x lp ns vss sg13_lv_nmos w=3u l=0.13u ng=1 ; nmos input pair, wide for a low vdd slope
xmnn o ln ns vss sg13_lv_nmos w=3u l=0.13u ng=1 ; matches xmnp
xmpp x lp ps vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; pmos input pair, 2 x nmos for mobility
xmpn o ln ps vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; matches xmpp
xmnt ns x vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; self-biased tail
xmpt ps x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; self-biased tail

* square up the output
xmn1 o1 o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; light load on the amplifier
xmp1 o1 o vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 2 x nmos
xmn2 out o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the divider clock
xmp2 out o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 2 x nmos

* wire loads
cw_lp lp vss 2f ; 20 um M2
cw_ln ln vss 2f ; 20 um M2
cw_out out vss 3f ; 30 um M2 to tspc_div2
.ends cml2cmos
