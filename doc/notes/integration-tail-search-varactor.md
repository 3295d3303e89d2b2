# integration: the tail search, the flat tail current and the shifted varactor, not yet taken in

Commit b293a91 took into the design, together: ib_vco all from vdd/4 across
rppd (flat in temperature) with a tail DAC of (32 + 2 code) ib behind a
10.6 kohm, 5.5 pF low-pass; the logic's binary search of the tail code from
code 16 (rtl/pesspll_sequencer.sv, 30 logic bench cases) and its emulation in
the osc, model and loop benches (benches/calrule.py); the varactor's upper
three slices on vcs, vctrl less a threshold from a source follower; the
unsteered pump's Gm raised 15 % (Rdeg 88.3 um) for the lower calibrated
amplitude; a pkdet bench and the row pkdet_trip_spread. It also kept, as
design-time candidates outside the design: tankreg (circuits/tankreg.spice),
the transformer-coupled class-C core of the third class-C attempt
(benches/classc_vco.spice, benches/classc.sp), the steered pump
(benches/pump_steered.spice) and a weak-inversion pkdet
(benches/pkdet_weak.spice), each with its notes.

Its sign-off run (.ci/run in a clean clone with an empty HOME, 8 cores)
ended SIGNOFF FAIL in 39.8 minutes and 228.1 CPU-minutes (over the 200
allowed). Met there, schematic: the crossing ss, 1.26 V, -40 C at last
(5.589 / 6.533 GHz, 14.98 MHz of overlap, 1.498 V); loop_bandwidth_high
3.22 MHz at slow and 4.86 MHz at fast; bandwidth 3.96 to 4.98 MHz and
peaking at most 1.19 dB at both ends of the lock range (model bench);
jitter 0.389 ps at slow, bias 0.234 ps of it; kvco_flatness 7.37 % at fast;
settle 367 / 897 ns and hold 0.053 / 0.048 ps at tt / fast (loop bench);
model_agreement 26.8 % at tt (68.1 % on this design); cold_lock 10.225 to
10.875 us; both planted faults caught. It failed on three things:

- relock_standby 2.021 us at slow (limit 2 us, worst of eight start phases,
  1.36 to 2.02 us over them; model bench). A pump with 9 % more Gm gave
  2.051 us (design-time model bench at slow), so the loop's gain is not its
  cause; not found yet.
- the osc bench at tt and slow: the temperature ends' searches, run on a
  6 ps step to save CPU, met 'timestep too small' on the follower node vcs
  and, on the 4 ps retry, wrote a table whose time does not rise (duplicate
  points near 15 ns). The 3 ps sessions of the integrated branch's earlier
  run (commit 7f7fd8c) had run at tt.
- the loop bench at slow: an oscillator deck at band 7, tail 25, vctrl
  0.432 V stopped at 10 fs on 'timestep too small' at xvco.vcs.

So the design stays as at commit ebf030f, whose sign-off run was green
(SIGNOFF OPEN, 35.0 minutes, 144.2 CPU-minutes), and the integrated work is
kept in the history at commit b293a91 with every figure above. To take it in:
give vcs a defined start (its follower's source node and capacitor, or a
retry of the first step), run the temperature ends' searches on 3 ps again
or cut their cost another way, find what holds the slowest standby exit at
slow, and bring the CI's CPU under 200 minutes (the osc bench took 1526 s at
fast and 900 s at each crossing; the pkdet row's 20 samples about 10
CPU-minutes).
