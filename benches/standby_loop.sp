tauwake standby and wake, every analog block on transistors
.param t_ref=6n t_stop=40n t_max=3p t_hold=39n v_start=0.6 b0=0 b1=0 b2=0 b3=0 pump_on=1
.include $ROOT/benches/standby_harness.sp

* logic controls

* run start
.options method=trap
.tran {t_max} {t_stop} 0 {t_max}
.csparam t_hold={t_hold}

* Stop at t_hold and write every node's voltage, so that the next part of the sequence can start
* from this one's end.
.control
save v(xpll.outp) v(xpll.outn) v(ref) v(fb) v(vtune) v(xpll.cp) v(xpll.c0) v(pfd_rst) v(run) v(en_vco) v(preset) v(zone_lo) v(zone_hi) v(vt_lo) v(vt_hi) v(xpll.vp_lo) v(xpll.vp_mid) v(xpll.vp_hi) i(vcc) i(vdd) @n.xpll.xcp.xup_source.nsg13_lv_pmos[ids] @n.xpll.xcp.xdown_sink.nsg13_lv_nmos[ids]
stop when time > $&t_hold
run
wrnodev standby_state.ic
let tank = v(xpll.outp) - v(xpll.outn)
let i_up = @n.xpll.xcp.xup_source.nsg13_lv_pmos[ids]
let i_down = @n.xpll.xcp.xdown_sink.nsg13_lv_nmos[ids]
wrdata standby.txt tank v(ref) v(fb) v(vtune) v(xpll.cp) v(xpll.c0) v(pfd_rst) v(run) v(en_vco) v(preset) v(zone_lo) v(zone_hi) v(vt_lo) v(vt_hi) v(xpll.vp_lo) v(xpll.vp_mid) v(xpll.vp_hi) i(vcc) i(vdd) i_up i_down
.endc
.end
