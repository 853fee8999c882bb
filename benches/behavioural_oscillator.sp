* behavioural oscillator with divider
.subckt behavioural_oscillator vtune fb vdd vss
+ f0=10g k1=270meg k2=0 v0=0.6 fnom=10g n=32 delay=300p phase0=0

* integrate the frequency error in oscillator cycles
bphi vss phi i = 1e-12*(f0 + k1*(v(vtune)-v0) + k2*(v(vtune)-v0)^2 - fnom)
cphi phi vss 1p

* emit the divided edge one divider delay after the count
bfb edge vss v = 0.5*v(vdd,vss)*(1 + tanh(40*sin(2*pi*((fnom*(time-delay) + v(phi)
+ - (f0 + k1*(v(vtune)-v0) + k2*(v(vtune)-v0)^2 - fnom)*delay)/n - phase0))))
rfb edge fb 200
cfb fb vss 5f
.ends behavioural_oscillator
