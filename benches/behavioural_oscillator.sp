* behavioural oscillator with divider
.subckt behavioural_oscillator vtune fb vdd vss
+ f0=10g k1=270meg k2=0 v0=0.6 fnom=10g n=32 delay=300p phase0=0 cvtune=1f

* load vtune as the tuning port does
cport vtune vss {cvtune}

* fitted frequency error against tuning voltage
* Clamp the tuning voltage so wild Newton iterates at the operating point cannot overflow.
bdf df vss v = f0 - fnom + k1*(min(max(v(vtune,vss), 0), 2) - v0)
+ + k2*(min(max(v(vtune,vss), 0), 2) - v0)^2

* integrate the frequency error in oscillator cycles
* Integrate only after time zero and give phi a dc path, so every operating point has phi at 0.
bphi vss phi i = time > 0 ? 1e-12*v(df) : 0
cphi phi vss 1p
rphi phi vss 1e12

* emit the divided edge one divider delay after the count
* The edge is slow enough (about 150 ps) for the 50 ps steps to resolve it, and two inverters
* sharpen it. A 13 ps edge from the source alone was caught only at the next time point, so its
* time at the detector moved in steps of the time grid.
bfb edge vss v = 0.5*v(vdd,vss)*(1 + tanh(4*sin(2*pi*((fnom*(time-delay) + v(phi)
+ - v(df)*delay)/n - phase0))))
xsharp_a edge_b edge vdd vss sg13g2_inv_1
xsharp_b fb edge_b vdd vss sg13g2_inv_1
.ends behavioural_oscillator
