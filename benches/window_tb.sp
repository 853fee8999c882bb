* vtune_window testbench
.option method=trap

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iwin ibias vss 10u

* set the thresholds at the ladder taps, which scale with vdd
vwlo vth_wlo vss {0.33*vdd/1.2}
vzlo vth_zlo vss {0.50*vdd/1.2}
vzhi vth_zhi vss {0.70*vdd/1.2}
vwhi vth_whi vss {0.85*vdd/1.2}
.csparam half={vdd/2}
.csparam wlo={0.33*vdd/1.2}
.csparam zlo={0.50*vdd/1.2}
.csparam zhi={0.70*vdd/1.2}
.csparam whi={0.85*vdd/1.2}

* ramp vtune at 2 mV/us through 10 kohm and 2 pF, so kickback shows on vtune
vramp ramp vss pwl(0 0.2 10u 0.2 410u 1.0 420u 1.0 820u 0.2)
rsrc ramp vtune 10k
ctune vtune vss 2p

xdut vtune vth_wlo vth_zlo vth_zhi vth_whi ibias vt_lo vt_hi zone_lo zone_hi vdd vss vtune_window

* load each output with a flop input
cvtlo vt_lo vss 3f
cvthi vt_hi vss 3f
czlo zone_lo vss 3f
czhi zone_hi vss 3f

.control
echo "window_tb: ramping vtune 0.2 to 1.0 V and back"
tran 20n 820u 0 50n
meas tran whi_up find v(vtune) when v(vt_hi)=$&half rise=1
meas tran whi_down find v(vtune) when v(vt_hi)=$&half fall=1
meas tran zhi_up find v(vtune) when v(zone_hi)=$&half rise=1
meas tran zhi_down find v(vtune) when v(zone_hi)=$&half fall=1
meas tran zlo_up find v(vtune) when v(zone_lo)=$&half fall=1
meas tran zlo_down find v(vtune) when v(zone_lo)=$&half rise=1
meas tran wlo_up find v(vtune) when v(vt_lo)=$&half fall=1
meas tran wlo_down find v(vtune) when v(vt_lo)=$&half rise=1
meas tran idd_avg avg i(vsup) from=2u to=9u
let disturb = v(vtune) - v(ramp)
meas tran disturb_max max disturb from=10u to=820u
meas tran disturb_min min disturb from=10u to=820u

echo "window_tb: trip points, hysteresis and offset from the applied threshold"
let whi_hyst_mv = (whi_up - whi_down)*1000
let zhi_hyst_mv = (zhi_up - zhi_down)*1000
let zlo_hyst_mv = (zlo_up - zlo_down)*1000
let wlo_hyst_mv = (wlo_up - wlo_down)*1000
let whi_offset_mv = ((whi_up + whi_down)/2 - whi)*1000
let zhi_offset_mv = ((zhi_up + zhi_down)/2 - zhi)*1000
let zlo_offset_mv = ((zlo_up + zlo_down)/2 - zlo)*1000
let wlo_offset_mv = ((wlo_up + wlo_down)/2 - wlo)*1000
let idd_ua = -idd_avg*1e6
let disturb_pp_uv = (disturb_max - disturb_min)*1e6
print whi_hyst_mv zhi_hyst_mv zlo_hyst_mv wlo_hyst_mv
print whi_offset_mv zhi_offset_mv zlo_offset_mv wlo_offset_mv
print idd_ua disturb_pp_uv
.endc
.end
