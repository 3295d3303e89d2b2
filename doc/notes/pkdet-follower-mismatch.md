# pkdet: the trip's spread over mismatch is set by the followers

The tail calibration's binary search lands where pkdet trips, so the trip (tank
amplitude a side at which cmp turns high, 6.4 GHz) may spread by at most a third
of one tail step (about 2 mV rms). The design review (finding M4) put the old
pkdet at about 17 mV rms on pk - ref, 40 to 47 mV rms of amplitude: cmp's own
input pair (1 um x 0.13 um, about 15 mV rms) sat directly on pk - ref, which the
followers move by only about 0.4 V per volt of tank swing.

## First cut: a preamplifier before cmp (9.2 mV rms)

Two resistor-loaded NMOS pairs (gain about 35) before cmp, followers at
l = 0.2u (0.4 um2), a 14 um2 replica: 9.18 mV rms, 167 to 209 mV over 20
fixed-seed mismatch samples at tt (pkdet bench, schematic, design-time
signoff sim run of commit 8c5214b). cmp and the pairs then come to under
1 mV of amplitude; the rest is the followers.

Cause: a follower's threshold spread (3.9 mV um / sqrt(W L) in the kit) goes
straight onto pk, and pk - ref moves by only g = 0.45 to 0.5 of the tank's
swing (the 20 fF coupling against the follower's gate, and a peak follower's
own loss). The followers' gate area is capped by the tank's load (no more than
the old 8.7 fF a side with the wire): 0.4 um2 gives 6.2 mV a device, about
4.4 mV on pk from the two, 9 to 10 mV of amplitude.

## Second cut: more follower area for the same load (5.7 mV rms)

- The follower bias resistors were 38 um of rppd, whose body put about 3 fF on
  each gate node: it cost 1.2 fF of tank load and a tenth of the followers'
  swing. 7.4 um of rhigh (the same 20 kohm) puts about 0.4 fF there.
- The followers run at 2.4 uA each, in weak inversion at rest, where the gate
  costs about 4 fF/um2 of its node against about 14 at 5.5 uA: 3u x 0.3u
  (0.9 um2) fits the same load (8.60 fF a side at tt).
- The replica grows to 19 um2 and the first pair to 144 um2 a side, so the two
  together come to about 1 mV of amplitude; the preamplifier's gain is about
  45, so cmp's 15 mV comes to 0.3 mV on pk - ref.

Result: 5.65 mV rms, 165 to 191 mV over the same 20 samples at tt (pkdet
bench at a 6 ps step, schematic, design-time signoff sim run; 5.56 mV at a
4 ps step). That preamplifier settled too slowly (doc/notes/pkdet-settling.md).

## Third cut, as built (5.9 mV rms)

First pair 36 um2 a side and both pairs faster: 5.91 mV rms, 163 to 189 mV
over 20 fixed-seed samples at tt (pkdet bench, schematic, design-time signoff
sim run of commit c43a3d8); nominal trip 177 / 164 / 190 mV at tt / slow /
fast, load 8.57 / 8.47 / 8.77 fF a side, 55 / 47 / 66 uA. The old pkdet on the
same bench (design-time decks on the corner headers, 6 ps step): 173 / 162 /
184 mV, 8.76 / 8.71 / 8.83 fF, 38 / 32 / 46 uA. About 2.9 mV rms remains on
pk - ref from the two followers (4.1 mV a device), against 0.9 mV from the
first pair, 0.9 mV from the replica and 0.5 mV from cmp (estimates from the
kit's threshold constants, not separate runs): still three times the row, and
the followers' share alone is about 5.8 mV of amplitude.

By this estimate no sizing of an AC-coupled follower on this load reaches
2 mV: at a fixed load L the amplitude spread goes as the threshold constant
times sqrt(Cgate) / L, smallest when the gate is the whole load, and that is
still about 4 mV for L = 4.6 fF.

## What would meet the row (not done)

- A larger load on the tank for pkdet alone: the spread falls as 1/L; about
  three times today's (about 14 fF a side more) for 2 mV.
- Followers driven from both tank sides (gate from one side, source node
  coupled from the other), which doubles the swing that reaches Vgs for about
  1.5 times the load: about 1.4 times less spread.
- PMOS followers (2.2 mV um in the kit against 3.9): 1.8 times less, but a
  valley follower needs a gate bias near 0.3 V that lvl (0.957 vdd) does not
  give without a second divider, whose own mismatch then enters the trip.
- A trim: the logic searches the tail code on cmp and has no offset trim.

lvl's own divider (bias.spice, 1.75 um over 44.5 um of rppd, from vdd) is not in
the row, which feeds lvl from an ideal 0.957 vdd: twenty copies of that divider
on the kit's resistor mismatch models spread lvl by 1.23 mV rms at tt
(design-time operating point, one seed), and pk follows lvl one for one, so
that is about 2.5 mV rms of trip (1.23 mV over the followers' 0.50): a share
the size of the row on its own.
