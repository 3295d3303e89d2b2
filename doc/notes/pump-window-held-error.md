# model bench: the pump's on-time counted current that carries no error

The model bench's window run held vsp and vsn with DC sources and divided
the pump's charge per period by Gm and the held voltage: 3.35 ns at slow.
In the loop the sampler holds the error only from the sampling instant
until eq shorts the hold pair, 0.2 ns after the reference rises, as pgate
falls. The input pair keeps conducting for about a nanosecond after that
while its sources discharge, and the mirrors decay after it, but the pair
then sees the equalised and tracking hold nodes, so that tail carries no
error. Driven by the sampler on a tank source, the same pump gives 2.18 ns
at slow: Gm times 40.7 fF of charge per held volt against 62.5 fF (model
bench window decks, schematic, design-time runs). K_d, the model and the
loop rows had rested on a gain 1.5 times the loop's. With that on-time and
its delay, the model bench's own loop calculation on its slow parameters
of the former loop gives 2.77 MHz and 1.27 dB at vmid, under the 3 MHz row,
and 1.98 MHz with 1.65 dB at the lock range's high end.

Fix: the window run drives the pump through the sampler, with eq and its
dummy, from a 6.4 GHz tank source set 0.1 V of held error either side of
the lock offset, and takes the charge per held volt over Gm as the on-time.
The loop was then sized again on it: R1 16 to 23 kohm, C1 18 to 12.4 pF and
C2 0.33 to 0.21 pF raise the filter's impedance by 1.45, so fn, zeta, the
zero and the C2 pole are as before with the lower K_d, and the helper falls
from 10 to 6.9 uA, so that it still moves C1 by the same voltage a cycle.
Raising Gm instead (Rdeg 113 to 48 um, Gm 20 to 30 uS) was tried first: the
smaller degeneration left Gm to the input pair's gm, which moves more over
corners, so K_d spread 1.74 to 1 from fast to slow, and the lock range's
high end read 2.60 MHz at slow and 7.10 MHz at fast (model bench,
design-time runs), worse than the 2.95 and 6.37 MHz listed. With the
resized filter the high end reads 2.77 and 6.37 MHz. model_agreement at fast
reads 42.9 % on the resized loop against 51.5 % on the former loop with the
sampler-driven window and 38.5 % with the DC-held one (loop bench,
design-time runs): the model's honest on-time, not the resizing, moved it.
