* phase-frequency detector
.subckt pfd ref fb rst up upb dn dnb vdd vss

* invert the inputs, the latches act on the falling edge
xip1 ra ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 2 x nmos
xin1 ra ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; light load on ref
xip2 fa fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as ref
xin2 fa fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as ref

* up side: edge nand un2, reset latch un6/un7, output nand un5
xup2a un2 ra vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand2 pull-up
xup2b un2 un5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand2 pull-up
xun2a un2 ra un2m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; input on top, stack of two
xun2b un2m un5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of two
xup6a un6 un2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand2 pull-up
xup6b un6 un7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand2 pull-up
xun6a un6 un7 un6m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; reset on top, sets the pulse end
xun6b un6m un2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of two
xup7a un7 un6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand2 pull-up
xup7b un7 rd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand2 pull-up, takes the reset
xun7a un7 un6 un7m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of two
xun7b un7m rd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; stack of two
xup5a un5 un2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand3 pull-up
xup5b un5 un6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand3 pull-up, holds up low after the reset
xup5c un5 rdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; 2 x the other pull-ups, ends the up pulse and holds it in rst
xun5a un5 un2 un5m vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ; stack of three, 1.5 x nand2
xun5b un5m un6 un5n vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ; stack of three
xun5c un5n rdd vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ; stack of three

* dn side, same sizes as the up side
xdp2a dn2 fa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as up side
xdp2b dn2 dn5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as up side
xdn2a dn2 fa dn2m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as up side
xdn2b dn2m dn5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as up side
xdp6a dn6 dn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as up side
xdp6b dn6 dn7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as up side
xdn6a dn6 dn7 dn6m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as up side
xdn6b dn6m dn2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as up side
xdp7a dn7 dn6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as up side
xdp7b dn7 rd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as up side
xdn7a dn7 dn6 dn7m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as up side
xdn7b dn7m rd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as up side
xdp5a dn5 dn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as up side
xdp5b dn5 dn6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as up side
xdp5c dn5 rdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as up side
xdn5a dn5 dn2 dn5m vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ; as up side
xdn5b dn5m dn6 dn5n vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ; as up side
xdn5c dn5n rdd vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ; as up side

* pull rd low once both sides are set, or while rst is high
xrp1a rt un2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; parallel pull-up
xrp1b rt un6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; parallel pull-up
xrp1c rt dn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; parallel pull-up
xrp1d rt dn6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; parallel pull-up
xrp1e rd rst rt vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; series with the four, 2.5 x
xrn1a rd un6 rn1m vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; static high inputs on top, stack of four, 2 x nand2
xrn1b rn1m dn6 rn1n vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack of four
xrn1c rn1n dn2 rn1o vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; edge inputs at the foot, evens the delay for either order
xrn1d rn1o un2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack of four
xrn1e rd rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static clear, minimum


* delay the reset into the output gates so the pulses reach full level
xrp2 rdb rd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; delay stage, 2 x nmos
xrn2 rdb rd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; delay stage
xrp3 rdd rdb vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ; drives both output nands
xrn3 rdd rdb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; drives both output nands

* drive up through a pass gate and an inverter and upb through two inverters
xot1 un5 vss ut vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; pass gate, delay of the predriver
xot2 un5 vdd ut vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; pass gate
xop1 up ut vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives a pump switch gate
xon1 up ut vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives a pump switch gate
xop2 ua un5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; predriver
xon2 ua un5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; predriver
xop3 upb ua vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives a pump switch gate
xon3 upb ua vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives a pump switch gate

* drive dn and dnb the same way
xot3 dn5 vss dt vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; as up
xot4 dn5 vdd dt vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; as up
xop4 dn dt vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as up
xon4 dn dt vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as up
xop5 da dn5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; as upb
xon5 da dn5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; as upb
xop6 dnb da vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as upb
xon6 dnb da vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as upb

* wire loads
cw_up up vss 3f ; 30 um M2 to cp_dual
cw_upb upb vss 3f ; 30 um M2 to cp_dual
cw_dn dn vss 3f ; 30 um M2 to cp_dual
cw_dnb dnb vss 3f ; 30 um M2 to cp_dual
.ends pfd
