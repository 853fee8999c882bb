* ladder testbench
* put 20 mV peak-to-peak ripple at 10 MHz on vdd
vvdd vdd 0 dc {vdd} ac 1 sin({vdd} 10m 10meg)

xdut vref_cp vth_wlo vth_zlo vth_zhi vth_whi vp_lo vp_mid vp_hi vdd 0 ladder

.control
* measure the taps at DC
echo "measuring taps"
op
let vref_cp_v = v(vref_cp)
let vth_wlo_v = v(vth_wlo)
let vth_zlo_v = v(vth_zlo)
let vth_zhi_v = v(vth_zhi)
let vth_whi_v = v(vth_whi)
let vp_lo_v = v(vp_lo)
let vp_mid_v = v(vp_mid)
let vp_hi_v = v(vp_hi)
let ivdd_ua = -i(vvdd)*1e6
print vref_cp_v vth_wlo_v vth_zlo_v vth_zhi_v vth_whi_v vp_lo_v vp_mid_v vp_hi_v ivdd_ua

* find the filter corner from vdd to vp_mid
echo "measuring ripple"
ac dec 20 1k 100meg
meas ac mid_gain_dc_db find vdb(vp_mid) at=1k
let corner_level = mid_gain_dc_db-3
meas ac corner_khz when vdb(vp_mid)=$&corner_level fall=1
let corner_khz = corner_khz/1e3
meas ac mid_gain_1meg_db find vdb(vp_mid) at=1meg
meas ac mid_gain_10meg_db find vdb(vp_mid) at=10meg
print corner_khz

* measure the ripple once the filters have settled
* The sine starts at 0 and kicks each filter, so the first 5 us are skipped.
tran 1n 6u 0 1n
meas tran vref_cp_max max v(vref_cp) from=5u to=6u
meas tran vref_cp_min min v(vref_cp) from=5u to=6u
meas tran vth_wlo_max max v(vth_wlo) from=5u to=6u
meas tran vth_wlo_min min v(vth_wlo) from=5u to=6u
meas tran vth_zlo_max max v(vth_zlo) from=5u to=6u
meas tran vth_zlo_min min v(vth_zlo) from=5u to=6u
meas tran vth_zhi_max max v(vth_zhi) from=5u to=6u
meas tran vth_zhi_min min v(vth_zhi) from=5u to=6u
meas tran vth_whi_max max v(vth_whi) from=5u to=6u
meas tran vth_whi_min min v(vth_whi) from=5u to=6u
meas tran vp_lo_max max v(vp_lo) from=5u to=6u
meas tran vp_lo_min min v(vp_lo) from=5u to=6u
meas tran vp_mid_max max v(vp_mid) from=5u to=6u
meas tran vp_mid_min min v(vp_mid) from=5u to=6u
meas tran vp_hi_max max v(vp_hi) from=5u to=6u
meas tran vp_hi_min min v(vp_hi) from=5u to=6u
meas tran vdd_max max v(vdd) from=5u to=6u
meas tran vdd_min min v(vdd) from=5u to=6u
let vdd_ripple_mv = (vdd_max-vdd_min)*1e3
let vref_cp_ripple_uv = (vref_cp_max-vref_cp_min)*1e6
let vth_wlo_ripple_uv = (vth_wlo_max-vth_wlo_min)*1e6
let vth_zlo_ripple_uv = (vth_zlo_max-vth_zlo_min)*1e6
let vth_zhi_ripple_uv = (vth_zhi_max-vth_zhi_min)*1e6
let vth_whi_ripple_uv = (vth_whi_max-vth_whi_min)*1e6
let vp_lo_ripple_uv = (vp_lo_max-vp_lo_min)*1e6
let vp_mid_ripple_uv = (vp_mid_max-vp_mid_min)*1e6
let vp_hi_ripple_uv = (vp_hi_max-vp_hi_min)*1e6
echo "results"
print vdd_ripple_mv vref_cp_ripple_uv vth_wlo_ripple_uv vth_zlo_ripple_uv vth_zhi_ripple_uv vth_whi_ripple_uv vp_lo_ripple_uv vp_mid_ripple_uv vp_hi_ripple_uv
.endc
.end
