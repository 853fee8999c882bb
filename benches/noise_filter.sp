tauwake loop filter resistor noise at the lock point
.param v_tune=0.707

* filter with every node held, sensing R0 at c0 and R3 at vtune
* vfcp carries the ac input that .noise needs; nothing reads the input-referred noise.
xfilter fcp fc0 ftune 0 loop_filter
vfcp fcp 0 dc {v_tune} ac 1
vfc0 fc0 0 {v_tune}
vftune ftune 0 {v_tune}
hr0 r0_sense 0 vfc0 1
hr3 r3_sense 0 vftune 1

.control
set appendwrite
noise v(r0_sense) vfcp dec 5 1e4 1e9
setplot previous
wrdata noise_filter.txt onoise_spectrum
noise v(r3_sense) vfcp dec 5 1e4 1e9
setplot previous
wrdata noise_filter.txt onoise_spectrum
.endc
.end
