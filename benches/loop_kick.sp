* oscillator start
* Force the tank apart for the operating point so the core starts at full swing
* within a few cycles, the same way in every run.
.ic v(xpll.outp)={vcc+0.1} v(xpll.outn)={vcc-0.1}
