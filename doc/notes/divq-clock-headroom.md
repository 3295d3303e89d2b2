# divq: no headroom for a stacked clock pair

The tank's common mode is vdd, so a CML latch with its clock pair under the data
pairs would need the data pairs' gates (the latch outputs) a gate-source voltage
above the clock pair's drains, about 1.3 V: more than the supply. The same holds in
div2, whose clock comes from qbuf at about 1.0 V.

Fix: the clock is coupled through cap_cmim (96 fF in divq, 54 fF in div2) onto
tail-less clock transistors with their sources at vss and their gates biased
through rppd from the block's ib diode, so at DC each mirrors ib and the latch
current stays set by ib. The input capacitance is the coupling cap in series with
two clock gates, about 19 fF a side plus the wire in divq.
