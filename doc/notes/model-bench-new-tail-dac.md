# model: the model bench did not run on the new tail DAC

With the tail DAC at 32 + 2 code ib and ib_vco flat, the model bench was
run at design time from a copy whose amplitude probes were moved from tail
codes 8 and 16 to 16 and 24 (at slow code 8 is below the tank's start-up
current: 48 ib of 16.2 uA, where code 16 reads 82.8 mV and code 24
170.1 mV a side in the osc bench's search) and whose noise budget counted
the DAC's filter resistor with the tail devices. None of the three runs
gave figures:

- slow: the oscillator's -40 C drift run found no operating point ("trouble
  with node xbias.enb"). The same deck's operating point is found with the
  earlier bias and the new DAC, and with the new bias and the earlier DAC
  (0.05 ns design-time reruns of that deck), so it is the two together at
  ss, 1.14 V, -40 C; the deck has no rshunt, where the osc bench's has.
- tt and fast: the sampler fit stopped on "the samples leave a quadrant of
  the VCO's phase empty". The bench extrapolated the calibrated code
  linearly from its two probes (11 at tt, where the search ends on 14), and
  set the swept run's detuning from the probes' frequencies, so the sweep
  sat on the wrong frequency.

Cause: the model bench's amplitude probes, its linear calibrated code and
its start from params_default.txt's tail_start belong to the counting
calibration and the old DAC. Fix (not made here; the model bench is
another block's): take the tail code from the logic's search as the osc
bench runs it (benches/calrule.py), probe codes that oscillate at every
corner, and give the oscillator decks rshunt as the osc bench's have. Until
then jitter_ps, the bias share and loop_bandwidth_* are not measured on
this design.

Fix of the operating point: the oscillator decks of the model bench carry
rshunt = 1 Tohm, as the osc bench's do. The -40 C drift deck at slow
(band 7, tail 20, vctrl 0.582 V) then finds its operating point; without it
dynamic gmin, true gmin and source stepping all fail (design-time op of
the sign-off run's deck). A terminal of 1 Tohm draws 1 pA a volt.
