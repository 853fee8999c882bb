* bias tuning reference noise
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, vcc with the ac input that .noise needs
vvcc vcc 0 dc {vcc} ac 1
vvdd vdd 0 {vdd}
xenbuf en vdd vdd 0 sg13g2_buf_1

* hold the sink pins at vdd - 0.5 V and ib_tune in the middle of its range
vpincp ib_cp 0 {vdd-0.5}
vpinpre ib_pre 0 {vdd-0.5}
vpinwin ib_win 0 {vdd-0.5}
vpintune ib_tune 0 1.2
htune tune_sense 0 vpintune 1

xdut en vb_cml ib_cp ib_pre ib_win ib_tune vcc vdd 0 bias

* load vb_cml with the contract unit
vswitch switch_base 0 {vcc-0.6}
xunitload vcc unit_load 0 rppd w=1u l=2.068u
xunitswitch unit_load switch_base unit_mid 0 npn13G2 Nx=1
xunittail unit_mid vb_cml unit_e 0 npn13G2 Nx=1
xunitre unit_e 0 0 rppd w=1u l=2.842u

.control
* read the output current noise, 10 points a decade from 1 kHz
echo "running .noise"
noise v(tune_sense) vvcc dec 10 1k 100meg 1
setplot noise1
let f = frequency
let noise_1k = onoise_spectrum[0]
let noise_100k = onoise_spectrum[20]
let noise_10m = onoise_spectrum[40]
let check_100k = f[20]
let check_10m = f[40]
echo "results"
let noise_1k_pa = noise_1k*1e12
let noise_100k_pa = noise_100k*1e12
let noise_10m_pa = noise_10m*1e12
print check_100k check_10m noise_1k_pa noise_100k_pa noise_10m_pa

* confirm that the operating point has the core running
echo "checking the operating point"
op
let ib_tune_ua = i(vpintune)*1e6
print ib_tune_ua
.endc
.end
