# loop bench: sampling instants drifting at the start

The first loop runs drove refin with a pulse that started at 0 V. refbuf's
input coupling then took about 40 ns to settle, and the sampling instants
moved by up to 250 ps a period (intervals of 4.75, 4.90, 4.94 ns). The loop
saw that as a frequency error of tens of MHz, slipped a cycle and landed near
the unstable zero.

Fix: the reference rests at mid level until its first edge, as it would after
running for a while. The intervals are 5.000 ns from the first sample on.
