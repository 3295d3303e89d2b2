# refbuf: the sampling edges drifted for 0.9 us after en

en switched refbuf's bias divider off in standby. On exit the input
coupling's DC level (60 kohm with 1.5 pF, about 110 ns at slow) had to
recharge from ground: the first sampling edge came 30 reference periods
after en, 2.09 ns late, and the edges settled within 2 ps of their final
timing 0.93 us after en (slow, square reference through 50 ohm; refbuf start
run of the model bench, schematic, design-time run). The logic's clock and
the start-up wait began only with those edges, and the loop, released 0.3
us later, had to follow the sampling instant's last 140 ps of drift.

Fix: the divider (25 uA) stays on in standby, so the coupling stays
biased. The first edge now follows the first reference edge after en, 0.3
to 0.6 ps from its final timing at tt, slow and fast (the same run). The
model's refbuf takes the lost edges and the first edge's departure from
that run at each corner.
