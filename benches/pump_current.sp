tauwake pump current at the lock point
.param v_out=0.6

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* op-amp bias
* A 20 uA sink stands in for the bias block here, because Icp is set by the ladder tap across the
* pump's own resistor and ibias only biases the servo amplifiers. The bias block's operating point
* does not converge in this deck at ss_hot.
iup_bias ib_up 0 20u
idn_bias ib_dn 0 20u

* pump sourcing: up held on
xladder_up vref_up t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
xcp_up high low low high vref_up ib_up high out_up vdd 0 cp_dual
vout_up out_up 0 {v_out}

* pump sinking: down held on
xladder_dn vref_dn u1 u2 u3 u4 u5 u6 u7 vdd 0 ladder
xcp_dn low high high low vref_dn ib_dn high out_dn vdd 0 cp_dual
vout_dn out_dn 0 {v_out}

.control
op
let i_up = i(vout_up)
let i_down = -i(vout_dn)
print i_up i_down
.endc
.end
