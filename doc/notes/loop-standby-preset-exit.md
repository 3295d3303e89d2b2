# relock: a standby exit that presets took over 2 us

The held filter (loop-standby-preset.md) mended the relock only for a
standby shorter than HOLD_PCLK, left in the mode it was entered. A longer
standby, or one left into the other mode, preset vctrl and C1 to vmid and
pulled back to the held code's lock point. With the model bench's standby
relocks extended to those exits (a standby of HOLD_PCLK cycles or more, and
exits into the other mode, at the three lock points and eight start phases),
the logic as it was gave 1.84 / 2.06 / 2.18 us at tt / slow / fast: the long
exit 2.06 us at slow with the lock point 7.12 MHz below 32 fref at vmid, the
exit into 6.4 GHz 2.18 us at fast at -6.73 MHz (model, design-time runs of
model/scenarios.sv on the model bench's parameter files of commit 908889e).

Cause, read from the model's traces:
- The preset exit waited out the 30-cycle bias wait and only then gave the
  helper's first pulse, 31 to 32 cycles for a lock point half a step away,
  so the loop started 0.3 us after the bias had settled.
- The 32-cycle block after the pulse's, in which the loop captures, was
  judged. At fast its rotation of 2 quadrants came from the capture itself,
  and the helper's answer pushed C1 16 mV past the lock point.

Fix, in the sequencer alone:
- The preset exit presets for PRESET_WAIT cycles and then gives the first
  pulse within the bias wait, with the transconductor off. The pulse needs
  the bias and pgate, not the oscillator, and its rest, if any, runs on after
  the release. The oscillator starts on the exit mode's held codes.
- The block in which the first pulse ends and the next are not judged.

A mode change still presets and gives the first pulse at the release, as the
settling run on transistors does.

relock_standby is now the worst of the held, the long and the other-mode
exits: 1.58 / 1.82 / 1.46 us at tt / slow / fast, and the held exit stays at
1.341 / 1.51 / 1.30 us (model bench, sign-off run of commit 9b46bda).

Attempt, left out: the first pulse at 4.25 cycles a rotation quadrant, the
model's need at tt (a quadrant is 10.5 mV of C1 at the model's 74 MHz/V, and
the model's helper moves C1 2.5 mV a cycle), against 3.5. It gave 1.53 /
1.83 / 1.50 us, but on transistors the settling run at tt (band 22, search
rotation +9) took 39 cycles to move C1 104 mV, 16 mV past where the loop
held, and settled in 1142 ns against its 1000 ns row (design-time loop bench
run). There the helper moves C1 2.67 mV a cycle and Kvco is 82 MHz/V, so a
quadrant needs 3.6 cycles: the model asks 17 % more than the transistors.
4, 4.5 and 3.5 cycles gave 2.02 (a slip at one phase), 1.78 and 1.82 us at
slow in the model.

Over 32 start phases instead of eight (design-time runs of this fix), the
worst reads 1.59 / 2.07 / 1.46 us, and the held exit 1.43 / 1.66 / 1.39 us.
At slow the first pulse, sized for the transistors, leaves the model's C1
37 mV short of a lock point 7.12 MHz above vmid. The pump then holds vctrl
above C1 with 88 % of its largest mean current (1.63 uA at slow, 42 mV
across R1), so the phase sits near the sampler's peak and, from some start
phases, slips once before the loop's zero (R1 C1, 0.36 us) brings C1 back.
