tauwake ten reference cycles, every analog block on transistors
.param t_ref=6n t_stop=40n t_max=3p v_start=0.6 b0=0 b1=0 b2=0 b3=0 pump_on=1
.include $ROOT/benches/loop_harness.sp

.ic v(xpll.cp)={v_start} v(xpll.c0)={v_start} v(vtune)={v_start}
.include $ROOT/benches/loop_kick.sp
.options method=trap

* Steps of 3 ps read the tank about 0.15% slow against 2 ps and cut the run's cost by a quarter.
* The fit run, which sets the lock point, steps at 2 ps.
.tran {t_max} {t_stop} 0 {t_max}

.control
save v(xpll.outp) v(xpll.outn) v(ref_p) v(ref_n) v(ref) v(fb) v(vtune) i(vcc) i(vdd) v(xpll.xdiv.d2_p) v(xpll.xdiv.d2_n) v(xpll.xdiv.d4_p) v(xpll.xdiv.d4_n) v(xpll.xdiv.d8_p) v(xpll.xdiv.d8_n) v(xpll.xdiv.d16_p) v(xpll.xdiv.d16_n) v(xpll.xdiv.d16_cmos)
run
wrdata ten_cycle.txt v(xpll.outp) v(xpll.outn) v(ref_p) v(ref_n) v(ref) v(fb) v(vtune) i(vcc) i(vdd) v(xpll.xdiv.d2_p) v(xpll.xdiv.d2_n) v(xpll.xdiv.d4_p) v(xpll.xdiv.d4_n) v(xpll.xdiv.d8_p) v(xpll.xdiv.d8_n) v(xpll.xdiv.d16_p) v(xpll.xdiv.d16_n) v(xpll.xdiv.d16_cmos)
.endc
.end
