# fbpath: vdd slopes diverged at ss_hot

## What failed

With the first self-biased differential stage (nmos pairs 1 um, pmos pairs 2 um, about 20 uA) in both cml2cmos and ref_buffer, `benches/fbpath_tb.sp` gave a feedback-minus-reference vdd sensitivity of -141 ps/V at ss_hot (schematic), against the 30 ps/V limit. At tt it was 18 ps/V and at ff_cold -6 ps/V.

## Cause

Each path had about 2000 ps/V of vdd sensitivity at ss_hot, most of it in the slow differential stage and the first inverter after it. The two stages see different inputs (the divided cml front at a common mode of 0.58 V versus the 50 ohm reference at 0.60 V with 100 ps edges), so a few percent of difference in their slopes already breaks the limit.

## Fix

The differential stage was widened three times in both blocks. Each path's slope fell to about 1440 ps/V at ss_hot, and the difference is now -12 ps/V at ss_hot, 14 ps/V at tt and 0 ps/V at ff_cold. The margin still rests on two 1400 ps/V slopes matching to 2%, so the input common mode and edge rate of the two stages should be kept alike when either block is changed.
