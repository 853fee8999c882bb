tauwake settling run, behavioural oscillator and divider
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/behavioural_oscillator.sp
.param t_ref=2n t_stop=1.35u v_start=0.6
.param f0=10g k1=270meg k2=0 delay=300p phase0=0 cvtune=1f

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* reference, differential through 50 ohm, 100 ps edges
vrefp ref_p_src 0 pulse(0.45 0.75 {t_ref-50p} 100p 100p 1.5n 3.2n)
vrefn ref_n_src 0 pulse(0.75 0.45 {t_ref-50p} 100p 100p 1.5n 3.2n)
rrefp ref_p_src ref_p 50
rrefn ref_n_src ref_n 50

* controls through kit buffers
vhigh high_src 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} {t_ref-1.6n} {vdd} {t_ref-1.5n} 0)
xben en high_src vdd_logic 0 sg13g2_buf_1
xbrst pfd_rst rst_src vdd_logic 0 sg13g2_buf_1

* bias and references
xbias en vb_cml ib_cp ib_pre ib_win ib_tune vcc vdd 0 bias
xtune_load ib_tune 0 0 rppd w=1u l=240u b=0 ; loads ib_tune as the vco's tap string does
xladder vref_cp vth_wlo vth_zlo vth_zhi vth_whi vp_lo vp_mid vp_hi vdd 0 ladder

* reference path, detector, pump and filter
xref ref_p ref_n ref vdd 0 ref_buffer
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vref_cp ib_cp en cp vdd 0 cp_dual
xfilter cp c0 vtune 0 loop_filter

* Load the preset's and window's bias outputs with their input diodes. Both blocks sit idle
* while the loop settles and are left out, which takes a third of the devices off each step.
xpre_diode ib_pre ib_pre vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xwin_diode ib_win ib_win vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* fitted oscillator emits the divided edge
xosc vtune fb vdd 0 behavioural_oscillator f0={f0} k1={k1} k2={k2} v0={v_start} delay={delay}
+ phase0={phase0} cvtune={cvtune}

.ic v(cp)={v_start} v(c0)={v_start} v(vtune)={v_start} v(xosc.phi)=0
.options method=trap
.tran 10p {t_stop} 0 50p

.control
save v(ref_p) v(ref_n) v(ref) v(fb) v(vtune) v(cp) v(c0)
run
wrdata settle.txt v(ref_p) v(ref_n) v(ref) v(fb) v(vtune)
.endc
.end
