* charge pump servo loop stability
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vout=0.6

* set the supplies and the bias fixture
vsupply vdd 0 {vdd}
vref vref_cp 0 dc {0.25*vdd} ac 0
ibias_sink ibias 0 20u

* hold out with a source
vsense out 0 dc {vout} ac 0

* drive the enable through the standard buffer
ven en_in 0 {vdd}
xen_buffer en en_in vdd 0 sg13g2_buf_1

* idle the detector, both sources steered to the dump node
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

xpump up upb dn dnb vref_cp ibias en out vdd 0 cp_dual

* inject test currents
* The currents go into the sensed nodes and the driven gates. The hierarchical names reach inside the block.
itest_a0 0 xpump.ref_node dc 0 ac 0
itest_a1 0 xpump.up_replica dc 0 ac 0
itest_a2 0 xpump.down_replica dc 0 ac 0
itest_g0 0 xpump.ref_gate dc 0 ac 0
itest_g1 0 xpump.up_gate dc 0 ac 0
itest_g2 0 xpump.down_gate dc 0 ac 0
itest_a3 0 xpump.dump dc 0 ac 0
itest_g3 0 xpump.a3_x dc 0 ac 0

* hold the down gate for the A1 runs
* The down gate is the only path from A2 into the A1 loop. The capacitor is 1 aF in the other runs.
cfreeze xpump.down_gate 0 1e-18

.control
* Each loop is cut at the gate of its amplifier's sensing input. The plant (gate to node) comes
* from a run with a test current into the gate, the amplifier (node to gate) from a run with a
* test current into the node, and their product is the return ratio.
echo "running the servo loops at the corner process and vdd, at 105 and -40 C"
echo "temp vout pm_a1_deg pm_a2_deg pm_a0_deg pm_a3_deg f_a1_mhz f_a2_mhz f_a0_mhz f_a3_mhz"
set worst_a1 = 180
set worst_a2 = 180
set worst_a0 = 180
set worst_a3 = 180
foreach temperature 105 -40
  option temp=$temperature
  foreach level 0.3 0.6 0.9
    alter vsense dc = $level
    echo "measuring at $temperature C, out $level V"

    * measure the A2 plant and amplifier
    alter cfreeze = 1e-18
    alter itest_g2 acmag = 1
    ac dec 40 10k 10g
    let plant = -v(xpump.down_replica)/v(xpump.down_gate)
    set plant_plot = $curplot
    alter itest_g2 acmag = 0
    alter itest_a2 acmag = 1
    ac dec 40 10k 10g
    let loop = {$plant_plot}.plant*v(xpump.down_gate)/v(xpump.down_replica)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac f_a2 when loop_db=0 fall=1
    meas ac phase_a2 find loop_phase at=f_a2
    let pm = 180 + phase_a2
    let f_mhz = f_a2/1e6
    set pm_a2 = "$&pm"
    set f_a2 = "$&f_mhz"
    alter itest_a2 acmag = 0

    * measure the A1 plant and amplifier with the down gate held
    alter cfreeze = 1
    alter itest_g1 acmag = 1
    ac dec 40 10k 10g
    let plant = -v(xpump.up_replica)/v(xpump.up_gate)
    set plant_plot = $curplot
    alter itest_g1 acmag = 0
    alter itest_a1 acmag = 1
    ac dec 40 10k 10g
    let loop = {$plant_plot}.plant*v(xpump.up_gate)/v(xpump.up_replica)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac f_a1 when loop_db=0 fall=1
    meas ac phase_a1 find loop_phase at=f_a1
    let pm = 180 + phase_a1
    let f_mhz = f_a1/1e6
    set pm_a1 = "$&pm"
    set f_a1 = "$&f_mhz"
    alter itest_a1 acmag = 0
    alter cfreeze = 1e-18

    * measure the A0 plant and amplifier
    alter itest_g0 acmag = 1
    ac dec 40 10k 10g
    let plant = -v(xpump.ref_node)/v(xpump.ref_gate)
    set plant_plot = $curplot
    alter itest_g0 acmag = 0
    alter itest_a0 acmag = 1
    ac dec 40 10k 10g
    let loop = {$plant_plot}.plant*v(xpump.ref_gate)/v(xpump.ref_node)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac f_a0 when loop_db=0 fall=1
    meas ac phase_a0 find loop_phase at=f_a0
    let pm = 180 + phase_a0
    let f_mhz = f_a0/1e6
    set pm_a0 = "$&pm"
    set f_a0 = "$&f_mhz"
    alter itest_a0 acmag = 0

    * measure the A3 plant and amplifier
    * A3 senses and drives the dump node, so its loop is cut at the gate of its output stage.
    alter itest_g3 acmag = 1
    ac dec 40 10k 10g
    let plant = -v(xpump.dump)/v(xpump.a3_x)
    set plant_plot = $curplot
    alter itest_g3 acmag = 0
    alter itest_a3 acmag = 1
    ac dec 40 10k 10g
    let loop = {$plant_plot}.plant*v(xpump.a3_x)/v(xpump.dump)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac f_a3 when loop_db=0 fall=1
    meas ac phase_a3 find loop_phase at=f_a3
    let pm = 180 + phase_a3
    let f_mhz = f_a3/1e6
    set pm_a3 = "$&pm"
    set f_a3 = "$&f_mhz"
    alter itest_a3 acmag = 0

    echo "$temperature $level $pm_a1 $pm_a2 $pm_a0 $pm_a3 $f_a1 $f_a2 $f_a0 $f_a3"
    echo "pm_a1_deg = $pm_a1"
    echo "pm_a2_deg = $pm_a2"
    echo "pm_a3_deg = $pm_a3"
    let worst = min($worst_a1, $pm_a1)
    set worst_a1 = "$&worst"
    let worst = min($worst_a2, $pm_a2)
    set worst_a2 = "$&worst"
    let worst = min($worst_a0, $pm_a0)
    set worst_a0 = "$&worst"
    let worst = min($worst_a3, $pm_a3)
    set worst_a3 = "$&worst"
  end
end
echo "pm_a1_min_deg = $worst_a1"
echo "pm_a2_min_deg = $worst_a2"
echo "pm_a0_min_deg = $worst_a0"
echo "pm_a3_min_deg = $worst_a3"
.endc
.end
