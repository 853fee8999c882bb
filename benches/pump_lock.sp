tauwake detector and pump at set detector offsets
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param v_start=0.6 i_bias=20u skew=0 t_stop=17n
.param o0=0 o1=0 o2=0 o3=0 o4=0

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* pump reference and servo bias
* i_bias is the bias block's ib_cp current at the corner, read from its own power-up run. The
* block stays out of this deck because its operating point fails even from its settled state
* (note Pump bench, section Start).
xladder vref_cp vth_wlo vth_zlo vth_zhi vth_whi vp_lo vp_mid vp_hi vdd 0 ladder
ib_cp ib_cp 0 {i_bias}

* reference, differential through 50 ohm, 100 ps edges, first rising crossing at 2 ns
vrefp ref_p_src 0 pulse(0.45 0.75 1.95n 100p 100p 1.5n 3.2n)
vrefn ref_n_src 0 pulse(0.75 0.45 1.95n 100p 100p 1.5n 3.2n)
rrefp ref_p_src ref_p 50
rrefn ref_n_src ref_n 50
xref ref_p ref_n ref vdd 0 ref_buffer

* feedback from the divider's last stage, clocked at twice the reference rate
* Both clock periods of reference cycle k move by ok, so fb rises ok later in that cycle. skew
* takes out the difference of the two paths' delays. run rises before the first clock edge, so
* the stage's first rising output is the one of cycle 0.
vclk clk_src 0 pwl(0 0
+ {2.0n+skew+o0-25p} 0 {2.0n+skew+o0+25p} {vdd} {2.8n+skew+o0-25p} {vdd} {2.8n+skew+o0+25p} 0
+ {3.6n+skew+o0-25p} 0 {3.6n+skew+o0+25p} {vdd} {4.4n+skew+o0-25p} {vdd} {4.4n+skew+o0+25p} 0
+ {5.2n+skew+o1-25p} 0 {5.2n+skew+o1+25p} {vdd} {6.0n+skew+o1-25p} {vdd} {6.0n+skew+o1+25p} 0
+ {6.8n+skew+o1-25p} 0 {6.8n+skew+o1+25p} {vdd} {7.6n+skew+o1-25p} {vdd} {7.6n+skew+o1+25p} 0
+ {8.4n+skew+o2-25p} 0 {8.4n+skew+o2+25p} {vdd} {9.2n+skew+o2-25p} {vdd} {9.2n+skew+o2+25p} 0
+ {10.0n+skew+o2-25p} 0 {10.0n+skew+o2+25p} {vdd} {10.8n+skew+o2-25p} {vdd} {10.8n+skew+o2+25p} 0
+ {11.6n+skew+o3-25p} 0 {11.6n+skew+o3+25p} {vdd} {12.4n+skew+o3-25p} {vdd} {12.4n+skew+o3+25p} 0
+ {13.2n+skew+o3-25p} 0 {13.2n+skew+o3+25p} {vdd} {14.0n+skew+o3-25p} {vdd} {14.0n+skew+o3+25p} 0
+ {14.8n+skew+o4-25p} 0 {14.8n+skew+o4+25p} {vdd} {15.6n+skew+o4-25p} {vdd} {15.6n+skew+o4+25p} 0
+ {16.4n+skew+o4-25p} 0 {16.4n+skew+o4+25p} {vdd} {17.2n+skew+o4-25p} {vdd} {17.2n+skew+o4+25p} 0)
* sg13g2_buf_2 ends in about the cml2cmos output stage's drive
xbclk clk clk_src vdd_logic 0 sg13g2_buf_2
vrun run_src 0 pwl(0 0 {1.2n+skew} 0 {1.25n+skew} {vdd})
xbrun run run_src vdd_logic 0 sg13g2_buf_1
xtspc clk run fb vdd 0 tspc_div2

* controls through kit buffers, the detector released 1 ns before the first reference edge
vhigh high_src 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 0.95n {vdd} 1.0n 0)
xben en_cp high_src vdd_logic 0 sg13g2_buf_1
xbrst pfd_rst rst_src vdd_logic 0 sg13g2_buf_1

* detector, pump and filter, with the pump current sensed into cp
* The oscillator's tuning port is left off vtune, which leaves only C3 against R3 and so reads
* the ripple high.
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vref_cp ib_cp en_cp cp_out vdd 0 cp_dual
vsense cp_out cp 0
xfilter cp c0 vtune 0 loop_filter

* start the filter at the tuning voltage
.ic v(cp)={v_start} v(c0)={v_start} v(vtune)={v_start}

* start the detector in its reset state and the reference buffer with ref low
.nodeset v(xpfd.un2)=0 v(xpfd.un5)={vdd} v(xpfd.un6)={vdd} v(xpfd.un7)={vdd}
+ v(xpfd.dn2)=0 v(xpfd.dn5)={vdd} v(xpfd.dn6)={vdd} v(xpfd.dn7)={vdd}
+ v(xpfd.rd)=0 v(xpfd.rdb)={vdd} v(xpfd.rdd)=0 v(xref.o)=0 v(xref.qr)={vdd}

* The steps are held to the local error (trtol=1) rather than to a short maximum step. With the
* default trtol, steps of 30 ps moved the zero-charge offset by 6 ps at tt.
.options method=trap reltol=1e-3 trtol=1
.tran 1p {t_stop} 0 50p

.control
run
let dump_error = v(xcp.dump) - v(cp)
wrdata pump_lock.txt i(vsense) v(ref) v(fb) v(vtune) dump_error
.endc
.end
