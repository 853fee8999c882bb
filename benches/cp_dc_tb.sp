* charge pump matching and pulse charge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vout=0.6
.param up_width=170p
.param dn_width=150p
.param edge=15p

* set the supplies and the bias fixture
vsupply vdd 0 {vdd}
vref vref_cp 0 {0.25*vdd}
ibias_sink ibias 0 20u

* hold out with a source
vsense out 0 {vout}

* drive the enable through the standard buffer
ven en_in 0 {vdd}
xen_buffer en en_in vdd 0 sg13g2_buf_1

* drive the detector outputs, dc for the sweep and pulses for the transient
vup up 0 dc 0 pulse(0 {vdd} 1n {edge} {edge} {up_width-edge} 3.2n)
vupb upb 0 dc {vdd} pulse({vdd} 0 1n {edge} {edge} {up_width-edge} 3.2n)
vdn dn 0 dc 0 pulse(0 {vdd} 1n {edge} {edge} {dn_width-edge} 3.2n)
vdnb dnb 0 dc {vdd} pulse({vdd} 0 1n {edge} {edge} {dn_width-edge} 3.2n)

xpump up upb dn dnb vref_cp ibias en out vdd 0 cp_dual

.control
op
let idle = -i(vsupply)*1e6
set supply = "$&v(vdd)"
echo "idd_idle_ua = $&idle"

* sweep out with up on, then dn on
echo "sweeping out from 0.3 to 0.9 V"
echo "vout iup_ua idn_ua mismatch_pct idd_up_ua idd_dn_ua"
set worst = 0
set iup_low = 1e9
set iup_high = 0
let index = 0
while index < 7
  let level = 0.3 + 0.1*index
  set level = "$&level"
  set index = "$&index"
  alter vsense dc = $level

  alter vup dc = $supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $supply
  op
  let iup = i(vsense)*1e6
  let idd_up = -i(vsupply)*1e6
  set iup = "$&iup"
  set idd_up = "$&idd_up"

  alter vup dc = 0
  alter vupb dc = $supply
  alter vdn dc = $supply
  alter vdnb dc = 0
  op
  let iup = $iup
  let idn = -i(vsense)*1e6
  let idd_dn = -i(vsupply)*1e6
  let mismatch = 200*abs(iup - idn)/(iup + idn)
  echo "$level $iup $&idn $&mismatch $idd_up $&idd_dn"

  let worst = max($worst, mismatch)
  let iup_low = min($iup_low, iup)
  let iup_high = max($iup_high, iup)
  set worst = "$&worst"
  set iup_low = "$&iup_low"
  set iup_high = "$&iup_high"
  let index = $index + 1
end
echo "mismatch_pct = $worst"
echo "iup_min_ua = $iup_low"
echo "iup_max_ua = $iup_high"

* check leakage with both switches open, then with the pump disabled
echo "checking leakage"
alter vdn dc = 0
alter vdnb dc = $supply
alter vsense dc = 0.3
op
let leak = i(vsense)*1e9
echo "leak_idle_low_na = $&leak"
alter vsense dc = 0.9
op
let leak = i(vsense)*1e9
echo "leak_idle_high_na = $&leak"
alter ven dc = 0
op
let leak = i(vsense)*1e9
let idd_off = -i(vsupply)*1e6
echo "leak_off_high_na = $&leak"
echo "idd_off_ua = $&idd_off"
alter vsense dc = 0.3
op
let leak = i(vsense)*1e9
echo "leak_off_low_na = $&leak"
alter ven dc = $supply
alter vsense dc = 0.6

* measure the charge per cycle with up 20 ps longer than dn, then equal
echo "running the pulse transients"
tran 1p 11.6n
meas tran q_lead integ i(vsense) from=5.0n to=8.2n
let q_lead_fc = q_lead*1e15
set q_lead = "$&q_lead"
echo "q_20ps_fc = $&q_lead_fc"
alterparam up_width=150p
reset
tran 1p 11.6n
meas tran q_equal integ i(vsense) from=5.0n to=8.2n
let q_equal_fc = q_equal*1e15
echo "q_0ps_fc = $&q_equal_fc"
let pulse_icp = ($q_lead - q_equal)/20e-12*1e6
echo "pulse_icp_ua = $&pulse_icp"
.endc
.end
