tauwake pump noise at the lock point
.param v_tune=0.707

* supply with the ac input that .noise needs
vdd vdd 0 dc {vdd} ac 1

* detector outputs through 1 kohm, both switches toward out
vup up_src 0 {vdd}
vupb upb_src 0 0
vdn dn_src 0 {vdd}
vdnb dnb_src 0 0
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k

* pump with its reference ladder and a 20 uA bias fixture
* ibias only biases the servo amplifiers; Icp comes from the ladder across the pump's resistor.
xladder vref_cp tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 ladder
ibias ib 0 20u
ren vdd en 1k
xcp up upb dn dnb vref_cp ib en out vdd 0 cp_dual

* hold out at the lock point and sense the current into the filter
vout out 0 {v_tune}
hout out_sense 0 vout 1

.csparam rail={vdd}

.control
set appendwrite

* pump with both switches on, then both steered to the dump node
noise v(out_sense) vdd dec 5 1e4 1e9
setplot previous
wrdata noise_pump.txt onoise_spectrum
alter vup dc = 0
alter vupb dc = $&rail
alter vdn dc = 0
alter vdnb dc = $&rail
noise v(out_sense) vdd dec 5 1e4 1e9
setplot previous
wrdata noise_pump.txt onoise_spectrum
.endc
.end
