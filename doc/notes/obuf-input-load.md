# obuf: its input stopped divq

obuf's output pairs (48 um) and park latches hung straight on divq's outputs
through the coupling capacitors: about 93 fF a side, where divq was designed
for 8 fF. In the first whole transistor loop divq's I output ran near 1.8 GHz
with 0.19 V of swing, and cnt's period wandered from 9.0 to 11.3 ns: the loop
bench's count was 9 off at tt, 70 at slow and 87 at fast, while the phase
locked.

Fix: a small CML pre-driver for I and for Q inside obuf (8 um pairs, 0.53 mA,
375 ohm), which drives the coupling capacitors instead. obuf's input is now
15.8 fF a side (benches/obuf.sp), divq divides at 3.2 GHz with 0.5 V of swing,
and the loop bench counts 0 off at tt, slow and fast. The pre-drivers add
about 1.3 mW; the glitch and slow-swing problems of obuf are still open
(signoff/pending).
