# refbuf: eq overlapping clk_s offsets the held pair

With eq ending exactly as clk_s starts (both 0.2 ns after the reference rises)
and 20 ps edges, both switches were half on together for a few ps each cycle.
That shorted the sampler's coupling node to the common mode through about
400 ohm at whatever the tank voltage was then, and the charge it took built up
a differential offset on the coupling node. Together with the start offset
(vco-start-offset.md) the loop settled 10.7 ps from the zero crossing, against
about 2 ps once both were fixed.

Fix: eq ends 50 ps before clk_s starts (eq 0.15 ns, clk_s from 0.2 ns). The
transistor refbuf needs the same non-overlap between eq and the track clock.
