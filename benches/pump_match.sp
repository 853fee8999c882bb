tauwake pump current matching over the tuning window
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param i_bias=20u

* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* reference from the ladder, and the bias block's ib_cp current from its power-up run
xladder vref_cp t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
ib_up ib_up 0 {i_bias}
ib_dn ib_dn 0 {i_bias}

* steering and enable held through kit buffers
vhigh high_src 0 {vdd}
vlow low_src 0 0
xbhigh high high_src vdd_logic 0 sg13g2_buf_1
xblow low low_src vdd_logic 0 sg13g2_buf_1

* one pump sourcing with up held, one sinking with dn held, both into out
xcp_up high low low high vref_cp ib_up high out_up vdd 0 cp_dual
xcp_dn low high high low vref_cp ib_dn high out_dn vdd 0 cp_dual
vsense_up out out_up 0
vsense_dn out_dn out 0
vout out 0 0.6

.control
dc vout 0.3 0.9 0.05
let i_up = -i(vsense_up)
let i_dn = -i(vsense_dn)
wrdata pump_match.txt i_up i_dn
.endc
.end
