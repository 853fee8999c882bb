* bias tuning reference testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ramp the supplies in 1 us, then step vcc by 20 mV at 18 us
vvcc vcc_bench 0 pwl(0 0 1u {vcc} 18u {vcc} 18.01u {vcc+0.02})
vvdd vdd 0 pwl(0 0 1u {vdd})
vsupply vcc_bench vcc 0

* drive en high with vdd, low at 10 us and high again at 12 us
ven en_src 0 pwl(0 0 1u {vdd} 10u {vdd} 10.1u 0 12u 0 12.1u {vdd})
xenbuf en en_src vdd 0 sg13g2_buf_1

* hold the sink pins at vdd - 0.5 V
vpincp ib_cp 0 pwl(0 0 1u {vdd-0.5})
vpinpre ib_pre 0 pwl(0 0 1u {vdd-0.5})
vpinwin ib_win 0 pwl(0 0 1u {vdd-0.5})

* hold ib_tune at 0.9 V, at 1.45 V from 6 to 9 us, then at 0.9 V again
vpintune ib_tune 0 pwl(0 0 1u 0.9 6u 0.9 6.1u 1.45 9u 1.45 9.1u 0.9)

xdut en vb_cml ib_cp ib_pre ib_win ib_tune vcc vdd 0 bias

* load vb_cml with the contract unit
vswitch switch_base 0 pwl(0 0 1u {vcc-0.6})
xunitload vcc_bench unit_load 0 rppd w=1u l=2.068u
xunitswitch unit_load switch_base unit_mid 0 npn13G2 Nx=1
xunittail unit_mid vb_cml unit_e 0 npn13G2 Nx=1
xunitre unit_e 0 0 rppd w=1u l=2.842u

* Wrap the contract fixture, so that its current flows into a pin of its own and the bench
* can compare the two at the same corner.
.subckt tune_fixture vcc ib_tune
* make ib_tune with the bias contract fixture, a steady 1.2 V over the bias block's kind of rppd
vtref tref_top 0 1.2
xtref tref_top tref_sense 0 rppd w=1u l=230u b=0
vtref_sense tref_sense 0 0
ftref vcc ib_tune vtref_sense 1
.ends tune_fixture
xfixture vcc_bench fixture_pin tune_fixture
vfixture fixture_pin 0 0.9

* Integrate by gear, because trap rings from step to step on the pin current while the core
* comes up and blurs the 1% band.
.options method=gear

.control
* Skip the initial solution with uic: every supply starts at 0, as in the bias testbench.
save all @n.xdut.xtunesa.nsg13_hv_pmos[ids] @n.xdut.xtunesb.nsg13_hv_pmos[ids]
+ @n.xdut.xtuneso.nsg13_hv_pmos[ids] @n.xdut.xtunediode.nsg13_hv_pmos[ids]
+ @n.xdut.xtunetail.nsg13_hv_pmos[ids] @n.xdut.xtunesense.nsg13_hv_pmos[ids]
+ @n.xdut.xtunestart.nsg13_hv_pmos[ids]
tran 5n 22u 0 5n uic

* read the current at both pin levels against the fixture
echo "measuring ib_tune"
let fixture = -1
let tune_low = -1
let tune_high = -1
meas tran fixture find i(vfixture) at=5.9u
meas tran tune_low find i(vpintune) at=5.9u
meas tran tune_high find i(vpintune) at=8.9u
let ratio_low = tune_low/fixture
let ratio_high = tune_high/fixture

* read the pin with en low and the step from 20 mV more vcc
let tune_off = 1
let tune_before = -1
let tune_after = -1
meas tran tune_off find i(vpintune) at=11.9u
meas tran tune_before find i(vpintune) at=17.9u
meas tran tune_after find i(vpintune) at=21.9u

* time the start from the supply ramp and from en against the 1% band
let band = abs(i(vpintune)-tune_low)-0.01*tune_low
let ramp_settled = -1
let enable_settled = -1
let enable_edge = -1
meas tran ramp_settled when band=0 cross=last from=0 to=5.9u
meas tran enable_settled when band=0 cross=last from=12u to=17.9u
meas tran enable_edge when v(en)=0.5 rise=1 from=12u
let ramp_peak = -1
let enable_peak = -1
meas tran ramp_peak max i(vpintune) from=1u to=5.9u
meas tran enable_peak max i(vpintune) from=12u to=17.9u

* add up the tuning reference's own vcc current
let tune_vcc = @n.xdut.xtunesa.nsg13_hv_pmos[ids]+@n.xdut.xtunesb.nsg13_hv_pmos[ids]
+ +@n.xdut.xtuneso.nsg13_hv_pmos[ids]+@n.xdut.xtunediode.nsg13_hv_pmos[ids]
+ +@n.xdut.xtunetail.nsg13_hv_pmos[ids]+@n.xdut.xtunesense.nsg13_hv_pmos[ids]
+ +@n.xdut.xtunestart.nsg13_hv_pmos[ids]
let tune_vcc_ua = -1
let ivcc_ua = -1
meas tran tune_vcc_ua find tune_vcc at=5.9u
meas tran ivcc_ua find i(vsupply) at=5.9u

echo "results"
let fixture_ua = fixture*1e6
let ib_tune_ua = tune_low*1e6
let tune_off_na = tune_off*1e9
let supply_step_na = (tune_after-tune_before)*1e9
let startup_us = ramp_settled*1e6
let enable_us = (enable_settled-enable_edge)*1e6
let ramp_overshoot_pct = (ramp_peak/tune_low-1)*100
let enable_overshoot_pct = (enable_peak/tune_before-1)*100
let tune_vcc_ua = tune_vcc_ua*1e6
let ivcc_ua = ivcc_ua*1e6
print fixture_ua ib_tune_ua ratio_low ratio_high tune_off_na supply_step_na startup_us enable_us
+ ramp_overshoot_pct enable_overshoot_pct tune_vcc_ua ivcc_ua
.endc
.end
