# cml: input bias sinks beyond BVceo at ff_cold

## What failed

div_front and out_buffer bias their AC-coupled input bases from a resistor to vcc and an npn13G2 sink on the gated vb_cml. With the sink's collector on the bias node, its Vce reached 1.76 V in out_buffer and 1.57 V in div_front at ff_cold (`benches/out_buffer_tb.sp` and `benches/cml_chain_tb.sp`, schematic).

## Cause

The bias nodes sit at vcc - 0.55 V (out_buffer) and vcc - 0.9 V (div_front), while the sink's emitter sits near 0.4 V. At 2.625 V that leaves 1.3 to 1.7 V across the sink.

## Fix

An rppd now sits in series with each sink's collector (`xrdc`, 5 kohm in out_buffer and 3 kohm in div_front). It drops 0.4 to 0.7 V at the 0.14 mA sink current and leaves the bias node unchanged. The largest Vce in out_buffer is now 1.30 V at tt and 1.29 V at ff_cold, on the output pair (`benches/out_buffer_tb.sp`, schematic).
