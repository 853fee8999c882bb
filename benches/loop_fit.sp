tauwake oscillator and divider fit, tuning voltage forced
.param t_ref=1 t_stop=8n v_tune=0.6 b0=0 b1=0 b2=0 b3=0 pump_on=0
.include $ROOT/benches/loop_harness.sp

* tuning voltage from the bench, pump off
vforce vtune 0 {v_tune}

.include $ROOT/benches/loop_kick.sp
.options method=trap
.tran 2p {t_stop} 0 2p

.control
save v(xpll.outp) v(xpll.outn) v(xpll.xdiv.d2_p) v(xpll.xdiv.d2_n) v(xpll.xdiv.d4_p) v(xpll.xdiv.d4_n) v(xpll.xdiv.d8_p) v(xpll.xdiv.d8_n) v(xpll.xdiv.d16_p) v(xpll.xdiv.d16_n) v(xpll.xdiv.d16_cmos) v(fb)
run
wrdata fit.txt v(xpll.outp) v(xpll.outn) v(xpll.xdiv.d2_p) v(xpll.xdiv.d2_n) v(xpll.xdiv.d4_p) v(xpll.xdiv.d4_n) v(xpll.xdiv.d8_p) v(xpll.xdiv.d8_n) v(xpll.xdiv.d16_p) v(xpll.xdiv.d16_n) v(xpll.xdiv.d16_cmos) v(fb)
.endc
.end
