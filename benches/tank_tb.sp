vco tuning range at the ends of the band table
.param band=0
.param bit0='band-2*floor(band/2)'
.param bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)'
.param bit3='floor(band/8)-2*floor(band/16)'
.options method=trap rshunt=1e12 reltol=3e-3
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
vlogic vdd_logic 0 {vdd}

* make ib_tune with the bias contract fixture, a steady 1.2 V over the bias block's kind of rppd
vtref tref_top 0 1.2
xtref tref_top tref_sense 0 rppd w=1u l=230u b=0
vtref_sense tref_sense 0 0
ftref vcc ib_tune vtref_sense 1

* make vb_cml with the bias contract fixture, 0.5 mA into the contract unit
vvcc_bias vcc_bias 0 {vcc}
ibref vcc_bias vb_cml 0.5m
xref vb_cml vb_cml ref_emitter vss npn13G2 Nx=1
xref_degen ref_emitter vss vss rppd w=1u l=2.8u b=0

* drive band bits and enables through kit buffers
vband0 band0_src vss {vdd*bit0}
vband1 band1_src vss {vdd*bit1}
vband2 band2_src vss {vdd*bit2}
vband3 band3_src vss {vdd*bit3}
vhigh high_src vss {vdd}
vrun run_src vss pwl(0 0 50p 0 100p {vdd})
xbband0 band0 band0_src vdd_logic vss sg13g2_buf_1
xbband1 band1 band1_src vdd_logic vss sg13g2_buf_1
xbband2 band2 band2_src vdd_logic vss sg13g2_buf_1
xbband3 band3 band3_src vdd_logic vss sg13g2_buf_1
xben en high_src vdd_logic vss sg13g2_buf_1
xbrun run run_src vdd_logic vss sg13g2_buf_1

* force the tuning voltage
vforce vtune vss 0.3

* place the drawn core, its coil and the routes between them
xvco outp outn vtune band0 band1 band2 band3 en vb_cml ib_tune vcc vdd vss vco
xcoil outp outn vcc coil
cw_route_p outp vss 15f ; routes outside the core to the coil, div_front and out_buffer, as in pll_analog
cw_route_n outn vss 15f ; mirror

* load the tank as the loop does
xfront outp outn d2_p d2_n run en vb_cml vcc vdd vss div_front
xout outp outn clk_p clk_n en vb_cml vcc vdd vss out_buffer
cload_p clk_p vss 150f
cload_n clk_n vss 150f

* Start the tank near its final swing with the band table's kick, and the enable latch in its
* enabled state.
.param start_half='0.02284 + 1.448e-4*band + 1.399e-5*band*band'
.ic v(outp)={vcc+start_half} v(outn)={vcc-start_half}
.nodeset v(xvco.on)={vcc} v(xvco.on_low)=0

.control
set numdgt=10
set num_threads=1

* run band 0 at 0.3 V, then band 15 at 0.9 V
foreach band 0 15
  alterparam band = $band
  reset
  alter vforce dc = 0.3+0.04*$band
  tran 2p 0.8n 0 2p

* time the whole cycles after 0.3 ns
  meas tran edge_first when v(outp)=v(outn) rise=1 td=0.3n
  meas tran edge_second when v(outp)=v(outn) rise=2 td=0.3n
  meas tran edge_last when v(outp)=v(outn) rise=last td=0.3n
  let cycles = floor((edge_last-edge_first)/(edge_second-edge_first)+0.5)
  if cycles < 2
    echo "error: band $band ran fewer than two cycles after 0.3 ns"
    quit 1
  end

* undo the phase lag of trapezoidal steps of 2 ps, as the model's band table does
  let simulated = cycles/(edge_last-edge_first)
  let frequency = tan(pi*simulated*2e-12)/(pi*2e-12)
  if $band = 0
    set low = "$&frequency"
  else
    set high = "$&frequency"
  end
  destroy all
end

let low_ghz = $low/1e9
let high_ghz = $high/1e9
let below_pct = 100*(10e9 - $low)/10e9
let above_pct = 100*($high - 10.3125e9)/10.3125e9
let range_margin_pct = below_pct
if above_pct < below_pct
  let range_margin_pct = above_pct
end
print low_ghz
print high_ghz
print below_pct
print above_pct
print range_margin_pct
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
