* reference and feedback paths into the detector
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the 1.2 V rail raised by dvdd from t_supply to t_return
vcc vcc 0 dc {vcc} ac 1
vdd vdd 0 pwl(0 {vdd} {t_supply} {vdd} {t_supply+100p} {vdd+dvdd} {t_return} {vdd+dvdd} {t_return+100p} {vdd})

* vb_cml from the unit-tail fixture
ibref vcc vb_cml 0.5m
xqref vb_cml vb_cml eref 0 npn13G2 Nx=1 ; contract unit reference, 0.5 mA
xrref eref 0 0 rppd w=1u l=2.8u b=0 ; 800 ohm contract emitter resistor

* reference, differential through 50 ohm, 100 ps edges
vref_p ref_src_p 0 dc 0.45 ac 1 pulse(0.45 0.75 {t_ref} 100p 100p 1.5n 3.2n)
vref_n ref_src_n 0 pulse(0.75 0.45 {t_ref} 100p 100p 1.5n 3.2n)
rref_p ref_src_p ref_p 50
rref_n ref_src_n ref_n 50
xref ref_p ref_n ref vdd 0 ref_buffer

* last cml stage's output, 625 MHz, 0.3 V below vcc through 50 ohm, 60 ps edges
* Both sides start at the mid level, so the coupling capacitors of cml2cmos start charged to the
* wave's mean and the feedback path runs settled from its first edge.
vclk_p clk_src_p 0 dc {vcc-0.15} ac 1 pwl(0 {vcc-0.15} {t_clock} {vcc-0.15} {t_clock+30p} {vcc}
+ {t_clock+770p} {vcc} {t_clock+830p} {vcc-0.3} {t_clock+1.57n} {vcc-0.3} {t_clock+1.63n} {vcc}) r={t_clock+30p}
vclk_n clk_src_n 0 pwl(0 {vcc-0.15} {t_clock} {vcc-0.15} {t_clock+30p} {vcc-0.3}
+ {t_clock+770p} {vcc-0.3} {t_clock+830p} {vcc} {t_clock+1.57n} {vcc} {t_clock+1.63n} {vcc-0.3}) r={t_clock+30p}
rclk_p clk_src_p d16_p 50
rclk_n clk_src_n d16_n 50

* feedback path's 1.2 V stages, released by a kit buffer
vrun run_src 0 pwl(0 0 {t_run} 0 {t_run+50p} {vdd})
xbrun run run_src vdd 0 sg13g2_buf_1
xconv d16_p d16_n d16_cmos vb_cml vcc vdd 0 cml2cmos
xtspc d16_cmos run fb vdd 0 tspc_div2

* detector, reset held low through 1 kohm
rrst rst 0 1k
xpfd ref fb rst up upb dn dnb vdd 0 pfd

* pump inputs as the detector's load
* The pump's own drivers are left out to keep the run short; their input gates load each output.
cup up 0 3f ; first up inverter, 1.5u and 0.75u gates, and 10 um of M2
cupb upb 0 3f ; as up
cdn dn 0 1f ; first dn inverter, 0.3u and 0.15u gates, and 10 um of M2
cdnb dnb 0 1f ; as dn
