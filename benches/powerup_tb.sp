tauwake power-up from zero supplies
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/divider.sp
.param t_ramp=1u t_check=3u t_end=4u

* ramp both supplies from zero
vcc vcc 0 pwl(0 0 {t_ramp} {vcc})
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})

* hold the reference still at its crossing levels, through 50 ohm
vrefp ref_p_src 0 pwl(0 0 {t_ramp} {0.375*vdd})
vrefn ref_n_src 0 pwl(0 0 {t_ramp} {0.625*vdd})
rrefp ref_p_src ref_p 50
rrefn ref_n_src ref_n 50

* drive every enable high from kit buffers on the ramping rail
* The dividers stay in reset, as at the start of every loop run, so the slave tails are
* held off and the chain can't run free on its static clock.
vlow low_src 0 0
xben en vdd vdd 0 sg13g2_buf_1
xbcp en_cp vdd vdd 0 sg13g2_buf_1
xbrst pfd_rst vdd vdd 0 sg13g2_buf_1
xbpre preset vdd vdd 0 sg13g2_buf_1
xblvl0 lvl0 vdd vdd 0 sg13g2_buf_1
xblvl1 lvl1 low_src vdd 0 sg13g2_buf_1
xbrun run low_src vdd 0 sg13g2_buf_1
xbband0 band0 low_src vdd 0 sg13g2_buf_1
xbband1 band1 low_src vdd 0 sg13g2_buf_1
xbband2 band2 low_src vdd 0 sg13g2_buf_1
xbband3 band3 vdd vdd 0 sg13g2_buf_1

* bias and references
xbias en vb_cml ib_cp ib_pre ib_win ib_tune vcc vdd 0 bias
xtune_load ib_tune 0 0 rppd w=1u l=240u b=0 ; stands in for the vco's tap string
xladder vref_cp vth_wlo vth_zlo vth_zhi vth_whi vp_lo vp_mid vp_hi vdd 0 ladder

* oscillator on the coil's winding resistance
* The coil's inductance is left out so the tank stays at dc and the run needs no 10 GHz steps.
xvco outp outn vtune band0 band1 band2 band3 en vb_cml vcc vdd 0 vco
rcoil_p outp vcc 1.55
rcoil_n outn vcc 1.55

* feedback and reference paths
xdiv outp outn fb run en vb_cml vcc vdd 0 divider
xref ref_p ref_n ref vdd 0 ref_buffer

* detector, pump and filter, each vdd-side sink read on its own pin
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
vsense_cp ib_cp_pin ib_cp 0
xcp up upb dn dnb vref_cp ib_cp_pin en_cp cp vdd 0 cp_dual
xfilter cp c0 vtune 0 loop_filter
vsense_pre ib_pre_pin ib_pre 0
xpreset preset lvl0 lvl1 vp_lo vp_mid vp_hi c0 cp ib_pre_pin vdd 0 vtune_preset
vsense_win ib_win_pin ib_win 0
xwindow vtune vth_wlo vth_zlo vth_zhi vth_whi ib_win_pin vt_lo vt_hi zone_lo zone_hi vdd 0
+ vtune_window

* output into the serializer clock input
xout outp outn clk_p clk_n en vb_cml vcc vdd 0 out_buffer
cload_p clk_p 0 150f
cload_n clk_n 0 150f

.csparam t_check={t_check}
.csparam t_end={t_end}
.options method=trap

.control
* Keep the step at 2 ns or less. The gated tails snap on as vb_cml passes a PMOS threshold,
* and a 10 ns step lets the output tail's self-heating node run away.
echo "ramping the supplies"
tran 1n $&t_end 0 2n uic

* time the core and vb_cml against their final levels
let core_final = i(vsense_cp)[length(i(vsense_cp))-1]
let core_half = 0.5*core_final
let vb_final = v(vb_cml)[length(v(vb_cml))-1]
let vb_near = 0.98*vb_final
let core_time = -1
let vb_time = -1
meas tran core_time when i(vsense_cp)=core_half rise=1
meas tran vb_time when v(vb_cml)=vb_near rise=1

* read every vb_cml tail by its emitter drop, which is about 0.16 vcc on each one
echo "checking the tails"
let settled = 0
let tails = 0
let worst_share = 1
let unit_drop = 0.16*v(vcc)[length(v(vcc))-1]
foreach node xvco.tail_emitter xdiv.xfront.ed xdiv.xfront.ebt xdiv.xfront.etm xdiv.xdiv4.es1 xdiv.xdiv4.es2 xdiv.xdiv4.etm xdiv.xdiv8.es1 xdiv.xdiv8.es2 xdiv.xdiv8.etm xdiv.xdiv16.es1 xdiv.xdiv16.es2 xdiv.xdiv16.etm xdiv.xconv.tp xdiv.xconv.tn xout.ed xout.eet
  let level_check = -1
  let level_end = -1
  meas tran level_check find v($node) at=$&t_check
  meas tran level_end find v($node) at=$&t_end
  let share = level_check/level_end
  let ratio = level_end/unit_drop
  let ok = abs(share-1) le 0.02 and ratio ge 0.75 and ratio le 1.35
  let settled = settled + ok
  let tails = tails + 1
  if abs(share-1) gt abs(worst_share-1)
    let worst_share = share
  end
  echo "tail $node share $&share drop_ratio $&ratio settled $&ok"
end

* read the vdd-side sinks against their design currents
let index = 0
foreach sink cp pre win
  let level_check = -1
  let level_end = -1
  meas tran level_check find i(vsense_$sink) at=$&t_check
  meas tran level_end find i(vsense_$sink) at=$&t_end
  let share = level_check/level_end
  let design = 10e-6 + 10e-6*(index eq 0)
  let index = index + 1
  let ratio = level_end/design
  let ok = abs(share-1) le 0.02 and ratio ge 0.5 and ratio le 2
  let settled = settled + ok
  let tails = tails + 1
  if abs(share-1) gt abs(worst_share-1)
    let worst_share = share
  end
  echo "sink ib_$sink share $&share current_ratio $&ratio settled $&ok"
end

echo "results"
let tails_total = tails
let tails_settled = settled
let core_up_us = core_time*1e6
let vb_cml_up_us = vb_time*1e6
print tails_total tails_settled worst_share core_up_us vb_cml_up_us
.endc
.end
