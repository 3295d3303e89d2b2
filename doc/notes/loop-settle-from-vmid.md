# loop: the lock point does not settle within 1 us of the preset

The settling run at tt (benches/loop.py by hand on the committed deck,
schematic blocks with the fitted oscillator, the logic in d_cosim) starts
from vmid (0.6106 V) on band 23, tail code 8, 7.33 MHz slow and 0.92 rad
late. The preset is released at 46.6 ns. Over the first block the sampler
alone cannot pull in: the phase slips a cycle every 145 ns and C1 stays
within 4 mV of vmid. The logic judges its first 32-cycle block at 386 ns
and drives up for 21 cycles (to 596 ns), which lifts C1 to 0.685 V, 77 % of
the 96 mV that the residual needs at 80.7 MHz/V. The sampler then holds the
phase, but C1 is still about 20 mV below vctrl, so the loop holds a held
error of 40 to 45 mV (well outside wincmp's window) to pump the rest through
R1. C1 climbs at about 16 uV/ns and its gap closes with a time constant near
600 ns. At 1050 ns the lock point still drifts 3.07 ps over the last 20
periods (limit 0.2 ps), settled has been low for the last 32 periods, and
lock has not been flagged. Extrapolated from that decay, settled rises about
1.5 us and lock about 1.9 us after the release; not run.

Cause: the helper is quantised and late. It acts only after a whole block
(320 ns), its pulse is four cycles a quadrant of the block's rotation, so a
correction is left with up to half a quadrant (0.8 MHz, 10 mV of C1) plus
what the 10 uA current falls short of the logic's four cycles a quadrant,
and every volt the helper leaves on C1 settles through the loop's slow pole.

Fix: none within the helper's own path. A stronger helper changes the first
correction's size but not the quantisation or the slow pole. The options
are the filter's zero and damping (a faster slow pole), the helper fed into
C1's node (a port of pump and lpf, so a change of the top level), and an
earlier, finer first helper decision in the logic.

## Attempts and the fix (design-time runs of the loop bench, schematic)

All runs below are `signoff sim signoff/pesspll.toml loop` at one corner,
with the block runs and the fit of a first run reused for the later ones;
the settling deck ran 0.41 to 0.60 s a simulated ns on this machine.

1. The helper's first pulse at the release, sized by the search's own
   rotation at vmid (the settling run's logic is given it as ROT; +9
   quadrants a window at tt), 2 cycles a quadrant, the block helper as
   before. tt: the pulse moved C1 by 39 mV of the 82 mV needed, since the
   sampler, which sees a tank that the helper's kick across R1 has pulled
   away, pumped against it; the sampler then held at the edge of its range
   (held error -120 to -180 mV) and slewed C1 at about 1.6 uA. Lock not
   flagged, drift 12.2 ps at 900 ns.
2. 4.5 cycles a quadrant: C1 reached 0.521 V against a final 0.5276 V, the
   capture then pulled it 5 mV further, and the rest crept back at 0.4 uA.
   Lock not flagged, drift 1.37 ps at 900 ns.
3. 4 cycles a quadrant, the run up to 1.4 us: C1 stopped 11 mV short; the
   pulse's effect on C1 was not monotonic in its width (17.6 mV for four
   cycles here against 2.2 mV a cycle on average), because how hard the
   sampler pumps against the helper depends on the phase. Lock not flagged
   by 1.4 us; drift 0.38 ps.
4. The pump's transconductor off while up or dn is high (circuits/pump.spice,
   and the model's pump alike), 4 cycles a quadrant: C1 now fell at a
   steady 0.265 mV a cycle of the pulse (4.9 uA mean), 98 mV for 37 cycles,
   18 % past the 83 mV needed. Stopped at 500 ns.
5. As 4, 3.5 cycles a quadrant (rtl/pesspll_sequencer.sv):

| corner | band, start error, rotation | settle_ns | lock flagged | drift at the end | hold_pp | lock_sign | power |
|---|---|---|---|---|---|---|---|
| tt | 22, +7.05 MHz, +9 | 797 | 1229.8 ns | 0.089 ps at 1300 ns | 0.089 ps | 1 | 14.52 mW |
| slow | 11, -0.50 MHz, 0 | 587 | 659.8 ns | 0.191 ps at 1000 ns | 0.191 ps | 1 | 12.47 mW |
| fast | 37, +1.72 MHz, +2 | 777 | 1009.9 ns | 0.141 ps at 1100 ns | 0.143 ps | 1 | 15.47 mW |

At tt the pulse ends about 340 ns after the release with C1 within 1 mV
of its final value, and the phase is within 1 ps of its final value from
about 800 ns. Lock is flagged late (1230 ns) because from 500 to 850 ns the
held error sits at -25 to -30 mV, beyond wincmp's -20.7 mV edge: the pump's
offset (the loop holds at about -11 mV, pump-track-offset) leaves the
window 9 mV of margin on that side. The tt and fast runs stopped with lock
flagged inside the judged last periods, so settled_low was not read there;
the run now stops only once lock rose before them (up to 1.6 us).

What is left is the loop's slow pole, about 230 ns by its own figures
(zero at 550 kHz, zeta near 1.2), which a settling from a 1 rad start
with a drift under 0.2 ps needs about 700 ns for in any case (a linear
model of the loop at its R1, C1 and C2; R1 and C1 changed by a fifth
either way save 10 to 20 % of that and cost bandwidth or peaking margin).
