# pump: the slow corner's offset from the PMOS mirror's speed

After the hold and steering fixes the pump held the loop within 2 mV at tt
and fast but at about -9 mV at slow (benches/pump_track.sp, three runs,
schematic). With the tank's swing removed (amplitude 0.1 mV) the window
still carried 0.23 fC at zero held error, where the pump bench's ideal
inputs give 0.04 fC.

Cause: the hold nodes' common mode climbs by about 60 mV in the first half
nanosecond of each window (wincmp's tail switching on behind its inputs, and
the gates joining the hold nodes). The pair's sources follow, their
capacitance takes the tails' current for that time, and both sides' current
dips together. The sink path answers at once; the source path waits on p6,
whose 4 um by 1 um mirror had a time constant of about 1.9 ns, longer than
the 2.2 ns window, so the dip came out as charge in the window and its
return went into dump.

Fix: the PMOS mirror is 2 um by 0.5 um (same ratio, about 0.4 ns), and the
window's offset charge at zero held error fell from 0.23 to 0.00 fC at slow.
The price is that mirror's matching: about twice its former offset sigma.
Widening the tails (8 um by 1 um on a diode of their own, for headroom at
1.14 V) did not change that charge (0.232 against 0.230 fC); they are kept
for the headroom.
