* ----------------------------------------------------------------------------
* inlock.sp  ten reference cycles on transistors, started in lock
* ----------------------------------------------------------------------------
* Run from a run folder that holds corner.spice (models, cells, top level,
* standard cells) and values.spice (codes, start voltages, reference delay);
* benches/inlock.py writes both. By hand: ngspice -b path/to/inlock.sp

* corner and cells
.include corner.spice

* codes, start voltages and the reference's delay
.include values.spice

* supply and reference
* The reference arrives through 50 ohm with 100 ps edges. It rests at mid
* level until its first edge, so that refbuf's input coupling starts settled;
* that edge's delay places the first sampling instant, and with it the step.
V1      vdd  0    {vdd}
Vref    src  0    pwl(0 {vdd/2} {ref_delay-50p} {vdd/2} {ref_delay+50p} {vdd}
+                     {ref_delay+2.45n} {vdd} {ref_delay+2.55n} 0
+                     {ref_delay+4.95n} 0 {ref_delay+5.05n} {vdd}) r={ref_delay+50p}
Rref    src  refin 50

* logic stand-ins: kit tie cells and a kit flip-flop for clk100
Xhi     hi   vdd 0 sg13g2_tiehi
Xlo     lo   vdd 0 sg13g2_tielo
Xdiv    clk100 clk100b ref200 clk100b hi vdd 0 sg13g2_dfrbp_1

* IP, pump on, preset off, helper idle
Xpll    refin clk_ip clk_in clk_qp clk_qn
+       hi hi lo lo lo lo band0 band1 band2 band3 band4 band5
+       tail0 tail1 tail2 tail3 tail4 clk100
+       ref200 cnt cmp settled sgn_i sgn_q vdd 0
+       pesspll

* PHY load, 150 fF a side
Cip     clk_ip 0 150f
Cin     clk_in 0 150f
Cqp     clk_qp 0 150f
Cqn     clk_qn 0 150f

* start in lock
* The tank starts at a falling zero crossing with its coil carrying the
* running peak current, A / (w L) a side: the operating point shorts the coil,
* so that current is set by the small voltage R A / (w L) across each half
* (the coil's 1 nH and 4.021 ohm at the lock frequency). A start at a peak of
* the swing would put A / R through the coil instead, ten times too much.
.param tank_start={tank_amplitude*4.021/(2*3.14159265*lock_frequency*1n)}
.ic v(xpll.vctrl)={vctrl_start} v(xpll.xlpf.c1)={c1_start}
+   v(xpll.outp)={vdd+tank_start} v(xpll.outn)={vdd-tank_start}
* the latch rings start split, or a symmetric simulation can hold them balanced
+   v(xpll.ip)={vdd-0.1} v(xpll.in)={vdd-0.4} v(xpll.xdiv2.ap)={vdd-0.1} v(xpll.xdiv2.an)={vdd-0.4}
+   v(xpll.xdiv2d.ap)={vdd-0.1} v(xpll.xdiv2d.an)={vdd-0.4}

.option method=trap
.save v(xpll.outp) v(xpll.outn) v(xpll.clk_s) v(cnt) v(xpll.vctrl) v(xpll.xlpf.c1)
+     v(xpll.vsp) v(xpll.vsn) v(settled) i(v1)
.tran 1p {stop_time} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames

* progress on the way: a pause every report_time of simulated time
let mark = report_time
stop when time > $&mark
run
while mark < stop_time
  echo inlock: $&mark s simulated
  delete all
  let mark = mark + report_time
  stop when time > $&mark
  resume
end

wrdata inlock.txt v(xpll.outp) v(xpll.outn) v(xpll.clk_s) v(cnt) v(xpll.vctrl) v(xpll.xlpf.c1) v(xpll.vsp) v(xpll.vsn) v(settled) i(v1)
.endc
.end
