# pump: steering alone left the tank's offset

With the transconductor biased throughout and its output steered onto vctrl
for pgate's window and otherwise into a followed dump node, but its gates
still on vsp and vsn, benches/pump_track.sp held the loop at -15.3 mV of held
error at tt (schematic, design-time), against -10.6 mV for the switched-tail
pump in the same deck.

Cause: while the sampler tracks, the pair's gates carry the tank's swing
(about 0.18 V a side). The current it modulates does go into dump, but the
mirrors' nodes (o1, o2, p6) low-pass it and enter each window off their
held-input level; the source path is one mirror longer than the sink path,
so their recovery in the window is unequal charge.

Fix: the gates are held between windows (switches on pgate and en), so the
pair never sees the tank; see pump-hold-dc-path.md for their DC level.
