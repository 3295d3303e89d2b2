# pump: held gates with no DC level

An earlier attempt held the pump's gates while the sampler tracks behind
switches that are open whenever pgate is low. The oscillator decks of the
model bench keep pgate low through their operating point, so the gates hung
on an open switch and the pair's gate alone; their level came from
femtoampere leakage, and the operating point failed at fast ('timestep too
small') and stalled at slow (model bench, design-time run, not in the
repository).

Fix: each held gate has a weak sink to rn, the 0.2 V source of the
cascodes' replica: XMk3 and XMk4 copy a diode (XMr2) fed by a 0.15 um by
20 um PMOS on bp, at 1:53. At DC the gates then sit at rn with 0.19 / 0.12
/ 0.59 uS (tt / slow / fast, op with a gate forced near rn, schematic); in
operation each gate at 0.32 V sinks 5.4 / 1.7 / 27 nA, common to both
sides, during the 2.8 ns it holds. At fast that is some 15 mV of common-mode
droop before the next window, more than planned (the PMOS feed gives more
than its intended 20 nA); the held offset at fast stays -0.16 mV, but a
longer feed device would leave less common-mode step for mismatch to turn
into offset. A plain resistor to vsp was not
taken: a few megohm of rppd or rhigh is hundreds of micrometres long and
loads the 12 fF hold node with its own capacitance, and a subthreshold MOS
to vsp rectifies the tank's swing while the sampler tracks.

Result: every deck of the model bench reached its operating point at fast,
slow and tt (`signoff sim signoff/pesspll.toml model --corner C -j 1`,
schematic, design-time, commit 9eee97c's pump; at fast the oscillator decks
needed ngspice's dynamic gmin stepping, which completed), and the loop bench
at tt ran its settling and in-lock runs through (lock flagged at 1099.8 ns).
