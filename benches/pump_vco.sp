tauwake oscillator gain around the pump bench's tuning voltages
.param band=15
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

* make vb_cml with the bias contract fixture, as the band table does
vvcc_bias vcc_bias 0 {vcc}
ibref vcc_bias vb_cml 0.5m
xref vb_cml vb_cml ref_emitter vss npn13G2 Nx=1 ; contract unit reference, 0.5 mA
xref_degen ref_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm contract emitter resistor

* drive band bits and the enable through kit buffers
vband0 band0_src vss {vdd*bit0}
vband1 band1_src vss {vdd*bit1}
vband2 band2_src vss {vdd*bit2}
vband3 band3_src vss {vdd*bit3}
vhigh high_src vss {vdd}
xbband0 band0 band0_src vdd_logic vss sg13g2_buf_1
xbband1 band1 band1_src vdd_logic vss sg13g2_buf_1
xbband2 band2 band2_src vdd_logic vss sg13g2_buf_1
xbband3 band3 band3_src vdd_logic vss sg13g2_buf_1
xben en high_src vdd_logic vss sg13g2_buf_1

* force the tuning voltage
vforce vtune vss 0.6

* The tank carries no divider or output buffer here. Their capacitance lowers the gain, so the bare
* tank reads it high.
xvco outp outn vtune band0 band1 band2 band3 en vb_cml ib_tune vcc vdd vss vco
xcoil outp outn vcc coil

* start the tank near its final swing, with the band table's kick for this band
.param start_half='0.02284 + 1.448e-4*band + 1.399e-5*band*band'
.ic v(outp)={vcc+start_half} v(outn)={vcc-start_half}
.nodeset v(xvco.on)={vcc} v(xvco.on_low)=0

.control
set numdgt=10

* time the whole cycles after 0.3 ns at each tuning voltage; the bench rewrites the list
foreach mv 250 350 550 650 850 950
  alter vforce dc = $mv/1000
  tran 2p 0.8n 0 2p
  meas tran edge_first when v(outp)=v(outn) rise=1 td=0.3n
  meas tran edge_second when v(outp)=v(outn) rise=2 td=0.3n
  meas tran edge_last when v(outp)=v(outn) rise=last td=0.3n
  let cycles = floor((edge_last-edge_first)/(edge_second-edge_first)+0.5)
  * Fewer than two cycles gives zero, which the bench rejects.
  let f_{$mv} = (cycles ge 2)*cycles/(edge_last-edge_first)
  print f_{$mv}
  destroy all
end
.endc
.end
