tauwake pump charge against detector offset
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param v_lock=0.7
.param o0=0 o1=-20p o2=-10p o3=-5p o4=0 o5=5p o6=10p o7=20p

* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* pump reference and servo bias
* A 20 uA sink stands in for the bias block's ib_cp, as in the pump's own benches. Icp is set by
* the ladder's vref_cp across the pump's own resistor, and ibias only biases the servos.
xladder vref_cp vth_wlo vth_zlo vth_zhi vth_whi vp_lo vp_mid vp_hi vdd 0 ladder
ib_cp ib_cp 0 20u

* ref and fb from 100 ohm sources with 50 ps edges, buffered by kit cells
* fb follows ref by o1 to o7 in cycles 1 to 7, so a positive offset is a late feedback edge. Cycle 0
* runs at zero offset and lets the servos settle after the detector's release.
vref_src ref_src 0 pulse(0 {vdd} 1.6n 50p 50p 1.55n 3.2n)
vfb_src fb_src 0 pwl(0 0
+ {1.6n+o0} 0 {1.6n+o0+50p} {vdd} {1.6n+o0+1.6n} {vdd} {1.6n+o0+1.65n} 0
+ {4.8n+o1} 0 {4.8n+o1+50p} {vdd} {4.8n+o1+1.6n} {vdd} {4.8n+o1+1.65n} 0
+ {8.0n+o2} 0 {8.0n+o2+50p} {vdd} {8.0n+o2+1.6n} {vdd} {8.0n+o2+1.65n} 0
+ {11.2n+o3} 0 {11.2n+o3+50p} {vdd} {11.2n+o3+1.6n} {vdd} {11.2n+o3+1.65n} 0
+ {14.4n+o4} 0 {14.4n+o4+50p} {vdd} {14.4n+o4+1.6n} {vdd} {14.4n+o4+1.65n} 0
+ {17.6n+o5} 0 {17.6n+o5+50p} {vdd} {17.6n+o5+1.6n} {vdd} {17.6n+o5+1.65n} 0
+ {20.8n+o6} 0 {20.8n+o6+50p} {vdd} {20.8n+o6+1.6n} {vdd} {20.8n+o6+1.65n} 0
+ {24.0n+o7} 0 {24.0n+o7+50p} {vdd} {24.0n+o7+1.6n} {vdd} {24.0n+o7+1.65n} 0)
rref_src ref_src ref_in 100
rfb_src fb_src fb_in 100
xbref ref ref_in vdd_logic 0 sg13g2_buf_2
xbfb fb fb_in vdd_logic 0 sg13g2_buf_2

* controls through kit buffers
vhigh high_src 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 0.7n {vdd} 0.8n 0)
xben_cp en_cp high_src vdd_logic 0 sg13g2_buf_1
xbrst pfd_rst rst_src vdd_logic 0 sg13g2_buf_1

* detector, pump and filter, with the pump current sensed into cp
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vref_cp ib_cp en_cp cp_out vdd 0 cp_dual
vsense cp_out cp 0
xfilter cp c0 vtune 0 loop_filter

* start the filter at the lock point
.ic v(cp)={v_lock} v(c0)={v_lock} v(vtune)={v_lock}

.options method=trap
.control
tran 1p 25.6n 0 10p

* integrate one reference period around each cycle's edges
* A failed meas keeps its old value, so q_cycle is dropped before each one and a failure stops
* the run at the next line.
let cycle = 1
let q_cycle = 0
while cycle < 8
  let from = cycle * 3.2e-9
  let to = from + 3.2e-9
  unlet q_cycle
  meas tran q_cycle integ i(vsense) from=$&from to=$&to
  let charge_fc = q_cycle * 1e15
  echo "pump_charge cycle=$&cycle charge_fc=$&charge_fc"
  let cycle = cycle + 1
end
.endc
.end
