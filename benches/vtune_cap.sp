tauwake tuning-port capacitance and output swing, oscillator running
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param v_tune=0.7 b0=0 b1=0 b2=0 b3=1 step=40m

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* controls through kit buffers
vhigh high_src 0 {vdd}
vlow low_src 0 0
vband0 band0_src 0 {vdd*b0}
vband1 band1_src 0 {vdd*b1}
vband2 band2_src 0 {vdd*b2}
vband3 band3_src 0 {vdd*b3}
xbband0 band0 band0_src vdd_logic 0 sg13g2_buf_1
xbband1 band1 band1_src vdd_logic 0 sg13g2_buf_1
xbband2 band2 band2_src vdd_logic 0 sg13g2_buf_1
xbband3 band3 band3_src vdd_logic 0 sg13g2_buf_1
xben en high_src vdd_logic 0 sg13g2_buf_1
xbrun run high_src vdd_logic 0 sg13g2_buf_1
xbhold hold low_src vdd_logic 0 sg13g2_buf_1

* make ib_tune with the bias contract fixture, a steady 1.2 V over the bias block's kind of rppd
vtref tref_top 0 1.2
xtref tref_top tref_sense 0 rppd w=1u l=230u b=0
vtref_sense tref_sense 0 0
ftref vcc ib_tune vtref_sense 1

* make vb_cml with the unit-tail fixture of the oscillator and buffer benches
* The bias block's operating point goes to NaN in this deck at some tuning voltages and corners,
* so the tails take their base voltage from a 0.5 mA unit reference, as in the band table.
ibref vcc vb_cml 0.5m
xqref vb_cml vb_cml eref 0 npn13G2 Nx=1
xrref eref 0 0 rppd w=1u l=2.84u

* oscillator and tank
xvco outp outn vtune band0 band1 band2 band3 en vb_cml ib_tune vcc vdd 0 vco
cw_route_p outp 0 15f ; routes outside the core, as in pll_analog
cw_route_n outn 0 15f ; mirror
xcoil outp outn vcc coil

* load the tank as the loop does
* The first divider runs, and the second stage is held in reset as its input load.
xfront outp outn d2_p d2_n run en vb_cml vcc vdd 0 div_front
xdiv4 d2_p d2_n d4_p d4_n hold en vb_cml vcc vdd 0 cml_div2
xout outp outn clk_p clk_n en vb_cml vcc vdd 0 out_buffer
cload_p clk_p 0 150f
cload_n clk_n 0 150f

* step the tuning port around v_tune at 2 ns
vtune_src vtune 0 pwl(0 {v_tune-step/2} 2n {v_tune-step/2} 2.1n {v_tune+step/2})

* integrate the port current as charge (1 V per coulomb)
fcharge charge 0 vtune_src 1
ccharge charge 0 1
rcharge charge 0 1e15

* kick the tank
.ic v(outp)={vcc+0.005} v(outn)={vcc-0.005} v(charge)=0

.csparam step={step}
.options method=trap
.control
* Steps of 3 ps read the tank 0.16% slow, but the port charge within 0.03% and the swing within
* 0.15% of 2 ps steps (tt, schematic), for three quarters of the CPU time.
tran 3p 9.5n 0 3p

* average the port charge over 0.5 ns windows, about five cycles, so the tank's second
* harmonic on the port averages out
* The varactor gates settle back to their bias through 20 kohm and the filtered taps over
* several nanoseconds, so the charge is read at three evenly spaced times after the step and
* extrapolated by the measurement.
meas tran q_base avg v(charge) from=1.5n to=2n
meas tran q_first avg v(charge) from=3n to=3.5n
meas tran q_second avg v(charge) from=6n to=6.5n
meas tran q_third avg v(charge) from=9n to=9.5n
echo "port_charge base=$&q_base first=$&q_first second=$&q_second third=$&q_third step=$&step"

* measure the output swing and the tank frequency in the last window
let out_diff = v(clk_p) - v(clk_n)
meas tran out_max max out_diff from=9n to=9.5n
meas tran out_min min out_diff from=9n to=9.5n
let swing_mv = (out_max - out_min) * 1e3
echo "swing_mv = $&swing_mv"
let tank = v(outp) - v(outn)
meas tran tank_first when tank=0 rise=1 td=9n
meas tran tank_last when tank=0 rise=4 td=9n
let frequency = 3 / (tank_last - tank_first)
echo "frequency = $&frequency"
.endc
.end
