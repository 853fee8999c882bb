tauwake ten reference cycles, every analog block on transistors
.param t_ref=6n t_stop=40n v_start=0.6 b0=0 b1=0 b2=0 b3=0 pump_on=1
.include $ROOT/benches/loop_harness.sp

.ic v(xpll.cp)={v_start} v(xpll.c0)={v_start} v(vtune)={v_start}
.include $ROOT/benches/loop_kick.sp
.options method=trap
.tran 2p {t_stop} 0 2p

.control
save v(xpll.outp) v(xpll.outn) v(ref_p) v(ref_n) v(ref) v(fb) v(vtune) i(vcc) i(vdd)
run
wrdata ten_cycle.txt v(xpll.outp) v(xpll.outn) v(ref_p) v(ref_n) v(ref) v(fb) v(vtune) i(vcc) i(vdd)
.endc
.end
