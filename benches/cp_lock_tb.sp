* charge pump drift in lock
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vstart=0.6
.param edge=30p
.param period=3.2n

* set the supplies and the bias fixture
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vref vref_cp 0 {0.25*vdd}
ibias_sink ibias 0 20u

* drive the enable through the standard buffer
ven en_in 0 {vdd}
xen_buffer en en_in vdd 0 sg13g2_buf_1

* drive the detector with aligned reference and feedback edges through the standard buffer
vref_in ref_in 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vfb_in fb_in 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vrst_in rst_in 0 0
xref_buffer ref ref_in vdd_logic 0 sg13g2_buf_1
xfb_buffer fb fb_in vdd_logic 0 sg13g2_buf_1
xrst_buffer rst rst_in vdd_logic 0 sg13g2_buf_1
xpfd ref fb rst up upb dn dnb vdd_logic 0 pfd

* pump into the real filter, through a 0 V sense source
xpump up upb dn dnb vref_cp ibias en out vdd 0 cp_dual
vmeas out cp 0
xfilter cp c0 vtune 0 loop_filter

* start the filter at vstart
.ic v(cp)={vstart} v(c0)={vstart} v(vtune)={vstart}

.control
* The window holds 32 whole cycles and opens and closes halfway between pulses.
set window_start = 197.6e-9
set window_stop = 300e-9
set cycles = 32
echo "vstart q_cycle_fc q_filter_fc dump_avg_mv dump_min_mv dump_max_mv dump_end_mv vout_end idd_ua"
foreach level 0.3 0.6 0.9
  echo "running 300 ns from $level V"
  alterparam vstart = $level
  reset
  tran 2p 300n 0 10p
  let dump_error = (v(xpump.dump) - v(out))*1e3
  meas tran q_net integ i(vmeas) from=$window_start to=$window_stop
  meas tran c0_first find v(c0) at=$window_start
  meas tran c0_last find v(c0) at=$window_stop
  meas tran cp_first find v(cp) at=$window_start
  meas tran cp_last find v(cp) at=$window_stop
  meas tran dump_avg avg dump_error from=10n to=300n
  meas tran dump_min min dump_error from=10n to=300n
  meas tran dump_max max dump_error from=10n to=300n
  meas tran dump_end avg dump_error from=$window_start to=$window_stop
  meas tran idd avg i(vsupply) from=$window_start to=$window_stop
  let q_cycle = q_net/$cycles*1e15
  let q_filter = (35.9e-12*(c0_last - c0_first) + 1.8e-12*(cp_last - cp_first))/$cycles*1e15
  let idd_ua = -idd*1e6
  echo "$level $&q_cycle $&q_filter $&dump_avg $&dump_min $&dump_max $&dump_end $&cp_last $&idd_ua"
  echo "q_cycle_fc = $&q_cycle"
  echo "dump_end_mv = $&dump_end"
  destroy all
end
.endc
.end
