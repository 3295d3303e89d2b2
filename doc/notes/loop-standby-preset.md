# relock: every standby exit threw away the lock point

relock_standby read 1.78 us at slow (model bench), but only from the one
lock point that the model's linear bank gave there: the searched code 4.5
MHz above 32 fref at vmid. A part's lock point lies anywhere within half a
band step of vmid. With the model's bank moved so that the searched code
sits 7.12 MHz above and below the target (half the 15.0 MHz mean step less
half a rotation quadrant), the same eight start phases gave 2.031 us, and
2.341 us with the pump's charge per held volt as the sampler delivers it
and refbuf's start after en (pump-window-held-error.md,
refbuf-standby-divider.md). Model, the logic as it was, on the model bench's
parameter file at slow (sign-off run of commit 42613f3).

Cause: each exit preset vctrl and C1 to vmid, so the loop had to pull back
to the held code's lock point through the helper and slips, as after a mode
change, while nothing about that point had changed in standby.

Fix: a standby entered from lock and left in the same mode keeps the filter
where the loop held it. The exit applies no preset and no helper pulse sized
at vmid, so only the phase remains to find. The filter droops by leakage
(0.127 mV/us at slow, benches/hold.sp, schematic), and the relock grows with
the droop: 1.65, 1.80, 1.89 and 2.12 us for 20, 40, 60 and 80 mV at slow
(model/scenarios.sv with +standby_droop_mv, design-time runs). The register
block therefore counts the standby in pclk, and after HOLD_PCLK cycles
(20000, 200 us at 100 MHz, about 25 mV at slow) the exit presets as before.
A first 32-cycle block after a held exit that still turns by 8 quadrants or
more (12 MHz) presets too, for a pclk stopped through a long standby.
relock_standby is now the worst over the searched code's own lock point and
points half a step above and below vmid: 1.341, 1.51 and 1.30 us at tt,
slow and fast (model bench, sign-off run of commit 42613f3).
A first-block threshold of 4 quadrants was tried first: it preset an 80 mV
droop and took 2.32 us where the held filter's own pull-in takes 2.1 us.
