* tuning-voltage window comparators
.subckt vtune_window sense vth_wlo vth_zlo vth_zhi vth_whi ibias vt_lo vt_hi zone_lo zone_hi vdd vss

* take the bias current and mirror it
xbias ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; diode, 10 uA at 2.5 uA per finger
xbiasn nbias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; 5 uA into the nmos diode
xnbias nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=2 ; diode, 5 uA at 2.5 uA per finger

* compare sense with vth_whi on an nmos pair
xwhitail whi_tail nbias vss vss sg13_lv_nmos w=3u l=1u ng=3 ; tail, 7.5 uA
xwhiin1 whi_d1 sense whi_tail vss sg13_lv_nmos w=4u l=1u ng=2 ; input, weak inversion, about 2 mV sigma offset estimated
xwhiin2 whi_d2 vth_whi whi_tail vss sg13_lv_nmos w=4u l=1u ng=2 ; input, matches in1
xwhiload1 whi_d1 whi_d1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; diode load
xwhiload2 whi_d2 whi_d2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; diode load
xwhicross1 whi_d1 whi_d2 vdd vdd sg13_lv_pmos w=2.6u l=1u ng=1 ; 1.3 times the load sets the hysteresis
xwhicross2 whi_d2 whi_d1 vdd vdd sg13_lv_pmos w=2.6u l=1u ng=1 ; 1.3 times the load sets the hysteresis
xwhimir1 whi_o1 whi_d1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; copies the load current
xwhimir2 whi_o2 whi_d2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; copies the load current
xwhisink1 whi_o1 whi_o1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; diode of the output mirror
xwhisink2 whi_o2 whi_o1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; output mirror
xwhiinvn vt_hi whi_o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output inverter, drives a flop
xwhiinvp vt_hi whi_o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output inverter

* compare sense with vth_zhi on an nmos pair
xzhitail zhi_tail nbias vss vss sg13_lv_nmos w=3u l=1u ng=3 ; tail, 7.5 uA
xzhiin1 zhi_d1 sense zhi_tail vss sg13_lv_nmos w=4u l=1u ng=2 ; input, weak inversion, about 2 mV sigma offset estimated
xzhiin2 zhi_d2 vth_zhi zhi_tail vss sg13_lv_nmos w=4u l=1u ng=2 ; input, matches in1
xzhiload1 zhi_d1 zhi_d1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; diode load
xzhiload2 zhi_d2 zhi_d2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; diode load
xzhicross1 zhi_d1 zhi_d2 vdd vdd sg13_lv_pmos w=2.6u l=1u ng=1 ; 1.3 times the load sets the hysteresis
xzhicross2 zhi_d2 zhi_d1 vdd vdd sg13_lv_pmos w=2.6u l=1u ng=1 ; 1.3 times the load sets the hysteresis
xzhimir1 zhi_o1 zhi_d1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; copies the load current
xzhimir2 zhi_o2 zhi_d2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; copies the load current
xzhisink1 zhi_o1 zhi_o1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; diode of the output mirror
xzhisink2 zhi_o2 zhi_o1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; output mirror
xzhiinvn zone_hi zhi_o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output inverter, drives a flop
xzhiinvp zone_hi zhi_o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output inverter

* compare sense with vth_zlo on a pmos pair
xzlotail zlo_tail ibias vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ; tail, 7.5 uA
xzloin1 zlo_d1 vth_zlo zlo_tail zlo_tail sg13_lv_pmos w=8u l=1u ng=4 ; input, own well, about 2 mV sigma offset estimated
xzloin2 zlo_d2 sense zlo_tail zlo_tail sg13_lv_pmos w=8u l=1u ng=4 ; input, matches in1
xzloload1 zlo_d1 zlo_d1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; diode load
xzloload2 zlo_d2 zlo_d2 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; diode load
xzlocross1 zlo_d1 zlo_d2 vss vss sg13_lv_nmos w=1.15u l=1u ng=1 ; 1.15 times the load sets the hysteresis
xzlocross2 zlo_d2 zlo_d1 vss vss sg13_lv_nmos w=1.15u l=1u ng=1 ; 1.15 times the load sets the hysteresis
xzlomir1 zlo_o1 zlo_d1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; copies the load current
xzlomir2 zlo_o2 zlo_d2 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; copies the load current
xzlosrc1 zlo_o1 zlo_o1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; diode of the output mirror
xzlosrc2 zlo_o2 zlo_o1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; output mirror
xzloinvn zone_lo zlo_o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output inverter, drives a flop
xzloinvp zone_lo zlo_o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output inverter

* compare sense with vth_wlo on a pmos pair
xwlotail wlo_tail ibias vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ; tail, 7.5 uA
xwloin1 wlo_d1 vth_wlo wlo_tail wlo_tail sg13_lv_pmos w=8u l=1u ng=4 ; input, own well, about 2 mV sigma offset estimated
xwloin2 wlo_d2 sense wlo_tail wlo_tail sg13_lv_pmos w=8u l=1u ng=4 ; input, matches in1
xwloload1 wlo_d1 wlo_d1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; diode load
xwloload2 wlo_d2 wlo_d2 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; diode load
xwlocross1 wlo_d1 wlo_d2 vss vss sg13_lv_nmos w=1.15u l=1u ng=1 ; 1.15 times the load sets the hysteresis
xwlocross2 wlo_d2 wlo_d1 vss vss sg13_lv_nmos w=1.15u l=1u ng=1 ; 1.15 times the load sets the hysteresis
xwlomir1 wlo_o1 wlo_d1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; copies the load current
xwlomir2 wlo_o2 wlo_d2 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; copies the load current
xwlosrc1 wlo_o1 wlo_o1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; diode of the output mirror
xwlosrc2 wlo_o2 wlo_o1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; output mirror
xwloinvn vt_lo wlo_o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; output inverter, drives a flop
xwloinvp vt_lo wlo_o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output inverter

.ends vtune_window
