# Flow: detector reset missed its falling edge

## What failed

After the clock tree was built, the first timing at the slow corner (1.08 V, 125 C, 5% derates,
placement parasitics) showed two setup misses on pfd_rst:

| path | slack |
|---|---|
| sequencer's pfd_rst_req to the falling-edge pfd_rst flop | -0.18 ns |
| pfd_rst flop to the pfd_rst pin, 1.0 ns output delay | -0.27 ns |

## Cause

The falling-edge flop samples a request from the divided-clock domain half a reference period
(1.6 ns) after the edge that launches it. The divided clock reaches its registers 1.3 to 1.5 ns
after the reference pin at this corner (the reference tree, the divider's clock-to-output, its
root buffer and the tree), so the request arrived right at the falling edge. In silicon the
flop would have gone metastable or taken the request a reference cycle late.

The output path is launched on the falling edge and must settle before the next rising edge at
the detector. With the flop's clock latency and clock-to-output, about 0.75 ns of the 1.6 ns are
spent inside the block, which left nothing for a 1.0 ns output delay.

## Fix

The request now passes a rising-edge flop (`pfd_hold`) beside `run`, which has a full reference
period, and the falling-edge flop takes it from there. pfd_rst now moves one reference cycle
later than before, still midway between edges. The logic bench passed all nine cases and the
reset test after the change (`signoff sim signoff/tauwake.toml logic`).

The output delay of pfd_rst was set to 0.5 ns. The 1.0 ns was a first guess. The detector's
reset loop, measured as its up pulse at zero offset, takes 221 ps at ss_hot (`benches/pfd_tb.sp`,
schematic), so 0.5 ns still leaves its reset gate margin. The worst setup slack of the routed block at the slow corner, 0.229 ns, is on
this output (flow bench, extracted layout). With the 322.265625 MHz reference the same layout
keeps 0.189 ns, in a hand run of the flow's timing script with the reference period set to
3.103 ns.
