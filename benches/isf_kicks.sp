tauwake oscillator impulse sensitivity by charge kicks
.param v_tune=0.707 b0=0 b1=0 b2=0 b3=1 f_target=10e9 kicks=12 spacing=3 q_kick=3e-15
.param t_first=1.5e-9 t_step=0.5e-12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* kick timing
* Kicks are (spacing + 1/kicks) cycles apart, so they walk once through the cycle.
.param period={1/f_target}
.param kick_gap={(spacing+1/kicks)*period}
.param t_stop={t_first+kicks*kick_gap}
.param t_save={t_first-2.5*period}

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* make ib_tune with the bias contract fixture, a steady 1.2 V over the bias block's kind of rppd
vtref tref_top 0 1.2
xtref tref_top tref_sense 0 rppd w=1u l=230u b=0
vtref_sense tref_sense 0 0
ftref vcc ib_tune vtref_sense 1

* vb_cml from the unit-tail fixture
ibref vcc vb_cml 0.5m
xqref vb_cml vb_cml eref 0 npn13G2 Nx=1 ; contract unit reference, 0.5 mA
xrref eref 0 0 rppd w=1u l=2.8u b=0 ; 800 ohm contract emitter resistor

* band and enable from the 1.2 V rail through 1 kohm, run through a kit buffer
* The static controls follow the rail as a logic output does, without a cell each.
eband0 band0_src 0 vdd 0 {b0}
eband1 band1_src 0 vdd 0 {b1}
eband2 band2_src 0 vdd 0 {b2}
eband3 band3_src 0 vdd 0 {b3}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
rband3 band3_src band3 1k
ren vdd en 1k
vrun run_src 0 pwl(0 0 200p 0 250p {vdd})
xbrun run run_src vdd 0 sg13g2_buf_1

* tuning node through the loop filter, pump node held at the lock point
vpump cp 0 {v_tune}
xfilter cp c0 vtune 0 loop_filter

* oscillator, coil and loads
xvco outp outn vtune band0 band1 band2 band3 en vb_cml ib_tune vcc vdd 0 vco
cw_route_p outp 0 15f ; routes outside the core, as in pll_analog
cw_route_n outn 0 15f ; mirror
xcoil outp outn vcc coil
xfront outp outn d2_p d2_n run en vb_cml vcc vdd 0 div_front
xout outp outn clk_p clk_n en vb_cml vcc vdd 0 out_buffer
cload_p clk_p 0 150f ; serializer clock input
cload_n clk_n 0 150f ; serializer clock input

* load div_front as cml_div2 does
cw_d2_p d2_p 0 8f ; cml_div2 follower base and 40 um of M3, estimate
cw_d2_n d2_n 0 8f ; as d2_p

* charge kicks into outp, 1 ps flat top and 1 ps edges
ikick 0 outp pulse(0 {q_kick/2p} {t_first} 1p 1p 1p {kick_gap})

* start the tank 0.2 V apart
.ic v(outp)={vcc+0.1} v(outn)={vcc-0.1}

.options method=trap
.tran {t_step} {t_stop} {t_save} {t_step}

.csparam snap_end={t_save+2.2*period}

.control
* write every node over the first two saved cycles, the bias points of the noise bench
stop when time > $&snap_end
run
set filetype=binary
write isf_snap.raw
delete all
resume

* write the tank over the whole run
wrdata isf_tank.txt v(outp) v(outn)
.endc
.end
