* charge pump supply rejection
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vout=0.6 up_on=0 dn_on=0

* put the AC source on vdd, which feeds the ladder, the pump and the steering buffers
vsupply vdd 0 dc {vdd} ac 1

* take vref_cp from the ladder and ibias from a sink fixture
* The bias block's operating point did not converge in this deck at tt (no solution after 11 CPU
* minutes), so a 20 uA sink stands in for its ib_cp output. ibias only biases the servo amplifiers.
xladder vref_cp t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
ibias_sink ibias 0 20u

* hold out with a source
vsense out 0 dc {vout} ac 0

* enable through the standard buffer
ven en_in 0 {vdd}
xen_buffer en en_in vdd 0 sg13g2_buf_1

* steer the pump through kit buffers on the same vdd, so their high level follows it
vup_in up_in 0 {vdd*up_on}
vupb_in upb_in 0 {vdd*(1-up_on)}
vdn_in dn_in 0 {vdd*dn_on}
vdnb_in dnb_in 0 {vdd*(1-dn_on)}
xup_buffer up up_in vdd 0 sg13g2_buf_1
xupb_buffer upb upb_in vdd 0 sg13g2_buf_1
xdn_buffer dn dn_in vdd 0 sg13g2_buf_1
xdnb_buffer dnb dnb_in vdd 0 sg13g2_buf_1

xpump up upb dn dnb vref_cp ibias en out vdd 0 cp_dual

.control
* One point a decade from 1 MHz gives exactly 1, 10 and 100 MHz.
echo "vout case dc_ua at_1meg_ma_v at_10meg_ma_v at_100meg_ma_v"
set worst_net = 0
foreach level 0.3 0.6 0.9
  foreach case 1 2 3

    * set the steering for the case: up alone, down alone, both
    if $case = 1
      set name = up
      alterparam up_on = 1
      alterparam dn_on = 0
    end
    if $case = 2
      set name = down
      alterparam up_on = 0
      alterparam dn_on = 1
    end
    if $case = 3
      set name = net
      alterparam up_on = 1
      alterparam dn_on = 1
    end
    echo "running out $level V, $name to out"
    alterparam vout = $level
    reset

    * read the DC current and the response to vdd
    op
    let dc_ua = i(vsense)*1e6
    set dc_ua = "$&dc_ua"
    ac dec 1 1meg 100meg
    let gain = mag(i(vsense))*1e3
    let f = real(frequency)
    if length(f) ne 3
      echo "error: expected three frequency points"
      quit 1
    end
    if abs(f[1]/10e6 - 1) > 1e-6
      echo "error: second point is not 10 MHz"
      quit 1
    end
    let at_1meg = gain[0]
    let at_10meg = gain[1]
    let at_100meg = gain[2]
    echo "$level $name $dc_ua $&at_1meg $&at_10meg $&at_100meg"
    echo "{$name}_10meg_ma_v = $&at_10meg"
    if $case = 3
      let worst = max($worst_net, at_10meg)
      set worst_net = "$&worst"
    end
    destroy all
  end
end
echo "net_10meg_max_ma_v = $worst_net"
.endc
.end
