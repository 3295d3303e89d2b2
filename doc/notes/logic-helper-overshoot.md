# logic: the helper overshot its dead zone

The first helper drove up or dn for a whole 32-cycle block after any block
whose rotation passed one quadrant. In the model's mode change (default
parameters) vctrl then swung 0.67, 0.79, 0.57, 0.80 V over four blocks: a
whole block of 15 uA through the pump window moves vctrl by about 0.13 V,
9 MHz, while the dead zone is only 1.6 MHz wide either side. The change to
6.2 GHz took about 2 us.

Cause: a bang-bang correction whose step is several times its dead zone, with
a block of delay before each decision.

Fix: the helper runs four cycles for each quadrant of the last block's
rotation, at most one block, so a correction is about the size of the error
it measured. The same change now locks in 1.72 us, and the helper is silent
after one block.
