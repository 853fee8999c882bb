tauwake oscillator noise at the bias points of its cycle
.param v_tune=0.707 b0=0 b1=0 b2=0 b3=1 f_target=10e9

* supplies
* vcc carries the ac input that .noise needs; nothing reads the input-referred noise.
vcc vcc 0 dc {vcc} ac 1
vdd vdd 0 {vdd}

* make ib_tune with the bias contract fixture, a steady 1.2 V over the bias block's kind of rppd
vtref tref_top 0 1.2
xtref tref_top tref_sense 0 rppd w=1u l=230u b=0
vtref_sense tref_sense 0 0
ftref vcc ib_tune vtref_sense 1

* vb_cml from the unit-tail fixture
ibref vcc vb_cml 0.5m
xqref vb_cml vb_cml eref 0 npn13G2 Nx=1 ; contract unit reference, 0.5 mA
xrref eref 0 0 rppd w=1u l=2.8u b=0 ; 800 ohm contract emitter resistor

* band, enable and run from the 1.2 V rail through 1 kohm
eband0 band0_src 0 vdd 0 {b0}
eband1 band1_src 0 vdd 0 {b1}
eband2 band2_src 0 vdd 0 {b2}
eband3 band3_src 0 vdd 0 {b3}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
rband3 band3_src band3 1k
ren vdd en 1k
rrun vdd run 1k

* oscillator and loads, tuning node held without the filter
* The filter's own noise is shaped by the loop separately, so vtune is a quiet source here.
vtune_hold vtune 0 {v_tune}
xvco outp outn vtune band0 band1 band2 band3 en vb_cml ib_tune vcc vdd 0 vco
cw_route_p outp 0 15f ; routes outside the core, as in pll_analog
cw_route_n outn 0 15f ; mirror
xfront outp outn d2_p d2_n run en vb_cml vcc vdd 0 div_front
xout outp outn clk_p clk_n en vb_cml vcc vdd 0 out_buffer
cload_p clk_p 0 150f ; serializer clock input
cload_n clk_n 0 150f ; serializer clock input
cw_d2_p d2_p 0 8f ; cml_div2 follower base and 40 um of M3, estimate
cw_d2_n d2_n 0 8f ; as d2_p

* hold the tank and sense the current into each side
* The coil is left out: at the carrier its loss is counted from its own bench below, and at low
* offsets it carries no noise into the core.
vtank_p outp 0 dc {vcc}
vtank_n outn 0 dc {vcc}
hsense_p sense_p 0 vtank_p 1
hsense_n sense_n 0 vtank_n 1
hsense_m sense_m 0 vtank_n -1

* weight the tank currents by the impulse sensitivity (rad/pC), set at each bias point
hweight_p weighted_p 0 vtank_p 0
hweight_n weighted weighted_p vtank_n 0

* coil alone, both ends held at vcc
xcoil coil_a coil_b vcc coil
vcoil_a coil_a 0 {vcc}
vcoil_b coil_b 0 {vcc}
hcoil coil_sense 0 vcoil_a 1

* hold every other swinging node at its value in the cycle through a large inductor
* The inductors fix the bias point and are open at every noise frequency.
.include bias_points.inc

.end
