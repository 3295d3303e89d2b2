# logic: band failure from a count one off

With the model bench's block parameters at tt (bank step 20.4 MHz, Kvco
102 MHz/V), the cold start in mode A ended in a band failure. The search's
last two codes were 41 (15 MHz fast) and 42 (5.4 MHz slow), and their
64-cycle counts read 65 and 63. The search took any count error other than
zero as far from the target, gave both codes the largest error, and the
nearer code then lay outside the varactor's reach.

Cause: the count of cnt edges in a window is the floor or the ceiling of the
true count, by where the window's ends fall against cnt. Within a few MHz of
the harmonic the count reads 63, 64 or 65.

Fix: the rotation measures the error when the count error is zero, or one
with the rotation's sign, and no two-quadrant step was seen. A rotation
against a count error of one is the alias of an error 100 to 200 MHz away,
and stays invalid. The same start now locks in 10.2 us.
