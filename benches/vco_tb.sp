* vco transient bench
.param vtune_v=0.6 vstep=0.02 force=0
.param band=1
.param bit0='band-2*floor(band/2)'
.param bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)'
.param bit3='floor(band/8)-2*floor(band/16)'
.options method=trap rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* apply supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
vlogic vdd_logic 0 {vdd}
vvcc_bias vcc_bias 0 {vcc}

* make ib_tune with the bias contract fixture, a steady 1.2 V over the bias block's kind of rppd
vtref tref_top 0 1.2
xtref tref_top tref_sense 0 rppd w=1u l=230u b=0
vtref_sense tref_sense 0 0
ftref vcc ib_tune vtref_sense 1

* make vb_cml with the contract fixture
ibref vcc_bias vb_cml 0.5m
xref vb_cml vb_cml ref_emitter vss npn13G2 Nx=1 ; contract unit reference, 0.5 mA
xref_degen ref_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm contract emitter resistor

* drive band bits and enables through buffers
vband0 band0_src vss {vdd*bit0}
vband1 band1_src vss {vdd*bit1}
vband2 band2_src vss {vdd*bit2}
vband3 band3_src vss {vdd*bit3}
vhigh high_src vss {vdd}
vrun run_src vss pwl(0 0 50p 0 100p {vdd})
xbband0 band0 band0_src vdd_logic vss sg13g2_buf_1
xbband1 band1 band1_src vdd_logic vss sg13g2_buf_1
xbband2 band2 band2_src vdd_logic vss sg13g2_buf_1
xbband3 band3 band3_src vdd_logic vss sg13g2_buf_1
xben en high_src vdd_logic vss sg13g2_buf_1
xbrun run run_src vdd_logic vss sg13g2_buf_1

* Feed vtune through the loop filter from a source on its pump node, or force the port
* directly for the capacitance run. vsense reads the port current.
vpump cp vss {vtune_v}
xfilter cp c0 vtune_filter vss loop_filter
vforce vtune_force vss pulse({vtune_v} {vtune_v+vstep} 2n 100p 100p 1 2)
rselect_filter vtune_filter vtune_port {force ? 1g : 1m}
rselect_force vtune_force vtune_port {force ? 1m : 1g}
vsense vtune_port vtune 0

* place the oscillator, its coil and its loads
xvco outp outn vtune band0 band1 band2 band3 en vb_cml ib_tune vcc vdd vss vco
cw_route_p outp vss 15f ; routes outside the core, as in pll_analog
cw_route_n outn vss 15f ; mirror
xcoil outp outn vcc coil
xfront outp outn d2_p d2_n run en vb_cml vcc vdd vss div_front
xout outp outn clk_p clk_n en vb_cml vcc vdd vss out_buffer
cload_p clk_p vss 150f
cload_n clk_n vss 150f

* kick the tank with about its final energy
.ic v(outp)={vcc+0.027} v(outn)={vcc-0.027}

.control
set numdgt=10

* run through the loop filter
tran 2p 3n 0 2p
meas tran edge_first when v(outp)=v(outn) rise=1 td=1n
meas tran edge_last when v(outp)=v(outn) rise=11 td=1n
let freq_hz = 10/(edge_last-edge_first)
print freq_hz
let swing = v(outp)-v(outn)
meas tran swing_max max swing from=1n to=3n
meas tran swing_min min swing from=1n to=3n
let amplitude_vpp = swing_max-swing_min
print amplitude_vpp
meas tran ivcc_avg avg i(vvcc) from=edge_first to=edge_last
let ivcc_ma = -ivcc_avg*1e3
print ivcc_ma

* read the 2f0 ripple at the vtune port and at the varactor channels
meas tran vtune_max max v(vtune) from=edge_first to=edge_last
meas tran vtune_min min v(vtune) from=edge_first to=edge_last
let ripple_port_mvpp = (vtune_max-vtune_min)*1e3
meas tran channel_max max v(xvco.tune_var) from=edge_first to=edge_last
meas tran channel_min min v(xvco.tune_var) from=edge_first to=edge_last
let ripple_channel_mvpp = (channel_max-channel_min)*1e3
print ripple_port_mvpp ripple_channel_mvpp

* measure collector-emitter peaks
let vce_core_p = v(outp)-v(xvco.tail)
let vce_core_n = v(outn)-v(xvco.tail)
let vce_tail_run = v(xvco.tail)-v(xvco.tail_emitter)
meas tran vce_p max vce_core_p from=1n to=3n
meas tran vce_n max vce_core_n from=1n to=3n
meas tran vce_tail max vce_tail_run from=1n to=3n
let vce_max = vecmax(vce_p)
if vce_n > vce_max
  let vce_max = vce_n
end
if vce_tail > vce_max
  let vce_max = vce_tail
end
print vce_max

* read every varactor gate's peak to vss and to its channel, and the open bank switches' peak
let thin_gate_bulk = 0
let thin_gate_tune = 0
foreach group lo mid hi top
  let group_bulk = 0
  let group_tune = 0
  foreach side p n
    let gate_peak = -1
    let channel_peak = -1
    let gate_channel = v(xvco.var_{$group}_{$side})-v(xvco.tune_var)
    meas tran gate_peak max v(xvco.var_{$group}_{$side}) from=1n to=3n
    meas tran channel_peak max gate_channel from=1n to=3n
    if gate_peak > group_bulk
      let group_bulk = gate_peak
    end
    if channel_peak > group_tune
      let group_tune = channel_peak
    end
  end
  let gate_{$group}_bulk = group_bulk
  let gate_{$group}_tune = group_tune
  print gate_{$group}_bulk gate_{$group}_tune
  if group_bulk > thin_gate_bulk
    let thin_gate_bulk = group_bulk
  end
  if group_tune > thin_gate_tune
    let thin_gate_tune = group_tune
  end
end
let thin_bank_off = -10
foreach bit 0 1 2 3
  foreach side p n
    let bank_gate = v(xvco.bank{$bit}_{$side})-v(xvco.gate{$bit})
    let bank_peak = -10
    meas tran bank_peak max bank_gate from=1n to=3n
    if bank_peak > thin_bank_off
      let thin_bank_off = bank_peak
    end
  end
end
print thin_gate_bulk thin_gate_tune thin_bank_off

* step the forced port by vstep and integrate its current over whole tank cycles
alterparam force=1
reset
tran 2p 32n 0 2p
let charge = integ(i(vsense))
meas tran cycle_before when v(outp)=v(outn) rise=1 td=1.8n
meas tran cycle_early when v(outp)=v(outn) rise=1 td=5n
meas tran cycle_late when v(outp)=v(outn) rise=1 td=31n
meas tran charge_before find charge at=cycle_before
meas tran charge_early find charge at=cycle_early
meas tran charge_late find charge at=cycle_late
meas tran port_before find v(vtune) at=cycle_before
meas tran port_late find v(vtune) at=cycle_late
let port_3ns_ff = (charge_early-charge_before)/(port_late-port_before)*1e15
let port_29ns_ff = (charge_late-charge_before)/(port_late-port_before)*1e15
print port_3ns_ff port_29ns_ff
.endc

.end
