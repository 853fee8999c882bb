# Flow: no clock tree on the divided clock

## What failed

In the first run of the stock flow, the clock tree builder built trees for ref_clk and fb but
skipped the divided clock with CTS-0105 ("Net already has clock buffer output24. Skipping").
The divided clock's net then drove its 205 registers from one sg13g2_buf_4, detailed routing
warned of a net with 207 pins, and detailed routing alone took 704 s of wall time.

## Cause

The divided clock also leaves the block on the ctrl_clk pin, and the flow puts a buffer at every
output port. The tree builder skips any clock net that already carries a buffer that the flow
inserted, and the port's buffer sat on the clock's net.

A generated clock needs a pin of its own as well. The flow's notes for this kit report that the
tree builder crashes on a generated clock at a register's output, so that form was not tried here.

## Fix

`ref_divider` now has two outputs. Under `SYNTHESIS` the logic's clock passes an instantiated
sg13g2_buf_4 (`divider.root`), on whose output the SDC defines ctrl_clk. The ctrl_clk pin takes
the register's output beside it (`clk_out`), so the port's buffer sits on a net that the tree
builder does not own. In simulation both outputs are plain assignments. The pin is timed as its
own generated clock (ctrl_clk_out) from the same reference edge, and the register port's budgets
count from it. The tree builder now clusters the 205 registers under 33 leaf buffers, and no net
of the routed block breaks Liberty's fanout limit of 8 at the slow corner.
