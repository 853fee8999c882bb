tauwake loop filter values
* R0: drive cp, hold c0
vr0 r0_cp 0 dc 0.1
xr0 r0_cp 0 r0_tune 0 loop_filter

* R3: drive cp, hold vtune
vr3 r3_cp 0 dc 0.1
xr3 r3_cp r3_c0 0 0 loop_filter

* C1: drive cp, hold c0 and vtune
vc1 c1_cp 0 dc 0 ac 1
xc1 c1_cp 0 0 0 loop_filter

* C0: drive c0, hold cp
vc0 c0_c0 0 dc 0 ac 1
xc0 0 c0_c0 c0_tune 0 loop_filter

* C3: drive vtune, hold cp
vc3 c3_tune 0 dc 0 ac 1
xc3 0 c3_c0 c3_tune 0 loop_filter

.control
op
let r0 = -0.1/i(vr0)
let r3 = -0.1/i(vr3)
print r0 r3
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c1 = -imag(i(vc1))/omega
let c0 = -imag(i(vc0))/omega
let c3 = -imag(i(vc3))/omega
print c1 c0 c3
.endc
.end
