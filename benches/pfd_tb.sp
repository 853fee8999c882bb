pfd testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param offset=0

* supplies
vdd_pfd vdd 0 {vdd}
vdd_log vdd_log 0 {vdd}
vhalf half 0 {vdd/2}

* drive ref and fb at 312.5 MHz, fb later than ref by the offset
vref ref 0 pulse(0 {vdd} 0.5n 50p 50p 1.55n 3.2n)
vfb fb 0 pulse(0 {vdd} {0.5n+offset} 50p 50p 1.55n 3.2n)

* hold the detector cleared until 2 ns
vrst rsta 0 pulse({vdd} 0 2n 50p 50p 100n 200n)
xbuf rst rsta vdd_log 0 sg13g2_buf_1

xpfd ref fb rst up upb dn dnb vdd 0 pfd

* load each output like a pump switch gate
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.control
let offsets = vector(5)
let offsets[0] = -100e-12
let offsets[1] = -20e-12
let offsets[2] = 0
let offsets[3] = 20e-12
let offsets[4] = 100e-12
let upw = vector(5)
let dnw = vector(5)
let netw = vector(5)
let clrw = vector(5)
let skew_up = vector(5)
let skew_dn = vector(5)
let skew_upb_rise = vector(5)
let pfd_ma = 0
let hold_up_v = 0
let hold_dn_v = 0
let i = 0
while i < 5
  let off = offsets[i]
  alterparam offset = $&off
  reset
  echo "running offset $&off s"
  tran 1p 10n 0 2p

  * check that rst held both outputs low over the first edges
  if i = 0
    meas tran up_in_rst max v(up) from=0.3n to=1.9n
    meas tran dn_in_rst max v(dn) from=0.3n to=1.9n
    let const.hold_up_v = up_in_rst
    let const.hold_dn_v = dn_in_rst
  end

  * time the pulses of the third cycle
  meas tran ur when v(up)=v(half) rise=1 td=6.5n
  meas tran uf when v(up)=v(half) fall=1 td=6.5n
  meas tran dr when v(dn)=v(half) rise=1 td=6.5n
  meas tran df when v(dn)=v(half) fall=1 td=6.5n
  meas tran cf when v(xpfd.rd)=v(half) fall=1 td=6.5n
  meas tran cr when v(xpfd.rd)=v(half) rise=1 td=6.5n
  meas tran ubf when v(upb)=v(half) fall=1 td=6.5n
  meas tran dbf when v(dnb)=v(half) fall=1 td=6.5n
  meas tran ubr when v(upb)=v(half) rise=1 td=6.5n
  meas tran upavg avg v(up) from=6.4n to=9.6n
  meas tran dnavg avg v(dn) from=6.4n to=9.6n
  meas tran ipfd avg i(vdd_pfd) from=6.4n to=9.6n
  let const.upw[i] = (uf - ur) * 1e12
  let const.dnw[i] = (df - dr) * 1e12
  let const.clrw[i] = (cr - cf) * 1e12
  let const.netw[i] = (upavg - dnavg) / v(half)[0] * 0.5 * 3.2e-9 * 1e12
  let const.skew_up[i] = (ubf - ur) * 1e12
  let const.skew_dn[i] = (dbf - dr) * 1e12
  let const.skew_upb_rise[i] = (ubr - uf) * 1e12
  if i = 2
    let const.pfd_ma = -ipfd * 1e3
  end
  let i = i + 1
end

* print the figures
setplot const
echo "figures"
print offsets upw dnw netw
print clrw skew_up skew_dn skew_upb_rise
let reset_width_ps = upw[2]
let rd_low_ps = clrw[2]
let net_zero_ps = netw[2]
let gain_m20_p20 = (netw[3] - netw[1]) / 40
let monotonic = (netw[1] gt netw[0]) & (netw[2] gt netw[1]) & (netw[3] gt netw[2]) & (netw[4] gt netw[3])
print reset_width_ps rd_low_ps net_zero_ps gain_m20_p20 monotonic pfd_ma
print hold_up_v hold_dn_v
.endc
.end
