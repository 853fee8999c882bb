* reference input buffer
.subckt ref_buffer ref_p ref_n ref vdd vss

* amplify to one rail-to-rail output, copy of the cml2cmos output stage
xmnp x ref_p ns vss sg13_lv_nmos w=3u l=0.13u ng=1 ; nmos input pair, as cml2cmos
xmnn o ref_n ns vss sg13_lv_nmos w=3u l=0.13u ng=1 ; matches xmnp
xmpp x ref_p ps vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; pmos input pair, as cml2cmos
xmpn o ref_n ps vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; matches xmpp
xmnt ns x vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; self-biased tail, as cml2cmos
xmpt ps x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; self-biased tail, as cml2cmos

* square up the output, as cml2cmos
xmn1 o1 o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as cml2cmos
xmp1 o1 o vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as cml2cmos
xmn2 ck o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as cml2cmos
xmp2 ck o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as cml2cmos

* pull qr low through the tspc_div2 output stack on the rising ck
xmp4 qr ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; restores qr, size of the tspc pull-up
xmp5 qr vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; off, copies the reset drain on qb
xmn4 qr ck c1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; clock on top, as tspc_div2
xmn5 c1 vdd c2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; held on, copies the data device
xmn6 c2 vdd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; held on, copies the run device

* load ck and qr as clk and qb are loaded in tspc_div2
xdp2 vdd ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; with xmp4 makes the 1.1 um of clocked pmos
xdn3 vss ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; copies the clock foot
xdp1 vdd qr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; copies the sampling pull-up gate
xdn1 vss qr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; copies the sampling pull-down gate

* buffer ref for the detector, as tspc_div2
xmn7 ref qr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as tspc_div2
xmp7 ref qr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as tspc_div2

* wire loads
cw_ck ck vss 3f ; 30 um M2, as the cml2cmos output
cw_ref ref vss 4f ; 40 um M2 to pfd, as fb
.ends ref_buffer
