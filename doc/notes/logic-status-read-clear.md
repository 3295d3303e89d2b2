# logic: a STATUS read erased a lol it never returned

A STATUS read sent its clear to clk100 whatever it returned. The read
returns lol as synchronised into pclk two cycles earlier, and its clear
reaches the sequencer about two clk100 cycles after the access. A read
whose sample fell just before lol rose, and whose clear arrived just after,
returned 0 and then erased the flag. The loop relocks within about 1 us, so
the slip left no trace. The same happened with lol already set by an
earlier slip: the read returned that one and its clear erased the new one.
In the logic bench case status_read_around_slip, 4 of 12 read timings
between 75 ns before and 90 ns after lol rose lost the slip (tb logic bench
on the logic before the fix, model's default parameters).

Cause: the clear did not say which rise of lol it answered.

Fix: a STATUS read clears only what it returned. The sequencer counts lol's
rises in a 2-bit Gray code beside the flag. The read's sample carries that
count into pclk, and only a read that returns lol set sends a clear, with
the count it saw. The sequencer clears lol only while its count still
equals that one, so a rise after the sample survives the clear. The count
is read a clk100 cycle after the clear's toggle, when both have passed the
synchroniser. A count and flag sampled a cycle apart can only leave lol set
for one more read, never clear it. Four rises would have to fall inside one
read's round trip (a few hundred ns at any pclk above 5 MHz) to alias,
while a rise needs a relock of at least 32 cycles after the last.

The same case now passes at all 12 timings, 6 before lol rose and 6 after,
with lol set by an earlier slip at half of them and clear at the others
(python3 tb/logic.py, model with its default parameters). A copy of the
bench with pclk at 15 MHz instead of 50 (PCLK_HALF_NS 33.3) passed the same
case, 9 reads before lol rose and 3 after, and one at 48.2 MHz passed it
with the cycle_slip and reference_lost cases.
