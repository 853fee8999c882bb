tauwake reference and feedback path delays to the detector
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* reference and feedback clock as in benches/pump_lock.sp with no skew
vrefp ref_p_src 0 pulse(0.45 0.75 1.95n 100p 100p 1.5n 3.2n)
vrefn ref_n_src 0 pulse(0.75 0.45 1.95n 100p 100p 1.5n 3.2n)
rrefp ref_p_src ref_p 50
rrefn ref_n_src ref_n 50
xref ref_p ref_n ref vdd 0 ref_buffer
vclk clk_src 0 pwl(0 0 1.975n 0 2.025n {vdd} 2.775n {vdd} 2.825n 0 3.575n 0 3.625n {vdd})
xbclk clk clk_src vdd_logic 0 sg13g2_buf_2
vrun run_src 0 pwl(0 0 1.2n 0 1.25n {vdd})
xbrun run run_src vdd_logic 0 sg13g2_buf_1
xtspc clk run fb vdd 0 tspc_div2

* the detector loads both paths, held in reset
vrst pfd_rst 0 {vdd}
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd

* start the detector in its reset state and the reference buffer with ref low
.nodeset v(xpfd.un2)=0 v(xpfd.un5)={vdd} v(xpfd.un6)={vdd} v(xpfd.un7)={vdd}
+ v(xpfd.dn2)=0 v(xpfd.dn5)={vdd} v(xpfd.dn6)={vdd} v(xpfd.dn7)={vdd}
+ v(xpfd.rd)=0 v(xpfd.rdb)={vdd} v(xpfd.rdd)=0 v(xref.o)=0 v(xref.qr)={vdd}

.options method=trap
.control
tran 1p 3.2n 0 5p
meas tran ref_delay when v(ref)={vdd/2} rise=1
meas tran fb_delay when v(fb)={vdd/2} rise=1
let skew = ref_delay - fb_delay
print skew
.endc
.end
