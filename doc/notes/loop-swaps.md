# loop: from behavioural blocks to transistors

The loop was first closed on the behavioural stand-ins (benches/behavioural,
loop.sp): from 0.3 rad it settles to 1 ps in 84 ns at tt. The transistor blocks
then went in, in three steps rather than one block at a time:

1. vco with the coil, sampler and pump on transistors; refbuf, lpf and bias
   behavioural. Lock broke: band code 32 ran 74 MHz low, beyond the varactor's
   reach, so the loop slipped cycles. The varactor was halved (Kvco was about
   140 MHz/V), the padding capacitor cut, and the band chosen by the bench.
   The pump's output then cut off above 0.7 V (pump-output-range.md) and its
   input pair loaded the hold capacitors (pump-input-load.md).
2. bias, refbuf and lpf on transistors too, dividers and comparators left as
   loads. Lock broke at the start (loop-reference-start.md,
   loop-varactor-start.md), then held with a slow tail from the preset
   (loop-preset-pulling.md): 1.30 ps peak to peak over the last 20 periods,
   settled in 184 ns.
3. Every block on transistors (the loop bench).
