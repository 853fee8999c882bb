fbpath testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param dvdd=0

* supply each block from its own source
vvcc vcc 0 {vcc}
vdd_c2c vdd_c2c 0 {vdd+dvdd}
vdd_div vdd_div 0 {vdd+dvdd}
vdd_ref vdd_ref 0 {vdd+dvdd}
vdd_log vdd_log 0 {vdd+dvdd}
vhalf half 0 {(vdd+dvdd)/2}

* make vb_cml with the unit-tail fixture
ibref vcc vb_cml 0.5m
xqref vb_cml vb_cml eref 0 npn13G2 Nx=1
xrref eref 0 0 rppd w=0.5u l=1.54u b=0

* drive 625 MHz cml through 50 ohm
vinp sp 0 pulse({vcc-0.3} {vcc} 0.2n 60p 60p 740p 1.6n)
vinn sn 0 pulse({vcc} {vcc-0.3} 0.2n 60p 60p 740p 1.6n)
rsp sp inp 50
rsn sn inn 50

* drive the 312.5 MHz reference through 50 ohm
vrefp rp 0 pulse(0.45 0.75 0.5n 100p 100p 1.5n 3.2n)
vrefn rn 0 pulse(0.75 0.45 0.5n 100p 100p 1.5n 3.2n)
rrp rp ref_p 50
rrn rn ref_n 50

* release run after 2.5 ns
vrun runa 0 pulse(0 {vdd+dvdd} 2.5n 50p 50p 100n 200n)
xbuf run runa vdd_log 0 sg13g2_buf_1

* feedback and reference paths
xc2c inp inn clk vb_cml vcc vdd_c2c 0 cml2cmos
xdiv clk run fb vdd_div 0 tspc_div2
xref ref_p ref_n ref vdd_ref 0 ref_buffer

* load fb and ref like the detector inputs
cfb fb 0 3f
cref ref 0 3f

.control
set tper = 1.6e-9
let dv = vector(3)
let dv[0] = -0.06
let dv[1] = 0.06
let dv[2] = 0
let dfb = vector(3)
let dref = vector(3)
let i = 0
while i < 3
  let dvnow = dv[i]
  alterparam dvdd = $&dvnow
  reset
  echo "running vdd offset $&dvnow V"
  tran 1p 16n 0 2p

  * time the feedback path from the input crossing before the fb edge
  meas tran tfb when v(fb)=v(half) rise=4
  let tw = tfb - 1.6e-9
  meas tran tin when v(inp)=v(inn) rise=1 td=$&tw
  let dfb[i] = tfb - tin

  * time the reference path the same way
  meas tran trf when v(ref)=v(half) rise=4
  let tw = trf - 3.2e-9
  meas tran trin when v(ref_p)=v(ref_n) rise=1 td=$&tw
  let dref[i] = trf - trin

  * report duty cycles and block currents at nominal vdd
  if i = 2
    meas tran ck_r1 when v(clk)=v(half) rise=6
    meas tran ck_f1 when v(clk)=v(half) fall=6
    meas tran ck_r2 when v(clk)=v(half) rise=7
    meas tran fb_r1 when v(fb)=v(half) rise=4
    meas tran fb_f1 when v(fb)=v(half) fall=4
    meas tran fb_r2 when v(fb)=v(half) rise=5
    meas tran rf_r1 when v(ref)=v(half) rise=3
    meas tran rf_f1 when v(ref)=v(half) fall=3
    meas tran rf_r2 when v(ref)=v(half) rise=4
    meas tran i_c2c_vcc avg i(vvcc) from=6.4n to=16n
    meas tran i_c2c_vdd avg i(vdd_c2c) from=6.4n to=16n
    meas tran i_div avg i(vdd_div) from=6.4n to=16n
    meas tran i_ref avg i(vdd_ref) from=6.4n to=16n
    let ck_duty = (ck_f1 - ck_r1) / (ck_r2 - ck_r1)
    let fb_duty = (fb_f1 - fb_r1) / (fb_r2 - fb_r1)
    let ref_duty = (rf_f1 - rf_r1) / (rf_r2 - rf_r1)
    let fb_period_ns = (fb_r2 - fb_r1) * 1e9
    let cml2cmos_vcc_ma = -i_c2c_vcc * 1e3 - 0.5
    let cml2cmos_vdd_ma = -i_c2c_vdd * 1e3
    let tspc_div2_ma = -i_div * 1e3
    let ref_buffer_ma = -i_ref * 1e3
    meas tran fb_low_in_reset max v(fb) from=0.5n to=2.5n
  end
  let i = i + 1
end

* print the figures
echo "figures"
print ck_duty fb_duty ref_duty fb_period_ns fb_low_in_reset
print cml2cmos_vcc_ma cml2cmos_vdd_ma tspc_div2_ma ref_buffer_ma
let fb_delay_ps = const.dfb[2] * 1e12
let ref_delay_ps = const.dref[2] * 1e12
let fb_sens_ps_per_v = (const.dfb[1] - const.dfb[0]) / 0.12 * 1e12
let ref_sens_ps_per_v = (const.dref[1] - const.dref[0]) / 0.12 * 1e12
let diff_sens_ps_per_v = fb_sens_ps_per_v - ref_sens_ps_per_v
print fb_delay_ps ref_delay_ps
print fb_sens_ps_per_v ref_sens_ps_per_v diff_sens_ps_per_v
.endc
.end
