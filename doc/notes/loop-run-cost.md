# loop: cost of the settling run

The settling run (benches/settle.sp) has bias, refbuf, sampler, pump, lpf and
wincmp on transistors, the fitted oscillator and dividers of
benches/behavioural, kit buffers between the logic and the analog blocks, and
the logic in Icarus through d_cosim. Its cost was timed at tt before its
length was set: 60 ns of the deck from the preset (the release at 43 ns
included), trap, one ngspice on one core, ngspice 45 and Icarus 13, with the
machine shared (load average 4 to 7 on 8 cores). Loading the deck and the
kit's models takes 3.5 s, taken off below.

| largest step | CPU for 60 ns | cost a simulated ns | held voltage against 3 ps | phase error against 3 ps |
|---|---|---|---|---|
| 3 ps  | 182.4 s | 2.98 s | reference | reference |
| 10 ps | 64.8 s  | 1.02 s | within 0.8 % of its swing (1.3 mV) | within 0.20 ps |
| 20 ps | 50.0 s  | 0.78 s | 1.5 % (2.4 mV) | within 0.59 ps |

The held voltage is vsp - vsn 1 ns after each sampling instant, compared
instant by instant; its swing over the run is 163 mV. The 20 ps step moves it
by more than 1 %, so the run uses 10 ps. The trial deck of the kit notes
(3.2 s at 3 ps, 1.2 s at 10 ps) agrees.

The budget is about 15 minutes a corner on one core. At 1.02 s a simulated ns
and about 0.1 s a simulated ns more for the tables written at each pause, the
run is 800 ns long (about 14 minutes) and extends once by 100 ns while its
lock point drifts or lock is not flagged (16 minutes at most). The logic
cannot flag lock sooner than one count window (64 clk100 cycles, 640 ns)
after the release at 43 ns, and settled_low is read over 20 periods after
the flag, so a run that flags lock at its first chance ends near 790 ns.

Not timed: slow and fast (the deck's cost hardly depends on the corner, since
the step limit sets the step count), and an idle machine.

Later, with the helper's first pulse at the release (doc/notes/loop-settle-from-vmid.md):
the settling run stops once its lock point drifts under 0.2 ps and lock rose
before the judged last 20 periods, and may run to 1.6 us. On this machine
the deck ran 0.41 to 0.60 s a simulated ns in design-time loop runs with
three to six other runs beside it, and 0.47 s a ns in the sign-off run of
CI with every core busy; the settling runs lasted 1.0 to 1.4 us (tt 1.3 to
1.4 us, slow 1.0 us, fast 1.1 to 1.2 us).
