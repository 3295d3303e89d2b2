# logic: standby stopped the logic's own clock

circuits/pesspll.spice feeds one en to bias, refbuf, the oscillator, the
dividers and obuf. A standby that drops en from the clk100 domain therefore
stops refbuf, ref200 and clk100 with it, and nothing clocked by clk100 can
raise en again: the part would stay in standby until reset.

Fix: en = rst_n and not (standby and standby_ack). The standby bit lives in
pclk, and standby_ack is set by the sequencer only after the output is parked
and the watchdog disarmed. Clearing the standby bit raises en without any
clk100 edge; refbuf restarts, clk100 runs, and the sequencer clears
standby_ack and relocks. The watchdog is disarmed first so that the stopping
reference is not reported as lost. The case standby_and_exit covers it.
