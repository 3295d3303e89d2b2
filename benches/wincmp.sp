* wincmp.sp  window comparator decisions on a swept held error
* ----------------------------------------------------------------------------
* refbuf, sampler, pump, lpf, bias and wincmp as in the top level; a
* 6.4 GHz tank stand-in behind 100 ohm a side drives the sampler. The tank
* runs slightly slow, so its falling crossing comes a fixed step later at
* each sampling instant. A coarse sweep (4 ps a period) finds about where
* the held voltage crosses zero, where the loop locks, and places there a
* fine sweep (0.2 ps a period) of 48 decisions from 5 ps before that point,
* which ends 3.7 to 4.5 ps after it (fast to slow): the rows judge the
* window's sides against 3 ps, so a side beyond 3 ps shows as decisions high
* beyond 3 ps and as no window. Its first decision falls in the blocks'
* start-up; from -3 ps on the held voltage at each error is within 0.4 mV
* (tt, slow) and 1.1 mV (fast) of an 80-decision sweep's at a 4 ps step.
* Each decision of settled is read before the next sampling instant, beside
* the phase error of that sample (positive: the tank's crossing is late) and
* the held voltage. The deck prints both sweeps as tables; the lock point,
* the window and the decision counts come from benches/wincmpmeas.py, which
* measures errors from the fine sweep's own zero-held point and prints no
* figure without one.
* Largest step 8 ps: against a 4 ps step the held voltage is offset by about
* 3.5 mV (0.45 ps of lock point) in both sweeps alike, and every decision,
* read from the run's own zero-held point, agrees with the 4 ps run's edges
* (doc/notes/wincmp-bench-cost.md).
* ----------------------------------------------------------------------------
* signoff supplies the corner and the cells:
*   signoff sim signoff/pesspll.toml wincmp --corner tt

* tank amplitude: where the calibration leaves it, at pkdet's trip (about
* 0.2 V a side; the loop bench reads 0.19 to 0.21 V)
.param amplitude = 0.2
.param fvco      = 6.39488g
.param crossing  = 3.516n

* supply and reference
V1       vdd    0      {vdd}
Vref     src    0      PWL(0 {vdd/2} 0.95n {vdd/2} 1.05n {vdd} 3.45n {vdd} 3.55n 0 5.95n 0 6.05n {vdd}) r=1.05n
Rref     src    refin  50

* tank stand-in: v(outp) - v(outn) falls through zero at crossing
Btp      tankp  0      V = {vdd} - {amplitude}*sin(2*pi*{fvco}*(time - {crossing}))
Btn      tankn  0      V = {vdd} + {amplitude}*sin(2*pi*{fvco}*(time - {crossing}))
Rtp      tankp  outp   100
Rtn      tankn  outn   100

* blocks; preset holds the filter at vmid, so the pump's output stays put
Xbias    vdd vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0
+        bias
Xrefbuf  refin vdd clk_s clk_sb equalize pgate ref200 vdd 0
+        refbuf
Xsampler outp outn clk_s clk_sb equalize vsp vsn vdd 0
+        sampler
Xpump    vsp vsn pgate 0 0 vdd ib_pump vctrl vdd 0
+        pump
Xlpf     vctrl vdd vmid vdd 0
+        lpf
Xwincmp  vsp vsn pgate settled vdd 0
+        wincmp

* logic input on settled, and the other refbuf loads
XMlp     sy settled vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMln     sy settled 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cref200  ref200 0      10f

.option method=trap
.control

* --- first sampling instant
tran 1p 8n 0 8p
let half = mean(v(vdd))/2
meas tran first when v(clk_s)=$&half fall=1

* --- coarse sweep: 4 ps a period from 44 ps early
* Vectors stay with the plot of their run, so values that later runs need
* are kept as variables.
let start_coarse = first - 44e-12
set start_coarse = "$&start_coarse"
alterparam fvco = 6.39488g
alterparam crossing = $start_coarse
reset
tran 1p 62n 0 8p
let half = mean(v(vdd))/2
let tank = v(outp) - v(outn)
let held = v(vsp) - v(vsn)
let coarse = 12
let error_coarse = vector(coarse)
let held_coarse = vector(coarse)
let k = 1
while k le coarse
  meas tran sample when v(clk_s)=$&half fall=$&k
  let from = sample - 78p
  let hold = sample + 150p
  meas tran late trig v(clk_s) val=$&half fall=$&k targ tank val=0 fall=1 td=$&from
  meas tran vh find held at=$&hold
  let error_coarse[k-1] = late
  let held_coarse[k-1] = vh
  let k = k + 1
end

* coarse table for the measurement script
let k = 1
while k le coarse
  let error_k = error_coarse[k-1]
  let held_k = held_coarse[k-1]
  echo "wincmp_coarse $&k $&error_k $&held_k"
  let k = k + 1
end

* zero of the held voltage between two coarse samples, where the fine sweep
* is placed; the measurement script takes the lock point from the fine table
let found = 0
let zero = 0
let k = 3
while k lt coarse
  if (found = 0) & (held_coarse[k-1]*held_coarse[k] le 0)
    let share = held_coarse[k-1]/(held_coarse[k-1] - held_coarse[k])
    let zero = error_coarse[k-1] + share*(error_coarse[k] - error_coarse[k-1])
    let found = 1
  end
  let k = k + 1
end
let start_fine = $start_coarse + (zero - 5e-12) - error_coarse[0]
set found = "$&found"
set start_fine = "$&start_fine"

* no lock point: no fine sweep, so the script finds no table and prints no
* figure
if $found = 0
  echo "wincmp: the held voltage does not cross zero over the coarse sweep"
end

* --- fine sweep: 0.2 ps a period from 5 ps before the zero, 48 decisions
if $found = 1
  alterparam fvco = 6.399744g
  alterparam crossing = $start_fine
  reset
  tran 1p 250n 0 8p
  let half      = mean(v(vdd))/2
  let tank      = v(outp) - v(outn)
  let held      = v(vsp) - v(vsn)
  let common    = (v(vsp) + v(vsn))/2
  let decisions = 48
  echo "wincmp_half $&half"

  * each sample: phase error as one trig-targ difference (an absolute meas
  * time keeps seven digits), held voltage and common mode after the hold,
  * settled before the next sample
  let k = 1
  while k le decisions
    meas tran sample when v(clk_s)=$&half fall=$&k
    let from = sample - 78p
    let hold = sample + 150p
    let read = sample + 4.5n
    meas tran late trig v(clk_s) val=$&half fall=$&k targ tank val=0 fall=1 td=$&from
    meas tran vh find held at=$&hold
    meas tran vc find common at=$&hold
    meas tran vs find v(settled) at=$&read
    echo "wincmp_fine $&k $&late $&vh $&vc $&vs"
    let k = k + 1
  end
end
.endc
.end
