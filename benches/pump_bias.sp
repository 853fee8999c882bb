tauwake bias block's pump current after a supply ramp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ramp the supplies from zero over 1 us
vcc vcc 0 pwl(0 0 1u {vcc})
vdd vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 pwl(0 0 1u {vdd})
xben en vdd_logic vdd_logic 0 sg13g2_buf_1

xbias en vb_cml ib_cp ib_pre ib_win ib_tune vcc vdd 0 bias
xtune_load ib_tune 0 0 rppd w=1u l=240u b=0 ; loads ib_tune as the vco's tap string does

* load ib_cp with the pump's bias diode and the other outputs with their blocks' diodes
vsense ib_cp ib_diode 0
xcp_diode ib_diode ib_diode vdd vdd sg13_lv_pmos w=5u l=1u ng=5
xpre_diode ib_pre ib_pre vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xwin_diode ib_win ib_win vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* Start from zero with uic, because the block's operating point fails (note Pump bench, section
* Start). Gear damps the tails' turn-on, as in the loop's power-up.
.options method=gear
.control
tran 2n 3u 0 5n uic
meas tran i_bias avg i(vsense) from=2.5u to=3u
meas tran i_bias_start find i(vsense) at=2.5u
print i_bias i_bias_start
.endc
.end
