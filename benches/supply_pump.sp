tauwake pump current against the 1.2 V rail
.param v_tune=0.707

* rail with the ripple input
vdd vdd 0 dc {vdd} ac 1

* detector outputs follow the rail through 1 kohm, both switches toward out
eup up_src 0 vdd 0 1
eupb upb_src 0 vdd 0 0
edn dn_src 0 vdd 0 1
ednb dnb_src 0 vdd 0 0
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k

* pump with its reference ladder from the same rail and a 20 uA bias fixture
xladder vref_cp tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 ladder
ibias ib 0 20u
ren vdd en 1k
xcp up upb dn dnb vref_cp ib en out vdd 0 cp_dual

* hold out at the lock point
vout out 0 {v_tune}

.control
set appendwrite

* net current into out per volt of rail, both switches on, then both steered to the dump node
ac dec 20 1e6 1e8
wrdata supply_pump.txt i(vout)
alter eup gain = 0
alter eupb gain = 1
alter edn gain = 0
alter ednb gain = 1
ac dec 20 1e6 1e8
wrdata supply_pump.txt i(vout)
.endc
.end
