* vco transient bench
.param vtune_v=0.6
.param band=8
.options method=trap rshunt=1e12
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* apply supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcc_bias vcc_bias 0 {vcc}

* make vb_cml with the contract fixture
ibref vcc_bias nref 0.5m
xref nref nref ref_emitter vss npn13G2 Nx=1 ; contract unit reference, 0.5 mA
xref_degen ref_emitter vss vss rppd w=1u l=2.8u b=0 ; 800 ohm contract emitter resistor

* drive band bits and enable through buffers
.param bit0='band-2*floor(band/2)'
.param bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)'
.param bit3='floor(band/8)-2*floor(band/16)'
vb0 src0 vss pulse({vdd*bit0} {vdd*bit0} 0 50p 50p 1 2)
vb1 src1 vss pulse({vdd*bit1} {vdd*bit1} 0 50p 50p 1 2)
vb2 src2 vss pulse({vdd*bit2} {vdd*bit2} 0 50p 50p 1 2)
vb3 src3 vss pulse({vdd*bit3} {vdd*bit3} 0 50p 50p 1 2)
ven src_en vss pulse({vdd} {vdd} 0 50p 50p 1 2)
xbuf0 band0 src0 vdd vss sg13g2_buf_1
xbuf1 band1 src1 vdd vss sg13g2_buf_1
xbuf2 band2 src2 vdd vss sg13g2_buf_1
xbuf3 band3 src3 vdd vss sg13g2_buf_1
xbuf_en en src_en vdd vss sg13g2_buf_1

* set the tuning voltage
vtune vtune vss {vtune_v}

* place the oscillator and its coil
xvco outp outn vtune band0 band1 band2 band3 en nref vcc vdd vss vco
xcoil outp outn vcc coil

* kick the tank
.ic v(outp)={vcc+0.1} v(outn)={vcc-0.1}

.tran 2p 4.3n 0 2p

* measure frequency, swing and current after 2 ns of settling
.meas tran cross_first when v(outp)=v(outn) rise=1 td=2n
.meas tran cross_last when v(outp)=v(outn) rise=20 td=2n
.meas tran freq_ghz param='19/(cross_last-cross_first)*1e-9'
.meas tran swing_max max par('v(outp)-v(outn)') from=2n to=4.3n
.meas tran swing_min min par('v(outp)-v(outn)') from=2n to=4.3n
.meas tran amplitude_vpp param='swing_max-swing_min'
.meas tran ivcc_avg avg i(vvcc) from=2n to=4.3n
.meas tran ivcc_ma param='-ivcc_avg*1e3'

* measure collector-emitter and thin-oxide peaks
.meas tran vce_core_p max par('v(outp)-v(xvco.tail)') from=0.5n to=4.3n
.meas tran vce_core_n max par('v(outn)-v(xvco.tail)') from=0.5n to=4.3n
.meas tran vce_tail max par('v(xvco.tail)-v(xvco.tail_emitter)') from=0.5n to=4.3n
.meas tran vce_max param='max(max(vce_core_p,vce_core_n),vce_tail)'
.meas tran thin_gate_bulk max v(xvco.var_hi_p) from=0.5n to=4.3n
.meas tran thin_gate_tune max par('v(xvco.var_hi_p)-v(vtune)') from=0.5n to=4.3n
.meas tran thin_bank_off max par('v(xvco.bank3_p)-v(xvco.gate3)') from=0.5n to=4.3n
.meas tran vbc_core_p max par('v(xvco.base_p)-v(outp)') from=2n to=4.3n
.meas tran vbc_tail max par('v(xvco.tail_base)-v(xvco.tail)') from=2n to=4.3n

.end
