* tauwake analog loop
.subckt pll_analog ref_p ref_n clk_p clk_n band0 band1 band2 band3 en_bias en_vco en_div run
+ en_cp en_out pfd_rst preset lvl0 lvl1 vt_lo vt_hi zone_lo zone_hi ref fb vtune vcc vdd vss

* bias and references
xbias en_bias vb_cml ib_cp ib_pre ib_win ib_tune vcc vdd vss bias
xladder vref_cp vth_wlo vth_zlo vth_zhi vth_whi vp_lo vp_mid vp_hi vdd vss ladder

* oscillator and tank
xvco outp outn vtune band0 band1 band2 band3 en_vco vb_cml ib_tune vcc vdd vss vco
xcoil outp outn vcc coil

* estimate the tank routes outside the drawn core
* The coil, div_front and out_buffer sit beside the vco cell, and this level is not drawn yet.
cw_route_p outp vss 15f ; 30 um to the coil and 50 um each to div_front and out_buffer, top metal
cw_route_n outn vss 15f ; mirror

* feedback and reference paths
xdiv outp outn fb run en_div vb_cml vcc vdd vss divider
xref ref_p ref_n ref vdd vss ref_buffer

* detector, pump and filter
xpfd ref fb pfd_rst up upb dn dnb vdd vss pfd
xcp up upb dn dnb vref_cp ib_cp en_cp cp vdd vss cp_dual
xfilter cp c0 vtune vss loop_filter

* tuning preset and window
* The window senses c0, which carries no proportional step after a wake or a band step.
xpreset preset lvl0 lvl1 vp_lo vp_mid vp_hi c0 cp ib_pre vdd vss vtune_preset
xwindow c0 vth_wlo vth_zlo vth_zhi vth_whi ib_win vt_lo vt_hi zone_lo zone_hi vdd vss vtune_window

* output
xout outp outn clk_p clk_n en_out vb_cml vcc vdd vss out_buffer
.ends pll_analog
