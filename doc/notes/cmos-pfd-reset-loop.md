# pfd: reset loop too slow with edge flops

## What failed

The first detector used two positive-edge flops built from six NAND gates each (d tied high), cleared through a NAND of both outputs, two delay inverters and a clear driver. In `benches/pfd_tb.sp` at tt (schematic) the up and dn pulses at zero offset were about 560 ps wide, and the clear pulse about 470 ps. Removing the delay inverters still left 390 ps.

## Cause

Every node of the edge flop fans out to three or four gates, and a loaded minimum NAND in this kit takes 60 to 100 ps. The clear has to pass the clear driver and two gates inside each flop before the output falls, so the loop is six or seven loaded gates long.

## Fix

The detector was rebuilt as a four-gate latch per side (edge NAND, reset latch, output NAND3) with one shared reset gate that also takes `rst`. The reset gate drives the output NAND3s through two inverters, so the pulses reach full level before they end. The edge inputs sit at the foot of the reset gate's stack, which makes the reset delay nearly the same whichever input arrives last. The up pulse at zero offset is now 160 ps at tt, 221 ps at ss_hot and 117 ps at ff_cold (`benches/pfd_tb.sp`, schematic).
