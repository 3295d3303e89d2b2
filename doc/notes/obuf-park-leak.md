# obuf: park steering leaks while its latch holds

The shortest output pulse around park and unpark is 122 ps at tt, below the
140 ps limit. Two causes, seen in the waveforms:
- The latch clock pairs see only 0.17 V a side from the AC-coupled inputs and
  do not switch fully, so about 20 % of the data pair's current flows while a
  latch should hold. The steering latch (I low transparent) takes its data
  from a latch transparent in I high, so that data changes while the steering
  latch holds, and the steering moves part way during a high half period; the
  last pulse before park loses amplitude and ends early.
- The steering gates (two 12u devices) behind a 2 kohm latch load settle in
  about 100 ps, so the steering is not complete when the next high half starts.
Fix, not yet built: give the steering latch a data input that only changes in
the low half (two latches transparent in I low in series, so a leak becomes a
leak of a leak, likewise two in Q low for Q), and drive the steering gates from
a lower-impedance latch, while keeping the same clock loads on I and Q.
