* charge pump release from the detector's reset
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vstart=0.75
.param edge=30p
.param period=3.2n
.param t_first=5n
.param fb_late=33p

* set the supplies and the bias fixture
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vref vref_cp 0 {0.25*vdd}
ibias_sink ibias 0 20u

* drive the enable through the standard buffer
ven en_in 0 {vdd}
xen_buffer en en_in vdd 0 sg13g2_buf_1

* hold the detector's reset through the operating point and release it 1.5 ns before the first edge
* The feedback edges come fb_late after the reference edges, as in the loop's first cycles.
vref_in ref_in 0 pulse(0 {vdd} {t_first} {edge} {edge} {period/2-edge} {period})
vfb_in fb_in 0 pulse(0 {vdd} {t_first+fb_late} {edge} {edge} {period/2-edge} {period})
vrst_in rst_in 0 pwl(0 {vdd} {t_first-1.5n} {vdd} {t_first-1.5n+edge} 0)
xref_buffer ref ref_in vdd_logic 0 sg13g2_buf_1
xfb_buffer fb fb_in vdd_logic 0 sg13g2_buf_1
xrst_buffer rst rst_in vdd_logic 0 sg13g2_buf_1
xpfd ref fb rst up upb dn dnb vdd_logic 0 pfd

* pump into the real filter, through a 0 V sense source
xpump up upb dn dnb vref_cp ibias en out vdd 0 cp_dual
vmeas out cp 0
xfilter cp c0 vtune 0 loop_filter

* start the filter at vstart
.ic v(cp)={vstart} v(c0)={vstart} v(vtune)={vstart}

.options method=trap
.control
* Steps of 2 ps stopped this deck at the third reference edge (timestep too small at vlogic's
* branch), with trap ringing from step to step on the idle buffer outputs, so the deck steps at 5 ps.
set cycles = 24
set first_steady = 17
set failed = 0
echo "running 81 ns from the held reset"
tran 2p 81n 0 5p

* find the reference edges at the detector
let half = mean(v(vdd))/2
set half = "$&half"
let edge_first = -1
let edge_second = -1
meas tran edge_first when v(ref)=$half rise=1
meas tran edge_second when v(ref)=$half rise=2
if edge_second < 0
  echo "error: fewer than two reference edges"
  quit 1
end
let period_ref = edge_second - edge_first

* read each cycle from midway between two pulses, so the first window opens before the release
let start = edge_first - period_ref/2
set start = "$&start"
let gate_up_start = -10
let gate_dn_start = -10
meas tran gate_up_start find v(xpump.up_gate) at=$start
meas tran gate_dn_start find v(xpump.down_gate) at=$start
if gate_up_start < -9 or gate_dn_start < -9
  echo "error: no servo gate levels before the release"
  quit 1
end
let q = vector($cycles)
echo "cycle q_fc up_ps dn_ps dump_mv up_gate_mv down_gate_mv"
let k = 0
while k < $cycles
  let start = edge_first + (k - 0.5)*period_ref
  let stop = start + period_ref
  set start = "$&start"
  set stop = "$&stop"
  let q_window = 1
  let up_width = -1
  let dn_width = -1
  let dump_at = -10
  let out_at = -10
  let gate_up_at = -10
  let gate_dn_at = -10
  meas tran q_window integ i(vmeas) from=$start to=$stop
  meas tran up_width trig v(up) val=$half td=$start rise=1 targ v(up) val=$half td=$start fall=1
  meas tran dn_width trig v(dn) val=$half td=$start rise=1 targ v(dn) val=$half td=$start fall=1
  meas tran dump_at find v(xpump.dump) at=$stop
  meas tran out_at find v(out) at=$stop
  meas tran gate_up_at find v(xpump.up_gate) at=$stop
  meas tran gate_dn_at find v(xpump.down_gate) at=$stop
  let number = k + 1
  if q_window > 0.5
    echo "error: no charge in cycle $&number"
    set failed = 1
  end
  if dump_at < -9 or out_at < -9 or gate_up_at < -9 or gate_dn_at < -9
    echo "error: no node levels at the end of cycle $&number"
    set failed = 1
  end
  if up_width < 0
    echo "error: no up pulse in cycle $&number"
    set failed = 1
  end
  if dn_width < 0
    echo "error: no dn pulse in cycle $&number"
    set failed = 1
  end
  let q[k] = q_window*1e15
  let up_ps = up_width*1e12
  let dn_ps = dn_width*1e12
  let dump_mv = (dump_at - out_at)*1e3
  let up_gate_mv = (gate_up_at - gate_up_start)*1e3
  let down_gate_mv = (gate_dn_at - gate_dn_start)*1e3
  let q_fc = q[k]
  echo "$&number $&q_fc $&up_ps $&dn_ps $&dump_mv $&up_gate_mv $&down_gate_mv"
  let k = k + 1
end

* compare the first ten cycles with the last eight
let q_steady = mean(q[$first_steady - 1, $cycles - 1])
let q_error = q[0, 9] - q_steady
let q_worst = vecmax(abs(q_error))
let q_first = q[0]
echo "q_first_fc = $&q_first"
echo "q_steady_fc = $&q_steady"
let q_first_error = q_error[0]
echo "q_first_error_fc = $&q_first_error"
echo "q_worst_error_fc = $&q_worst"
if $failed = 1
  quit 1
end
.endc
.end
