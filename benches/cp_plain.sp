* plain charge pump for comparison
.subckt cp_plain upb dn ibias en out vdd vss

* invert the enable
xen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic drive only
xen_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic drive only

* copy ibias to the down and up diodes
* The reference mirrors are long, so each copy stays within about 1% of ibias's ratio whatever
* its drain sits at. The two diodes share the finger of the device they drive.
xbias_diode ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 20 uA, 10 uA per finger
xdown_copy down_gate ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=5 ; 50 uA, five fingers of the diode
xdown_diode down_gate down_gate vss vss sg13_lv_nmos w=6u l=0.4u ng=2 ; 50 uA, two fingers of the down sink
xturn_copy turn ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=5 ; 50 uA, five fingers of the diode
xturn_diode turn turn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 50 uA, long to match its copy
xup_copy up_gate turn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 50 uA, same as the turn diode
xup_diode up_gate up_gate vdd vdd sg13_lv_pmos w=16u l=0.4u ng=4 ; 50 uA, four fingers of the up source

* switch the sources onto out
xup_source up_top up_gate vdd vdd sg13_lv_pmos w=128u l=0.4u ng=32 ; 400 uA, cp_dual's up source
xup_switch out upb_drive up_top vdd sg13_lv_pmos w=48u l=0.13u ng=12 ; cp_dual's up switch
xdown_switch out dn_drive down_bottom vss sg13_lv_nmos w=8u l=0.13u ng=4 ; cp_dual's down switch
xdown_sink down_bottom down_gate vss vss sg13_lv_nmos w=49.5u l=0.4u ng=16 ; cp_dual's down sink widened 3% so that up and down match at 0.6 V at tt

* turn the mirrors off
xbias_off ibias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; parks the pin near vdd when off
xup_gate_off up_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; turns the up source off
xdown_gate_off down_gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; turns the down sink off

* buffer the switch gates
xupb_in_p upb_a upb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; cp_dual's input load
xupb_in_n upb_a upb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; cp_dual's input load
xupb_last_p upb_drive upb_a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; fanout 4 into the 48u switch gate
xupb_last_n upb_drive upb_a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; fanout 4 into the 48u switch gate
xdn_in_p dn_a dn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; cp_dual's input load
xdn_in_n dn_a dn vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; cp_dual's input load
xdn_last_p dn_drive dn_a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; fanout 2 into the 8u switch gate
xdn_last_n dn_drive dn_a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; fanout 2 into the 8u switch gate

.ends cp_plain
