# Register writes lost after reset

## What failed

Writes to the override register made right after rst_n rose were lost, and
the control register read 0x00 instead of its reset value (cases registers and
loss_of_lock of the logic bench).

## Cause

rst_n clears every flop at once, but the main clock domain leaves reset only
after two flops on ctrl_clk, that is two ctrl_clk cycles (eight reference
cycles) after rst_n rises. The register port ignores writes and reads zero
until then.

## Fix

The release is kept, because it gives the main domain a clean reset edge. You
must wait at least three ctrl_clk cycles after rst_n rises before using the
register port; the bench waits four.
