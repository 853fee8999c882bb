# Loop: where the ten-cycle run places its reference

## What failed

With the extracted div_front in the loop, the first hand runs of the loop bench gave a correction
ratio of 0.24 at ss_hot (limit 0.5) and 0.55 at tt, against 0.56 and 0.77 before, and at ff_cold
the ten-cycle run's first offset was -650 ps instead of about +20 ps.

## Causes

Two faults of the bench's start, both from the dividers starting from rest at time zero (the
power-up holds the tank still):

- The fit run stepped at 2 ps and the ten-cycle run at 3 ps. The CML chain's division phase is
  settled by the first few toggles, and at ff_cold the two step sizes settled it differently:
  the cml2cmos output first rose at 1.84 ns in the fit run and 1.20 ns in the ten-cycle run, so
  the reference placed from the fit's feedback edges landed 650 ps after the ten-cycle run's own.
- cml2cmos couples the followers to its amplifier through 0.4 pF and a 5.7 kohm divider, a time
  constant of about 2.3 ns. From rest the coupling caps hold the static levels, and while they
  recharge the stage's delay falls: 412, 371, 360, 356 and 355 ps at the first five feedback
  edges at ss_hot. The reference came at the second feedback edge, at 3.2 to 3.8 ns, so the
  loop saw the feedback edge move 42 ps earlier in the first cycle on its own, and corrected less
  than the model, which was given the first offset as a lasting error.

## Fix

The fit run now steps at the ten-cycle run's 3 ps, so the two runs take the same steps until the
detector's release and start the dividers alike. Its tank frequency is corrected for the
trapezoidal rule's phase lag at that step, (2/h) tan(pi f h), which is 0.3% at 10 GHz and agreed
with the 0.15% between 2 and 3 ps seen before. The fit runs to 7.4 ns, the reference waits for
the first feedback edge after 5.7 ns (the third), and the divider delay and the frequency are
read after 4.5 ns. With that, the hand runs gave correction ratios of 0.83, 0.81 and 0.89 at tt,
ss_hot and ff_cold, first offsets of 38.0, 30.9 and 36.5 ps, and 32 counts in each of the ten
cycles (schematic with the extracted div_front).

The delay still settles by about 16 ps after the reference at ss_hot. A smaller coupling time
constant in cml2cmos would remove it and shorten the divider's restart after standby, but it also
changes the edge rate that the feedback and reference paths' vdd slopes are matched on (note
fbpath: vdd slopes diverged at ss_hot), so it was not changed here.
