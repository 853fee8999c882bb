* vco bias wake from standby
* The coil's inductance is left out, so the tank stays at dc and the run can take nanosecond steps.
* It times the vco's bias nodes after en rises from a standby long enough to empty the switched ones.
.param vtune_v=0.404 t_wake=20n t_end=1.5u
.options method=gear
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* apply supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
vlogic vdd_logic 0 {vdd}

* make ib_tune with the bias contract fixture, a steady 1.2 V over the bias block's kind of rppd
vtref tref_top 0 1.2
xtref tref_top tref_sense 0 rppd w=1u l=230u b=0
vtref_sense tref_sense 0 0
ftref vcc ib_tune vtref_sense 1

* make vb_cml with the contract fixture, from its own rail so vvcc reads the vco alone
vvcc_bias vcc_bias 0 {vcc}
ibref vcc_bias vb_cml 0.5m
xref vb_cml vb_cml ref_emitter vss npn13G2 Nx=1 ; contract unit reference, 0.5 mA
xref_degen ref_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm contract emitter resistor

* band 7 and the enable through kit buffers, parked until t_wake
vband0 band0_src vss {vdd}
vband3 band3_src vss 0
ven en_src vss pwl(0 0 {t_wake} 0 {t_wake+50p} {vdd})
xbband0 band0 band0_src vdd_logic vss sg13g2_buf_1
xbband1 band1 band0_src vdd_logic vss sg13g2_buf_1
xbband2 band2 band0_src vdd_logic vss sg13g2_buf_1
xbband3 band3 band3_src vdd_logic vss sg13g2_buf_1
xben en en_src vdd_logic vss sg13g2_buf_1

* hold vtune at the preset level and the tank on its winding resistance
vtune vtune vss {vtune_v}
xvco outp outn vtune band0 band1 band2 band3 en vb_cml ib_tune vcc vdd vss vco
rcoil_p outp vcc 1.55
rcoil_n outn vcc 1.55

.csparam t_wake={t_wake}
.csparam t_end={t_end}
.control
tran 1n $&t_end 0 1n

* time each node until it stays within 1 mV of its final level, the taps first
let worst = 0
let count = 0
foreach node xvco.tune_lo xvco.bias_off xvco.tune_mid xvco.tune_hi xvco.bias_on ib_tune xvco.core_bias xvco.tail_base
  let trace = v($node)
  let final = trace[length(trace)-1]
  let start = -1
  meas tran start find v($node) at=$&t_wake
  let index = length(trace)-1
  while index gt 0
    if abs(trace[index]-final) gt 1e-3
      break
    end
    let index = index - 1
  end
  let settle_ns = (time[index] - t_wake)*1e9
  if settle_ns lt 0
    let settle_ns = 0
  end
  if settle_ns gt worst
    let worst = settle_ns
  end
  echo "node $node from $&start V to $&final V, within 1 mV after $&settle_ns ns"
  let count = count + 1
  if count eq 6
    let taps_settle_ns = worst
  end
end
let bias_settle_ns = worst
print taps_settle_ns bias_settle_ns

* read the standby current from vcc just before the wake, and the tap string's share
meas tran ivcc_standby avg i(vvcc) from=1n to=$&t_wake
let ivcc_standby_ua = -ivcc_standby*1e6
meas tran string_standby avg i(vtref_sense) from=1n to=$&t_wake
let string_standby_ua = string_standby*1e6
print ivcc_standby_ua string_standby_ua
.endc
.end
