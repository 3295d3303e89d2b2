# osc bench: no operating point at ss, 1.26 V, -40 C

The osc bench at ss, 1.26 V, -40 C found no operating point and ran into
its 45-minute time-out in the sign-off runs of commits c113292 and
244096e. By hand, its first calibration deck failed Newton, gmin and source
stepping; ngspice's transient op reached a point without the deck's .ic
lines, and failed with them.

Cause: the bench holds the pump, the preset and the sampler's switches off,
so vctrl, C1 and the hold nodes have no DC path; only gate and junction
leakage set them, and at ss cold those are femtoamperes. Taking out one
block at a time (op of the same deck, schematic) pointed at the sampler and
wincmp, whose gates hang on the hold nodes: without either, Newton
converged at once. Setting wincmp's latches with .nodeset made it worse.
With 1 Tohm from every node to ground (ngspice's rshunt) the operating
point converges at once, vctrl reading 0.72 V (0.41 V with 1 Gohm: a
floating node), and the calibration deck ran in 22 s.

Fix: the osc bench's decks carry `.option rshunt=1e12`. 1 pA at 1 V moves a
20 fF hold cap by 0.25 uV over a reference period, far below the sampler's
figures. The other benches hold vctrl on a driven preset or a running pump
and are not run at that crossing.

What it shows now (signoff sim osc --corner slow --at vdd=1.26 --at
temp=-40, schematic): the calibration counts codes 8 to 24 and reaches 168
mV a side at code 24 without pkdet tripping, so the bench stops there with
the calibration's failure in under 6 minutes; that miss stands in
doc/notes/vco-tail-current-corners.md.
