* oscillator start
* Force the tank 10 mV apart for the operating point. The coil then carries a few mA,
* so the core reaches full swing within a nanosecond, the same way in every run.
.ic v(xpll.outp)={vcc+0.005} v(xpll.outn)={vcc-0.005}
