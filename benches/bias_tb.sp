* bias testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ramp the supplies in 1 us and read the block's vcc current on its own pin
vvcc vcc_bench 0 pwl(0 0 1u {vcc})
vvdd vdd 0 pwl(0 0 1u {vdd})
vsupply vcc_bench vcc 0

* drive en high with vdd, low at 8 us and high again at 10 us
ven en_src 0 pwl(0 0 1u {vdd} 8u {vdd} 8.1u 0 10u 0 10.1u {vdd})
xenbuf en en_src vdd 0 sg13g2_buf_1

* hold the sink pins at vdd - 0.5 V
vpincp ib_cp 0 pwl(0 0 1u {vdd-0.5})
vpinpre ib_pre 0 pwl(0 0 1u {vdd-0.5})
vpinwin ib_win 0 pwl(0 0 1u {vdd-0.5})

xdut en vb_cml ib_cp ib_pre ib_win ib_tune vcc vdd 0 bias
xtune_load ib_tune 0 0 rppd w=1u l=240u b=0 ; loads ib_tune as the vco's tap string does

* load vb_cml with the contract unit, its switching transistor and 600 ohm load
* The switching transistor keeps the tail Vce near 0.7 V, as in a CML stage, and away from BVceo.
vswitch switch_base 0 pwl(0 0 1u {vcc-0.6})
xunitload vcc_bench unit_load 0 rppd w=1u l=2.068u
xunitswitch unit_load switch_base unit_mid 0 npn13G2 Nx=1
vunit unit_mid unit_col 0
xunittail unit_col vb_cml unit_e 0 npn13G2 Nx=1
xunitre unit_e 0 0 rppd w=1u l=2.842u

* add the other 14 tails of the loop
vtailcol tail_col 0 pwl(0 0 1u {vcc-1.3})
xtails1 tail_col vb_cml tail_e1 0 npn13G2 Nx=7
xtailre1 tail_e1 0 0 rppd w=7u l=2.842u
xtails2 tail_col vb_cml tail_e2 0 npn13G2 Nx=7
xtailre2 tail_e2 0 0 rppd w=7u l=2.842u

* step 20 uA of base current at 5 us, as when a block enables its tails
istep vb_cml 0 pulse(0 20u 5u 10n 10n 1.5u 20u)

.control
* power up, step the load and toggle en
* Skip the initial solution with uic: every supply starts at 0, and the all-zero
* solution trips a singular-matrix warning in the kit resistor model.
tran 5n 14u 0 5n uic

* measure after power-up, with en low and after en rises
echo "measuring power-up"
meas tran vb_before find v(vb_cml) at=4.99u
meas tran vb_dip min v(vb_cml) from=5u to=6u
meas tran vb_peak max v(vb_cml) from=6.5u to=7.5u
meas tran vb_cml_v find v(vb_cml) at=7.5u
meas tran unit_tail_ua find i(vunit) at=7.5u
let load_drop = v(vcc_bench)-v(unit_load)
meas tran unit_drop find load_drop at=7.5u
meas tran ib_cp_ua find i(vpincp) at=7.5u
meas tran ib_pre_ua find i(vpinpre) at=7.5u
meas tran ib_win_ua find i(vpinwin) at=7.5u
meas tran ivcc_ua find i(vsupply) at=7.5u
meas tran ib_tune_v find v(ib_tune) at=7.5u
let reference_drop = v(vcc)-v(xdut.vref_top)
meas tran reference_drop find reference_drop at=7.5u
let replica_drop = v(vcc)-v(xdut.sense)
meas tran replica_drop find replica_drop at=7.5u
let follower_vce = v(vcc)-v(vb_cml)
meas tran follower_vce_on max follower_vce from=2u to=7.5u
let replica_vce = v(xdut.rep_mid)-v(xdut.rep_e)
meas tran replica_vce_on max replica_vce from=2u to=7.5u
meas tran replica_vce_peak max replica_vce from=0 to=14u
meas tran ivcc_off_ua find i(vsupply) at=9.9u
meas tran vb_cml_off find v(vb_cml) at=9.9u
meas tran unit_tail_ua_again find i(vunit) at=13.9u
let target = 0.98*unit_tail_ua
meas tran up_time when i(vunit)=$&target rise=1
meas tran en_time when i(vunit)=$&target rise=1 td=10u
let unit_tail_ua = unit_tail_ua*1e6
let unit_tail_ua_again = unit_tail_ua_again*1e6
let unit_drop_mv = unit_drop*1e3
let reference_drop_mv = reference_drop*1e3
let replica_drop_mv = replica_drop*1e3
let ib_cp_ua = -ib_cp_ua*1e6
let ib_pre_ua = -ib_pre_ua*1e6
let ib_win_ua = -ib_win_ua*1e6
let ivcc_ua = ivcc_ua*1e6
let ivcc_off_ua = ivcc_off_ua*1e6
let step_dip_mv = (vb_before-vb_dip)*1e3
let release_peak_mv = (vb_peak-vb_before)*1e3
let startup_us = (up_time-1u)*1e6
let enable_us = (en_time-10u)*1e6
echo "results"
print vb_cml_v unit_tail_ua unit_drop_mv reference_drop_mv replica_drop_mv follower_vce_on replica_vce_on replica_vce_peak ib_cp_ua ib_pre_ua ib_win_ua ib_tune_v ivcc_ua ivcc_off_ua vb_cml_off unit_tail_ua_again step_dip_mv release_peak_mv startup_us enable_us
.endc
.end
