* charge pump wake from standby and from power-down
* The standby controller keeps en_cp high and holds the detector's reset through standby, so the
* pump idles with both sources steered to its dump node and the servos stay biased. Its wake step
* is the reset's release, after which the detector's first pulse steers the sources to out. This
* deck makes that step at t_wake: instance xpump_up is steered up and xpump_dn down, and both stay
* steered so that Iup and Idn can be read into out held at 0.6 V. The second run also raises en_cp
* at t_wake, as a cold start does after a full power-down, with ibias already flowing.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vout=0.6 t_wake=50n edge=50p en_step=0 settled=0

* supplies, the pumps' own through a sense source
vsupply vdd 0 {vdd}
vpump_supply vdd vdd_pump 0

* reference voltage from a ladder for each pump, as in the chip
* The A0 input pair's gate charge moves vref_cp by a few millivolts when the pump wakes, and that
* settles through the ladder's 0.64 us filter. A shared ladder would take both pumps' charge.
xladder_up vref_up ut1 ut2 ut3 ut4 ut5 ut6 ut7 vdd 0 ladder
xladder_dn vref_dn dt1 dt2 dt3 dt4 dt5 dt6 dt7 vdd 0 ladder

* bias sinks built like the bias block's own, 20 uA each
ibias_ref vdd bias_gate_up 10u
xbias_diode_up bias_gate_up bias_gate_up 0 0 sg13_hv_nmos w=4u l=2u ng=1
xbias_sink_up ibias_up bias_gate_up 0 0 sg13_hv_nmos w=8u l=2u ng=2
ibias_ref_dn vdd bias_gate_dn 10u
xbias_diode_dn bias_gate_dn bias_gate_dn 0 0 sg13_hv_nmos w=4u l=2u ng=1
xbias_sink_dn ibias_dn bias_gate_dn 0 0 sg13_hv_nmos w=8u l=2u ng=2

* enable, high through standby, or rising at t_wake in the cold-start run
ven en_in 0 pwl(0 {vdd*(1-en_step*(1-settled))} {t_wake} {vdd*(1-en_step*(1-settled))} {t_wake+edge} {vdd})
xen_buffer en en_in vdd 0 sg13g2_buf_1

* steering, idle until t_wake, through kit buffers
* With settled=1 every source starts at its final level, which gives the final operating point.
vsteer on_in 0 pwl(0 {vdd*settled} {t_wake} {vdd*settled} {t_wake+edge} {vdd})
vsteer_b off_in 0 pwl(0 {vdd*(1-settled)} {t_wake} {vdd*(1-settled)} {t_wake+edge} 0)
vidle idle_in 0 0
vidle_b idle_b_in 0 {vdd}
xon_buffer on on_in vdd 0 sg13g2_buf_1
xoff_buffer off off_in vdd 0 sg13g2_buf_1
xidle_buffer idle idle_in vdd 0 sg13g2_buf_1
xidle_b_buffer idle_b idle_b_in vdd 0 sg13g2_buf_1

* one pump steered up, one steered down, each into out held at vout
xpump_up on off idle idle_b vref_up ibias_up en out_up vdd_pump 0 cp_dual
xpump_dn idle idle_b on off vref_dn ibias_dn en out_dn vdd_pump 0 cp_dual
rout_up out_up hold_up 10 ; source resistance of the hold
rout_dn out_dn hold_dn 10 ; source resistance of the hold
vout_up hold_up 0 {vout}
vout_dn hold_dn 0 {vout}

* hold each dump node at out's level, as A3 holds it in lock
* With one source steered to out for the whole run, A3 would have to carry the other source's full
* current, which it never does in operation. The dump would then run to a rail and its swing would
* reach the servo gates through the idle source.
vdump_up xpump_up.dump 0 {vout}
vdump_dn xpump_dn.dump 0 {vout}

