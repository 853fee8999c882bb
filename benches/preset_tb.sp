* vtune_preset testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

* supplies and bias
vsup vdd 0 {vdd}
vlogic vdig 0 {vdd}
vgnd vss 0 0
ipre ibias vss 10u

* set the preset taps at the ladder values, which scale with vdd
vlo vp_lo vss {0.40*vdd/1.2}
vmid vp_mid vss {0.60*vdd/1.2}
vhi vp_hi vss {0.80*vdd/1.2}
.csparam plo={0.40*vdd/1.2}
.csparam pmid={0.60*vdd/1.2}
.csparam phi={0.80*vdd/1.2}

* drive the controls through kit buffers, 700 ns per case
* case 1 from 0.3 V to vp_hi, case 2 from 0.9 V to vp_lo, case 3 from 0.3 V to vp_mid
vpresetsrc presetsrc vss pulse(0 {vdd} 100n 0.2n 0.2n 500n 700n)
vlvl1src lvl1src vss pwl(0 {vdd} 690n {vdd} 690.2n 0)
vlvl0src lvl0src vss pwl(0 0 1390n 0 1390.2n {vdd})
xbufpre preset presetsrc vdig vss sg13g2_buf_1
xbufl1 lvl1 lvl1src vdig vss sg13g2_buf_1
xbufl0 lvl0 lvl0src vdig vss sg13g2_buf_1

* precharge c0 and cp to the far level while preset is low
vprestep prestep vss pwl(0 0 695n 0 696n 0.6 1395n 0.6 1396n 0)
vprebase precharge prestep 0.3
vsensec0 precharge holdc0 0
vsensecp precharge holdcp 0
vholdctl holdctl vss pulse(1 0 90n 0.2n 0.2n 608n 700n)
sholdc0 holdc0 c0 holdctl vss hold
sholdcp holdcp cp holdctl vss hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15

* loop filter at its starting values
c0cap c0 vss 35p
r0 cp c0 5.5k
cpcap cp vss 2p

xdut preset lvl0 lvl1 vp_lo vp_mid vp_hi c0 cp ibias vdd vss vtune_preset

.control
echo "preset_tb: three presets from the far level into 35 pF and 2 pF"
tran 0.5n 2300n 0 1n
let err1 = abs(v(c0) - phi)
let err2 = abs(v(c0) - plo)
let err3 = abs(v(c0) - pmid)
meas tran t1 when err1=0.005 cross=last from=100n to=595n
meas tran t2 when err2=0.005 cross=last from=800n to=1295n
meas tran t3 when err3=0.005 cross=last from=1500n to=1995n
meas tran c0_1 find v(c0) at=590n
meas tran c0_2 find v(c0) at=1290n
meas tran c0_3 find v(c0) at=1990n
meas tran cp_1 find v(cp) at=590n
meas tran peak_1 max v(c0) from=100n to=595n
meas tran dip_2 min v(c0) from=800n to=1295n
meas tran idd_on avg i(vsup) from=500n to=590n
meas tran idd_off avg i(vsup) from=2040n to=2095n
meas tran c0_hold1 find v(c0) at=690n

echo "preset_tb: settling to 5 mV, final error and currents"
let settle1_ns = (t1 - 100n)*1e9
let settle2_ns = (t2 - 800n)*1e9
let settle3_ns = (t3 - 1500n)*1e9
let residual1_mv = (c0_1 - phi)*1000
let residual2_mv = (c0_2 - plo)*1000
let residual3_mv = (c0_3 - pmid)*1000
let cp_residual1_mv = (cp_1 - phi)*1000
let overshoot1_mv = (peak_1 - phi)*1000
let undershoot2_mv = (plo - dip_2)*1000
let droop1_mv = (c0_hold1 - c0_1)*1000
let idd_on_ua = -idd_on*1e6
let idd_off_ua = -idd_off*1e6
print settle1_ns settle2_ns settle3_ns
print residual1_mv residual2_mv residual3_mv cp_residual1_mv
print overshoot1_mv undershoot2_mv droop1_mv
print idd_on_ua idd_off_ua

echo "preset_tb: off leakage into c0 and cp, out parked at vp_mid, positive when drawn from the node"
op
let leak_c0_at_0v3_pa = i(vsensec0)*1e12
let leak_cp_at_0v3_pa = i(vsensecp)*1e12
print leak_c0_at_0v3_pa leak_cp_at_0v3_pa
alter vprebase dc=0.9
op
let leak_c0_at_0v9_pa = i(vsensec0)*1e12
let leak_cp_at_0v9_pa = i(vsensecp)*1e12
print leak_c0_at_0v9_pa leak_cp_at_0v9_pa
.endc
.end
