# wincmp bench: cost, and the lock point from the fine sweep

In the sign-off run of commit d00f2d9 the wincmp bench took 15 to 19 minutes
a corner; its budget is 4 CPU-minutes a corner. The deck ran 480 ns at a 4 ps
largest step: 8 ns to find the first sampling instant, 62 ns of coarse sweep
(12 periods, 4 ps a period) and 410 ns of fine sweep (80 decisions, 0.2 ps a
period, from 8 ps before the lock point to 8 ps after it). At 4 ps the step
count is set by the largest step alone (a 215 ns fine run took 54 276
points, none rejected, where 215 ns / 4 ps is 53 750), about 0.75 s of CPU a
simulated ns at tt. A KLU solver and a
short list of saved vectors each left the cost unchanged (52.7 s and 54.5 s
against 52.7 s for the first and coarse runs at tt).

Cause: a sweep twice as wide as the rows need, at a step finer than the
decisions need once the errors are read from the same run's lock point.

## What changed

- The fine sweep runs 48 decisions from 5 ps before the lock point: it ends
  3.7 to 4.5 ps after it (fast to slow). The rows judge the window's sides
  against 3 ps and the counts beyond 3 ps and within 1 ps, so a side beyond
  3 ps still shows as decisions high beyond 3 ps and as no window, and both
  fail. The step stays 0.2 ps a period throughout, so the edges are read to
  the same 0.1 ps as before and every decision within 1 ps is still counted.
- Largest step 8 ps in all three runs. Against 4 ps it offsets the held
  voltage by about 3.5 mV (coarse sweep at tt: zero at -21.55 ps against
  -21.08 ps), alike in both sweeps, so the lock point moves with it.
- The lock point is where the fine sweep's held voltage crosses zero (from
  its second decision on; the first falls in the blocks' start-up), not the
  coarse sweep's: the coarse sweep only places the fine one, must still cross
  zero, and its zero is printed as coarse_zero_error_ps. Read from the
  coarse zero, an 8 ps fine sweep put the window at 2.82 and 1.78 ps at tt;
  read from its own zero, at 2.36 and 2.24 ps, within the 4 ps run's edges.
- The long deck's own coarse zero sat 0.03, 0.10 and 0.20 ps (tt, slow,
  fast) before the zero of its own fine sweep: the coarse sweep moves 4 ps a
  period, the fine sweep 0.2 ps, nearer a held loop. At fast that moved its
  inner side by 0.2 ps.
- tests/test_wincmp.py: the 48-decision table, a coarse zero 0.45 ps and
  -0.8 ps away from the fine one (the window read from the fine one), a
  start-up decision on the other side of zero, a fine sweep without a zero
  crossing (no figure), and an 80-row table (no figure).

## Long and short decks (schematic, tank 0.2 V a side)

Long: the deck of commit 5b75e82 (80 decisions, 4 ps step, lock point from
the coarse table); at tt by `signoff sim signoff/pesspll.toml wincmp --corner
tt`, at slow and fast by hand with signoff's header and cells for that corner
and the script of that commit. Short: this deck by signoff sim at each corner.

| corner | deck | window_ps | window_min_ps | low / high, mV | false / missed | zero, ps | CPU, s | load |
|---|---|---|---|---|---|---|---|---|
| tt | long | 2.415 | 2.334 | 20.76 / 19.78 | 0 / 0 | -21.078 | 357.9 + 2.1 | 0.4 to 3.0 |
| tt | short | 2.387 | 2.301 | 20.63 / 19.81 | 0 / 0 | -21.531 | 161.9 + 1.0 | 1.1 to 3.4 |
| slow | long | 2.574 | 2.515 | 19.47 / 18.50 | 0 / 0 | -25.336 | 539.5 + 2.3 | 1.5 to 3.2 |
| slow | short | 2.498 | 2.463 | 18.33 / 18.46 | 0 / 0 | -25.558 | 157.3 + 0.9 | 3.4 to 3.1 |
| fast | long | 2.587 | 2.504 | 22.15 / 19.84 | 0 / 0 | -14.054 | 476.9 + 2.0 | 3.7 to 3.3 |
| fast | short | 2.669 | 2.302 | 21.63 / 19.77 | 0 / 0 | -13.728 | 157.5 + 1.0 | 3.1 to 2.6 |

CPU is user + system of the whole signoff sim (or ngspice) process. The
short deck with 44 decisions ran 130.1 + 0.8 s at tt at load 0.6 to 2.6, so
the machine's load alone moves the cost by about a fifth.

Each edge lies between the last decision on one side and the first on the
other. Read from each run's own fine-sweep zero, in ps:

| corner | long: rise, fall | short: rise, fall | both |
|---|---|---|---|
| tt | -2.538..-2.345, 2.208..2.407 | -2.472..-2.302, 2.202..2.401 | -2.472..-2.345, 2.208..2.401 |
| slow | -2.712..-2.522, 2.373..2.571 | -2.579..-2.416, 2.367..2.559 | -2.579..-2.522, 2.373..2.559 |
| fast | -2.807..-2.611, 2.286..2.478 | -2.754..-2.585, 2.208..2.396 | -2.754..-2.611, 2.286..2.396 |

No decision of the short deck contradicts the long deck's at any corner:
the figures differ by where the 0.2 ps grid falls (up to 0.1 ps) and, at
fast and slow, by the lock point's source. The long deck read from its own
fine zero gives 2.442 / 2.307 ps at tt, 2.617 / 2.472 at slow and 2.709 /
2.382 at fast.

Start-up and step: the fine run's first decision is 13 to 22 mV off the
long deck's at the same error; from -3 ps on the held voltage at each error
(each run's from its own coarse zero) is within 0.4 mV at tt and slow and
1.1 mV at fast of the long deck's, part of it from the step: the sampler
gain about the
lock point reads 0.2155, 0.1840 and 0.2089 V/rad against 0.2123, 0.1862 and
0.2031 (tt, slow, fast). refbuf's input coupling still moves clk_s in the
first periods, so the error rises 0.14 to 0.2 ps a decision there (the
script allows up to 2 ps).

Trials not taken (tt, hand runs): a 10 ps step (102.5 s) put the high side's
edge at 2.054..2.253 ps, overlapping the long deck's 2.208..2.407 by 0.05 ps
only, and the window 0.15 ps early; a 12 ps coarse sweep offset the held
voltage by 14 mV. 42 decisions from 4.4 ps before at a 4 ps step cost 211 s;
40 decisions at a 6 ps step 140 s.

## Not run

The short deck was not run in CI, so the cost there (where the long deck
took 15 to 19 minutes against 6 to 9 minutes of CPU here) is not known;
158 to 163 s here leaves 4 CPU-minutes only if CI runs it at most 1.5 times
slower. Further cuts not tried: a coarse sweep of fewer periods (the lock
point lies at -25.6 to -13.7 ps against a sweep of -42 to +1 ps), and a
fine sweep starting nearer than 5 ps (the start-up's offset then reaches
into the judged span). Mismatch samples were not run.
