* oscillator band table with the loop's loads
.param band=0 vtune_v=0.6
.param bit0='band-2*floor(band/2)'
.param bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)'
.param bit3='floor(band/8)-2*floor(band/16)'
.options method=trap rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
vlogic vdd_logic 0 {vdd}

* make vb_cml with the bias block
xbias en vb_cml ib_cp ib_pre ib_win vcc vdd vss bias
vpin_cp ib_cp vss {vdd-0.5}
vpin_pre ib_pre vss {vdd-0.5}
vpin_win ib_win vss {vdd-0.5}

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
xvco outp outn vtune band0 band1 band2 band3 en vb_cml vcc vdd vss vco
xcoil outp outn vcc coil

* load the tank as the loop does
xfront outp outn d2_p d2_n run en vb_cml vcc vdd vss div_front
xdiv4 d2_p d2_n d4_p d4_n run en vb_cml vcc vdd vss cml_div2
xout outp outn clk_p clk_n en vb_cml vcc vdd vss out_buffer
cload_p clk_p vss 150f
cload_n clk_n vss 150f

* Start the tank with about its final energy. The 54 mV across the coil's 3.1 ohm puts 17 mA
* in the coil at time zero, which is the current of a 0.6 V peak differential swing.
.ic v(outp)={vcc+0.027} v(outn)={vcc-0.027}

.control
set numdgt=10
set vce_peak = 0

* run every band at five tuning voltages
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam band = $band
  reset
  foreach mv 300 450 600 750 900
    alter vforce dc = $mv/1000
    tran 2p 1.85n 0 2p

    * time ten cycles at the end of the run
    meas tran edge_first when v(outp)=v(outn) rise=1 td=0.6n
    meas tran edge_last when v(outp)=v(outn) rise=11 td=0.6n
    let f_b{$band}_{$mv} = 10/(edge_last-edge_first)
    print f_b{$band}_{$mv}

    * keep the largest collector-emitter voltage of the core and tail
    let vce_core_p = v(outp)-v(xvco.tail)
    let vce_core_n = v(outn)-v(xvco.tail)
    let vce_tail = v(xvco.tail)-v(xvco.tail_emitter)
    meas tran vce_p max vce_core_p from=0.6n to=1.85n
    meas tran vce_n max vce_core_n from=0.6n to=1.85n
    meas tran vce_t max vce_tail from=0.6n to=1.85n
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
