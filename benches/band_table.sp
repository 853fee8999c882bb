* oscillator band table with the loop's loads
.param band=0 vtune_v=0.6
.param bit0='band-2*floor(band/2)'
.param bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)'
.param bit3='floor(band/8)-2*floor(band/16)'
* The operating point takes 2976 Newton iterations at ff_cold with reltol=1e-3 and 845 with
* 3e-3, and band 1's frequencies at 0.3 and 0.9 V agree to ten digits (schematic, ff_cold).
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

* Make vb_cml with the bias contract fixture. The bias block's own operating point fails at
* its replica switch (xbias.xqswitch) in this deck, as in the loop decks.
vvcc_bias vcc_bias 0 {vcc}
ibref vcc_bias vb_cml 0.5m
xref vb_cml vb_cml ref_emitter vss npn13G2 Nx=1 ; contract unit reference, 0.5 mA
xref_degen ref_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm contract emitter resistor

* drive band bits and enables through kit buffers
vband0 band0_src vss {vdd*bit0}
vband1 band1_src vss {vdd*bit1}
vband2 band2_src vss {vdd*bit2}
vband3 band3_src vss {vdd*bit3}
vhigh high_src vss {vdd}
* Release the dividers after time zero, so the operating point holds them in reset rather than
* balanced between states.
vrun run_src vss pwl(0 0 50p 0 100p {vdd})
xbband0 band0 band0_src vdd_logic vss sg13g2_buf_1
xbband1 band1 band1_src vdd_logic vss sg13g2_buf_1
xbband2 band2 band2_src vdd_logic vss sg13g2_buf_1
xbband3 band3 band3_src vdd_logic vss sg13g2_buf_1
xben en high_src vdd_logic vss sg13g2_buf_1
xbrun run run_src vdd_logic vss sg13g2_buf_1

* force the tuning voltage
vforce vtune vss {vtune_v}

* place the oscillator and its coil
xvco outp outn vtune band0 band1 band2 band3 en vb_cml ib_tune vcc vdd vss vco
cw_route_p outp vss 15f ; routes outside the core, as in pll_analog
cw_route_n outn vss 15f ; mirror
xcoil outp outn vcc coil

* Load the tank as the loop does. The second divider stage is left off div_front's outputs,
* because it moved the tank frequency by 2.5e-5 and cost 40% of the CPU time.
xfront outp outn d2_p d2_n run en vb_cml vcc vdd vss div_front
xout outp outn clk_p clk_n en vb_cml vcc vdd vss out_buffer
cload_p clk_p vss 150f
cload_n clk_n vss 150f

* Start the tank with about its final energy. A coil current I holds 2*pi*f*0.552n*I of peak
* differential swing, and 2*start_half across the coil's 3.1 ohm puts I = 2*start_half/3.1 in it.
* The final swing over the frequency, 51 mV/GHz in band 0 to 63 mV/GHz in band 15 at tt, sets
* start_half, so the swing and with it the frequency settle within 0.2 ns.
.param start_half='0.02284 + 1.448e-4*band + 1.399e-5*band*band'
.ic v(outp)={vcc+start_half} v(outn)={vcc-start_half}

.control
set numdgt=10
set vce_peak = 0

* Run each listed band at each listed tuning voltage; sim.band_table rewrites both lists.
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam band = $band
  reset
  foreach mv 300 450 600 750 900
    alter vforce dc = $mv/1000
    tran 2p 0.8n 0 2p

    * time the whole cycles after 0.3 ns
    meas tran edge_first when v(outp)=v(outn) rise=1 td=0.3n
    meas tran edge_second when v(outp)=v(outn) rise=2 td=0.3n
    meas tran edge_last when v(outp)=v(outn) rise=last td=0.3n
    let cycles = floor((edge_last-edge_first)/(edge_second-edge_first)+0.5)
    * Fewer than two cycles gives zero, which the parser rejects.
    let f_b{$band}_{$mv} = (cycles ge 2)*cycles/(edge_last-edge_first)
    print f_b{$band}_{$mv}

    * keep the largest collector-emitter voltage of the core and tail
    let vce_core_p = v(outp)-v(xvco.tail)
    let vce_core_n = v(outn)-v(xvco.tail)
    let vce_tail = v(xvco.tail)-v(xvco.tail_emitter)
    meas tran vce_p max vce_core_p from=0.3n to=0.8n
    meas tran vce_n max vce_core_n from=0.3n to=0.8n
    meas tran vce_t max vce_tail from=0.3n to=0.8n
    if vce_p > $vce_peak
      set vce_peak = "$&vce_p"
    end
    if vce_n > $vce_peak
      set vce_peak = "$&vce_n"
    end
    if vce_t > $vce_peak
      set vce_peak = "$&vce_t"
    end
    destroy all
  end
end

echo vce_peak_v = $vce_peak
.endc

.end
