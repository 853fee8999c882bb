* bias enable step
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_en=2u t_stop=12u

* ramp the supplies in 1 us with en low
vvcc vcc_bench 0 pwl(0 0 1u {vcc})
vvdd vdd 0 pwl(0 0 1u {vdd})
vsupply vcc_bench vcc 0

* raise en through a kit buffer at t_en
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vdd})
xenbuf en en_src vdd 0 sg13g2_buf_1

* hold the sink pins at vdd - 0.5 V
vpincp ib_cp 0 pwl(0 0 1u {vdd-0.5})
vpinpre ib_pre 0 pwl(0 0 1u {vdd-0.5})
vpinwin ib_win 0 pwl(0 0 1u {vdd-0.5})

xdut en vb_cml ib_cp ib_pre ib_win tune_out vcc vdd 0 bias

* load vb_cml with the contract unit
vswitch switch_base 0 pwl(0 0 1u {vcc-0.6})
xunitload vcc_bench unit_load 0 rppd w=1u l=2.068u
xunitswitch unit_load switch_base unit_mid 0 npn13G2 Nx=1
vunit unit_mid unit_col 0
xunittail unit_col vb_cml unit_e 0 npn13G2 Nx=1
xunitre unit_e 0 0 rppd w=1u l=2.842u

* add the converter, whose two follower tails are the only ones on vb_cml that en does not gate
* The divider's last stage is off while the bias comes up, so its outputs, the converter's
* inputs, sit at vcc on their loads. The gated tails' pass switches add only a few fF.
xconv vcc_bench vcc_bench conv_out vb_cml vcc_bench vdd 0 cml2cmos

* feed ib_tune into the oscillator's own tap string, oscillator off in band 7
* The coil's inductance is left out, as in the vco wake testbench. With the core off the tank
* carries no current, and the winding resistance keeps both outputs at vcc.
vsensetune tune_out ib_tune 0
vband_high band_high_src 0 pwl(0 0 1u {vdd})
vband_low band_low_src 0 0
vvco_en vco_en_src 0 0
xbband0 band0 band_high_src vdd 0 sg13g2_buf_1
xbband1 band1 band_high_src vdd 0 sg13g2_buf_1
xbband2 band2 band_high_src vdd 0 sg13g2_buf_1
xbband3 band3 band_low_src vdd 0 sg13g2_buf_1
xbvco_en vco_en vco_en_src vdd 0 sg13g2_buf_1
vtune vtune 0 pwl(0 0 1u 0.6)
xvco outp outn vtune band0 band1 band2 band3 vco_en vb_cml ib_tune vcc_bench vdd 0 vco
rcoil_p outp vcc_bench 1.55
rcoil_n outn vcc_bench 1.55

* Integrate by gear, because trap rings from step to step on the pin currents held by sources
* and on the 1 pF taps while the tuning reference comes up, which blurs the 2% band.
.options method=gear

.csparam t_en={t_en}
.csparam t_stop={t_stop}
.csparam en_half={vdd/2}
.control
* Skip the initial solution with uic: every supply starts at 0, as in the other bias testbenches.
set failed = 0
tran 5n $&t_stop 0 5n uic

* find the en edge
let edge = -1
meas tran edge when v(en)=$&en_half rise=1
if edge < 0
  echo "error: no en edge"
  quit 1
end
set edge = "$&edge"
let late = t_stop - 2u
set late = "$&late"
let rest = t_en - 0.1u
set rest = "$&rest"

* name every current into or out of the block
let unit = i(vunit)
let conv = v(xconv.tp)/8e3
let cp = -i(vpincp)
let pre = -i(vpinpre)
let win = -i(vpinwin)
let tune = i(vsensetune)

* time each current into 2% of its final value, and check that the run has reached it
let bias_settle_ns = 0
foreach name unit conv cp pre win tune
  let trace = $name
  let final = trace[length(trace)-1]
  let early = 0
  let settled = -1
  let peak = -1
  meas tran early find trace at=$late
  let band = abs(trace-final)-0.02*abs(final)
  meas tran settled when band=0 cross=last from=$edge
  meas tran peak max trace from=$edge
  if settled < 0
    echo "error: $name never came within 2% after en"
    set failed = 1
  end
  if peak < 0
    echo "error: no peak of $name"
    set failed = 1
  end
  if abs(early/final-1) > 0.005
    echo "error: $name still moves over the last 2 us, by $&early against $&final"
    set failed = 1
  end
  let final_ua = final*1e6
  let settle_ns = (settled-edge)*1e9
  let overshoot_pct = (peak/final-1)*100
  if settle_ns > bias_settle_ns
    let bias_settle_ns = settle_ns
  end
  echo "{$name}_ua = $&final_ua"
  echo "{$name}_settle_ns = $&settle_ns"
  echo "{$name}_overshoot_pct = $&overshoot_pct"
end

* time every tap into 2 mV of its final level
let tune_lo = v(xvco.tune_lo)
let bias_off = v(xvco.bias_off)
let tune_mid = v(xvco.tune_mid)
let tune_hi = v(xvco.tune_hi)
let bias_on = v(xvco.bias_on)
let tune_top = v(ib_tune)
let taps_settle_ns = 0
foreach name tune_lo bias_off tune_mid tune_hi bias_on tune_top
  let trace = $name
  let final = trace[length(trace)-1]
  let settled = -1
  let band = abs(trace-final)-2e-3
  meas tran settled when band=0 cross=last from=$edge
  if settled < 0
    echo "error: tap $name never came within 2 mV after en"
    set failed = 1
  end
  let settle_ns = (settled-edge)*1e9
  if settle_ns > taps_settle_ns
    let taps_settle_ns = settle_ns
  end
  echo "tap_{$name}_v = $&final"
  echo "tap_{$name}_settle_ns = $&settle_ns"
end

* read the block's vcc current with en low and high
let ivcc_off = 1
let ivcc_on = -1
meas tran ivcc_off find i(vsupply) at=$rest
meas tran ivcc_on find i(vsupply) at=$&t_stop
if ivcc_off > 0.5 | ivcc_on < 0
  echo "error: no vcc current"
  set failed = 1
end
let ivcc_off_na = ivcc_off*1e9
let ivcc_on_ua = ivcc_on*1e6
let vb_cml_v = v(vb_cml)[length(time)-1]

echo "results"
print bias_settle_ns taps_settle_ns vb_cml_v ivcc_off_na ivcc_on_ua
if $failed = 1
  quit 1
end
.endc
.end
