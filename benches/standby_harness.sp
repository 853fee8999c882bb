* standby harness around pll_analog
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

* the logic's outputs through kit buffers; their sources come with the run
xbband0 band0 band0_src vdd_logic 0 sg13g2_buf_1
xbband1 band1 band1_src vdd_logic 0 sg13g2_buf_1
xbband2 band2 band2_src vdd_logic 0 sg13g2_buf_1
xbband3 band3 band3_src vdd_logic 0 sg13g2_buf_1
xbbias en_bias en_bias_src vdd_logic 0 sg13g2_buf_1
xbvco en_vco en_vco_src vdd_logic 0 sg13g2_buf_1
xbdiv en_div en_div_src vdd_logic 0 sg13g2_buf_1
xbrun run run_src vdd_logic 0 sg13g2_buf_1
xbcp en_cp en_cp_src vdd_logic 0 sg13g2_buf_1
xbout en_out en_out_src vdd_logic 0 sg13g2_buf_1
xbrst pfd_rst rst_src vdd_logic 0 sg13g2_buf_1
xbpre preset preset_src vdd_logic 0 sg13g2_buf_1
xblvl0 lvl0 lvl0_src vdd_logic 0 sg13g2_buf_1
xblvl1 lvl1 lvl1_src vdd_logic 0 sg13g2_buf_1

* the loop
xpll ref_p ref_n clk_p clk_n band0 band1 band2 band3 en_bias en_vco en_div run en_cp en_out
+ pfd_rst preset lvl0 lvl1 vt_lo vt_hi zone_lo zone_hi ref fb vtune vcc vdd 0 pll_analog

* serializer clock input
cload_p clk_p 0 150f
cload_n clk_n 0 150f
