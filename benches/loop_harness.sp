* loop harness around pll_analog
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/divider.sp
.include $ROOT/ip/pll_analog.sp

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* reference, differential through 50 ohm, 100 ps edges
vrefp ref_p_src 0 pulse(0.45 0.75 {t_ref-50p} 100p 100p 1.5n 3.2n)
vrefn ref_n_src 0 pulse(0.75 0.45 {t_ref-50p} 100p 100p 1.5n 3.2n)
rrefp ref_p_src ref_p 50
rrefn ref_n_src ref_n 50

* controls through kit buffers, as the logic drives them
vhigh high_src 0 {vdd}
vlow low_src 0 0
vband0 band0_src 0 {vdd*b0}
vband1 band1_src 0 {vdd*b1}
vband2 band2_src 0 {vdd*b2}
vband3 band3_src 0 {vdd*b3}
vencp en_cp_src 0 {vdd*pump_on}
vrst rst_src 0 pwl(0 {vdd} {t_ref-1.6n} {vdd} {t_ref-1.5n} 0)
* Release the dividers just after time zero, so the operating point has every stage in reset
* rather than balanced between states.
vrun run_src 0 pwl(0 0 200p 0 250p {vdd})
xbband0 band0 band0_src vdd_logic 0 sg13g2_buf_1
xbband1 band1 band1_src vdd_logic 0 sg13g2_buf_1
xbband2 band2 band2_src vdd_logic 0 sg13g2_buf_1
xbband3 band3 band3_src vdd_logic 0 sg13g2_buf_1
xbbias en_bias high_src vdd_logic 0 sg13g2_buf_1
xbvco en_vco high_src vdd_logic 0 sg13g2_buf_1
xbdiv en_div high_src vdd_logic 0 sg13g2_buf_1
xbrun run run_src vdd_logic 0 sg13g2_buf_1
xbcp en_cp en_cp_src vdd_logic 0 sg13g2_buf_1
xbout en_out high_src vdd_logic 0 sg13g2_buf_1
xbrst pfd_rst rst_src vdd_logic 0 sg13g2_buf_1
xbpre preset low_src vdd_logic 0 sg13g2_buf_1
xblvl0 lvl0 high_src vdd_logic 0 sg13g2_buf_1
xblvl1 lvl1 low_src vdd_logic 0 sg13g2_buf_1

* the loop
xpll ref_p ref_n clk_p clk_n band0 band1 band2 band3 en_bias en_vco en_div run en_cp en_out
+ pfd_rst preset lvl0 lvl1 vt_lo vt_hi zone_lo zone_hi ref fb vtune vcc vdd 0 pll_analog

* serializer clock input
cload_p clk_p 0 150f
cload_n clk_n 0 150f
