# pump: the steering switches' edges swung x

Steering x (the cascodes' output) between vctrl and dump with transmission
gates driven by one signal and its inverse moved about +-0.1 to 0.3 fC onto
vctrl at each window edge (benches/pump_track.sp debug runs at tt,
schematic), a few mV of held error; widening the gates for the slow corner
made it worse (+0.32 fC at the window's opening).

Cause: x has a few fF. The NMOS and PMOS gates of each transmission gate
switch one inverter apart, so each edge kicks x by tens of mV before the
other cancels it, and while the receiving gate is half on that kick is
conducted onto vctrl, not returned.

Fix: make before break. so = nand(pgt, n2) puts x onto vctrl from pgt's
fall until two stages after its rise; sd = nand(n1, n3) keeps x in dump
until three stages after pgt's fall and takes it back one stage after its
rise, so at every edge x is held by the side that stays on. Each
transmission gate's NMOS gate comes through an always-on transmission gate
as slow as the inverter that gives its PMOS gate, so the pair crosses
together; NMOS and PMOS are the same size, so near vmid their channel
charges cancel. Offset charge at tt with both: +0.05 fC a period.