.options method=trap
.control
* Both runs read 10 ns averages. Trap integration leaves an alternating error current, up to 5%
* from sample to sample, in a source held across a capacitive node, so single samples are not read.
* A run has settled once both averages stay within 2% of their final values to its end, and that
* stretch must cover at least its last third.
set failed = 0
set span = 10e-9
foreach run 0 1
  if $run = 0
    echo "running the standby wake"
    set name = standby
    set windows = 50
    alterparam en_step = 0
  else
    echo "running the cold start"
    set name = cold
    set windows = 100
    alterparam en_step = 1
  end
  let stop_time = 50e-9 + 50e-12 + $windows*$span + 1e-9
  set stop_time = "$&stop_time"

  * read the final currents at the steered operating point
  alterparam settled = 1
  reset
  op
  let iup_final = i(vout_up)
  let idn_final = -i(vout_dn)
  set iup_final = "$&iup_final"
  set idn_final = "$&idn_final"
  let final_ua = iup_final*1e6
  set {$name}_iup_final_ua = "$&final_ua"
  let final_ua = idn_final*1e6
  set {$name}_idn_final_ua = "$&final_ua"
  destroy all

  * wake at 50 ns and follow the windows
  alterparam settled = 0
  reset
  tran 0.2n $stop_time 0 1n
  let t_step = 50e-9 + 50e-12
  let iup = i(vout_up)
  let idn = -i(vout_dn)
  let ipump = i(vpump_supply)

  * read both pumps' supply before the step
  let before = -1e9
  meas tran before avg ipump from=30e-9 to=50e-9
  if before < -1e8
    echo "error: no supply average before the step in the $name run"
    set failed = 1
  end
  let before_ua = before*1e6/2
  set {$name}_supply_before_ua = "$&before_ua"

  * read when the wake releases force and the filter bypass
  if $run = 1
    let half = v(vdd)[0]/2
    set half = "$&half"
    let release = -1
    meas tran release when v(xpump_up.force)=$half fall=1
    let bypass = -1
    meas tran bypass when v(xpump_up.bypass_b)=$half rise=1
    if release < 0
      echo "error: force did not fall in the cold run"
      set failed = 1
    end
    if bypass < 0
      echo "error: the bypass did not end in the cold run"
      set failed = 1
    end
    let release_ns = (release - t_step)*1e9
    let bypass_ns = (bypass - t_step)*1e9
    set cold_force_release_ns = "$&release_ns"
    set cold_bypass_release_ns = "$&bypass_ns"
  end

  * average each current over windows from the step
  let settle_up = 0
  let settle_dn = 0
  let window = 0
  while window < $windows
    let start = t_step + window*$span
    let stop = start + $span
    set start = "$&start"
    set stop = "$&stop"
    let up_avg = -1e9
    let dn_avg = -1e9
    meas tran up_avg avg iup from=$start to=$stop
    meas tran dn_avg avg idn from=$start to=$stop
    if up_avg < -1e8
      echo "error: no Iup average in window $&window of the $name run"
      set failed = 1
    end
    if dn_avg < -1e8
      echo "error: no Idn average in window $&window of the $name run"
      set failed = 1
    end
    if abs(up_avg/$iup_final - 1) > 0.02
      let settle_up = (window + 1)*$span*1e9
    end
    if abs(dn_avg/$idn_final - 1) > 0.02
      let settle_dn = (window + 1)*$span*1e9
    end
    if stop < t_step + 300e-9 + 1e-12
      let err_up_300 = 100*(up_avg/$iup_final - 1)
      let err_dn_300 = 100*(dn_avg/$idn_final - 1)
    end
    if stop < t_step + 500e-9 + 1e-12
      let err_up_500 = 100*(up_avg/$iup_final - 1)
      let err_dn_500 = 100*(dn_avg/$idn_final - 1)
    end
    let window = window + 1
  end
  let settle = max(settle_up, settle_dn)
  set {$name}_settle_up_ns = "$&settle_up"
  set {$name}_settle_dn_ns = "$&settle_dn"
  set {$name}_settle_ns = "$&settle"
  set {$name}_iup_error_300ns_pct = "$&err_up_300"
  set {$name}_idn_error_300ns_pct = "$&err_dn_300"
  set {$name}_iup_error_500ns_pct = "$&err_up_500"
  set {$name}_idn_error_500ns_pct = "$&err_dn_500"

  * fail a run that has not settled for its last third
  if settle > 2/3*$windows*$span*1e9
    echo "error: the $name run did not settle within 2% for its last third"
    set failed = 1
  end
  destroy all
end

* ngspice here reports only elapsed time, so read the process's own cpu time
* The shell writes past ngspice's unflushed output, so it starts on a fresh line and every figure
* is printed after it.
shell echo
shell sh $ROOT/benches/cpu_seconds.sh
echo "standby_iup_final_ua = $standby_iup_final_ua"
echo "standby_idn_final_ua = $standby_idn_final_ua"
echo "standby_supply_before_ua = $standby_supply_before_ua"
echo "standby_settle_up_ns = $standby_settle_up_ns"
echo "standby_settle_dn_ns = $standby_settle_dn_ns"
echo "standby_settle_ns = $standby_settle_ns"
echo "standby_iup_error_300ns_pct = $standby_iup_error_300ns_pct"
echo "standby_idn_error_300ns_pct = $standby_idn_error_300ns_pct"
echo "standby_iup_error_500ns_pct = $standby_iup_error_500ns_pct"
echo "standby_idn_error_500ns_pct = $standby_idn_error_500ns_pct"
echo "cold_iup_final_ua = $cold_iup_final_ua"
echo "cold_idn_final_ua = $cold_idn_final_ua"
echo "cold_supply_before_ua = $cold_supply_before_ua"
echo "cold_settle_up_ns = $cold_settle_up_ns"
echo "cold_settle_dn_ns = $cold_settle_dn_ns"
echo "cold_settle_ns = $cold_settle_ns"
echo "cold_iup_error_300ns_pct = $cold_iup_error_300ns_pct"
echo "cold_idn_error_300ns_pct = $cold_idn_error_300ns_pct"
echo "cold_iup_error_500ns_pct = $cold_iup_error_500ns_pct"
echo "cold_idn_error_500ns_pct = $cold_idn_error_500ns_pct"
echo "cold_force_release_ns = $cold_force_release_ns"
echo "cold_bypass_release_ns = $cold_bypass_release_ns"
if $failed = 1
  quit 1
end
.endc
.end
