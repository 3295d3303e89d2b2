# pump: output offset from channel-length modulation

The loop held lock at tt with about -24 mV of held error, outside wincmp's
window (loop-settled-offset.md), because the pump's output was not zero at
zero input. benches/pump.sp reads the output current at zero input with the
output held across the lock range (vmid +- 0.1 V), and the charge per
reference period of a second pump gated by refbuf into the filter.

Cause: systematic, not mismatch. The sink device (M4) had its drain at
vctrl and its reference diode (M3) at one Vgs, 0.36 V; the source device
(M8) had vdd - vctrl against its diode's 0.53 V; and M6 worked into p6 while
M5 sat at one Vgs. With channel-length modulation the output was zero only
where vctrl equals p6 (0.67 V at tt) and moved by 2.7 uA/V about it. Over
the lock range the offset ran from +0.42 to -0.11 uA at tt, +0.27 to -0.20
at slow and +0.66 to +0.05 at fast. The gated runs add the mirrors'
switching: the source path has two mirrors and the sink path one, so at
zero input the charge per period was +0.92 fC at tt, +0.56 at slow and +1.53
at fast, or +0.26, +0.17 and +0.44 uA over the on-time (pump bench,
schematic, the previous pump).

Fix: wide-swing cascode mirrors. Every mirror device, reference and output
alike, sits at 0.2 V of drain voltage, set by cascodes whose gates are held
by an always-on replica on a 40 kohm rppd (10 uA more from vdd). The
references stay diodes at their own gates, so o1, o2 and p6, the input
pair's headroom and the mirrors' memory are as before. Small cascodes
(1 um and 2 um by 0.3 um) matter: with 4 um and 8 um by 0.5 um the nodes
between mirror and cascode swing with each pulse, and the charge per period
at zero input read -1.04 fC at slow. Self-biased cascodes (a resistor in
each diode's path) put their gates on the signal nodes, added memory of
their own (-4.7 fC at tt) and cut the saturation current to 4.2 uA by
raising the input pair's drain. Rdeg went from 60 to 59 kohm to hold Gm at
tt.

Result (pump bench, schematic, bias's own ib_pump, hold common 0.32 V):

| corner | offset over vmid +- 0.1 V, uA | switched offset, uA | Gm, uS | on-time, ns | saturation +/-, uA |
|---|---|---|---|---|---|
| tt, before | +0.42 to -0.11 | +0.26 | 19.40 | 3.46 | 8.41 / 8.08 |
| tt | +0.037 to -0.009 | -0.001 | 19.41 | 3.35 | 8.01 / 7.90 |
| slow, before | +0.27 to -0.20 | +0.17 | 18.02 | 3.31 | 7.07 / 6.87 |
| slow | +0.029 to -0.022 | -0.017 | 18.39 | 3.22 | 6.81 / 6.92 |
| fast, before | +0.66 to +0.05 | +0.44 | 22.71 | 3.47 | 9.88 / 9.62 |
| fast | +0.048 to +0.006 | +0.016 | 21.97 | 3.35 | 9.26 / 9.01 |

Gm and saturation are read at vmid; Gm times the on-time, which sets K_d,
moves by -3 % at tt, -1 % at slow and -6 % at fast. The helpers give +10.4
and -10.2 uA at tt, +10.5 and -10.6 at slow, +10.6 and -10.2 at fast. The
output still works from 0.3 to 0.9 V, the control window (offset +0.10 and
-0.08 uA at its ends at tt, -0.28 uA at 0.9 V at slow). Gm at slow and fast
is 8 % under and 10 % over 20 uS: that spread is ib_pump's over the
corners, not the pump's, and it is narrower than before.

In the loop (loop bench at tt, schematic, this pump and the vdd/70 wincmp):
settled was high over all of the last 20 periods (settled_low 0), and the
held error averaged -10 to -12 mV through the pump window, 9 mV inside
wincmp's -20.9 mV edge. That remainder is not the offset above:
benches/pump_track.sp drives the pump from the real sampler and a tank
stand-in at lock, and finds zero charge at -11.8 mV of held error at tt,
+6.4 mV at slow and +0.7 mV at fast (offset charge +0.54, -0.27 and -0.03
fC a period, or +0.16, -0.08 and -0.01 uA over the on-time). With the tank's
swing taken away (amplitude 0.1 mV) the charge at tt is +0.06 fC, so the
remainder comes from the inputs swinging with the tank while they track,
with the tails off; it is not removed yet. The previous pump held at -30 mV
at tt in the same deck.
