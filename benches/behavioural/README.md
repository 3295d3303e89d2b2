# Behavioural loop

Stand-ins for the PLL's analog blocks, used to close the loop in plain
ngspice before the transistor blocks exist and kept for later settling runs.
They are never part of the IP. Each file defines a subcircuit with the same
name and ports as its transistor block, so a transistor block is swapped in
by changing one `.include`.

| file | stands for | modelled |
|---|---|---|
| `vco.spice` | class-C oscillator with its tank | f = f0 + fstep·(band code − 32) + kvco·(vctrl − 0.6), f0 6.4 GHz, kvco 70 MHz/V, fstep 20 MHz; vdd ± 0.3 V·sin behind 100 Ω a side; tail[4:0] ignored |
| `sampler.spice` | AC-coupled track-and-hold | 100 fF coupling into 20 fF hold: 0.83 of (inp − inn), 0.48 V/rad at 0.3 V a side; held at the fall of clk_s; eq resets the pair to 0.4 V |
| `pump.spice` | gated transconductor | 13 µS with a soft limit at ±10 µA while pgate is high; up/dn add ±5 µA |
| `lpf.spice` | passive loop filter | 15 kΩ + 30 pF, 0.6 pF; preset to vmid through 100 Ω |
| `refbuf.spice` | reference input and phase logic | eq for 0.15 ns after the rise, clk_s from 0.2 ns after it to the fall, pgate from 0.2 ns after the fall to the rise; about 20 ps edges |
| `bias.spice` | bias currents and voltages | vmid 0.6 V, lvl vdd/2, 20 µA into each ib pin |

The coil has no stand-in: the behavioural vco holds its own tank, so its
ports omit lp, ln and ct. Supply currents are the plan's power budgets drawn
as constant currents, not measured power.

Decks (run from the top after `make headers`, as
`SPICE_USERINIT_DIR=build/spice ngspice -b benches/behavioural/deck`; they write their tables
into the current folder):

- `loop.sp`: the loop acquiring from 0.3 rad late; phase error per
  reference cycle, settling, ripple, wall time; writes loop.txt.
- `loop_step.sp`: 5 ps reference delay at 300 ns from lock; rise and overshoot.
- `loop_linear.sp`: the same loop in the continuous phase domain from the
  plan's gains: closed-loop −3 dB, peaking, rise and overshoot to compare.
- `vco_free.sp`: the oscillator's frequency over 600 ns against its equation.

Lock point: the falling zero crossing of v(outp) − v(outn) at the sampling
instant. With positive gm and kvco a late VCO holds a positive sample, the
pump raises vctrl and the VCO catches up; the rising crossing repels.

## Settling run stand-ins

The loop bench's settling run (benches/settle.sp) keeps bias, refbuf, sampler,
pump, lpf and wincmp on transistors and replaces only the oscillator and the
dividers, with values that benches/loop.py fits at the corner and writes into
settle.inc in its run folder. These two files have ports of their own.

| file | stands for | modelled |
|---|---|---|
| `settle_vco.spice` | oscillator, coil and tank | f = f_mid + k1·(vctrl − vmid) + k2·(vctrl − vmid)², through three transistor runs at the search's band and the calibrated tail (vmid and vmid ± 0.15 V); amplitude and common mode of the run at vmid; a voltage source behind the coil's parallel loss resistance a side (Q·ω·L, about 400 Ω), so the sampler switches against a resistive tank; the oscillator's capacitance on vctrl (the filter's C2 with and without it); the excess phase theta as a port |
| `settle_dividers.spice` | divq, qbuf, div2, tspc16 and iqsamp | cnt from the oscillator's phase over 64, sgn_i and sgn_q from its phase over 2 (Q lagging), sampled on clk100's rise by XSPICE flip-flops; digital outputs |

