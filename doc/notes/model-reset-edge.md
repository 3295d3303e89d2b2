# model: the first scenario never left reset

The first scenario bench declared rst_n with an initial value of 0. A
declaration's value is set before time 0 and makes no event, so no
asynchronous reset in pesspll_ctrl fired: the clock divider stayed unknown,
clk100 never ran, and the run ended without lock after 40 us.

Fix: the benches assign rst_n = 0 in their initial block, which is a
negative edge from the unknown state. The reset test checks that every
output is known in reset, with the clocks stopped, so a missing reset
branch now shows as an unknown output.
