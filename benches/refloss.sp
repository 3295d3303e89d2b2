* refloss.sp  refbuf with its reference stopped: edges counted
* ----------------------------------------------------------------------------
* The reference runs for ten periods through 50 ohm, then stops at its low
* level (first run) or its high level (second run), with seeded Gaussian noise
* of 5 mV rms on it. refbuf's input coupling (90 ns) then takes its outputs
* once into their rest state; from 500 ns, five of its time constants after
* the stop, to 1.5 us each crossing of vdd/2 at any output counts as an edge.
* Prints edges, the total over both runs and all outputs, and as
* settling_edges the crossings before 500 ns, the running reference's own
* included; both only when every output of both runs was counted.
* ----------------------------------------------------------------------------
* signoff supplies the corner, refbuf and the wire loads:
*   signoff sim signoff/pesspll.toml refloss --corner tt

.param stop=0

* reference: ten periods of 200 MHz, then held at stop (0 or 1, as a share of vdd)
Vwave    wave  0    PWL(0 {vdd/2} 0.95n {vdd/2} 1.05n {vdd} 3.45n {vdd} 3.55n 0 5.95n 0 6.05n {vdd}
+                       8.45n {vdd} 8.55n 0 10.95n 0 11.05n {vdd} 13.45n {vdd} 13.55n 0 15.95n 0 16.05n {vdd}
+                       18.45n {vdd} 18.55n 0 20.95n 0 21.05n {vdd} 23.45n {vdd} 23.55n 0 25.95n 0 26.05n {vdd}
+                       28.45n {vdd} 28.55n 0 30.95n 0 31.05n {vdd} 33.45n {vdd} 33.55n 0 35.95n 0 36.05n {vdd}
+                       38.45n {vdd} 38.55n 0 40.95n 0 41.05n {vdd} 43.45n {vdd} 43.55n 0 45.95n 0 46.05n {vdd}
+                       48.45n {vdd} 48.55n 0 50.95n 0 51.05n {vdd*stop})
* seeded noise: a new Gaussian value each 100 ps; trrandom repeats from the seed
Vnoise   noise wave dc 0 trrandom(2 100p 0 5m 0)
Rsource  noise refin 50

* supply and loads: sampler switches, dummies, equalisers, pump, logic
V1       vdd   0    {vdd}
X1       refin vdd clk_s clk_sb equalize pgate ref200 vdd 0 refbuf
Cclk_s   clk_s  0   25f
Cclk_sb  clk_sb 0   25f
Cequal   equalize 0 10f
Cpgate   pgate  0   10f
Cref200  ref200 0   10f

.option method=trap
.control
let total = 0
let settling = 0
let counted = 0
foreach level 0 1
  alterparam stop = $level
  reset
  tran 100p 1.5u 0 100p

  * run check: the run reached its end and its reference is held at this
  * run's level, so a failed run or a plot left from the other run counts nothing
  let run_ok = 0
  let half = mean(v(vdd))/2
  let time = v(time)
  let points = length(time)
  let reference = v(wave)
  let run_ok = (time[points-1] gt 1.499u) & (abs(reference[points-1] - 2*half*$level) lt 1m)
  let after = time[1,points-1]
  let late = after gt 500n

  * an edge is a change of side of vdd/2 between two time points
  * 'eq' is an operator in ngspice's expressions, so the net is equalize
  foreach node clk_s clk_sb equalize pgate ref200
    let count = -1
    let early = -1
    let high = v($node) ge half
    let before = high[0,points-2]
    let now = high[1,points-1]
    let crossed = abs(now - before)
    let count = floor(mean(crossed*late)*length(crossed) + 0.5)
    let early = floor(mean(crossed)*length(crossed) + 0.5) - count
    if run_ok & (count ge 0) & (early ge 0)
      echo "refloss.{$node}.stop{$level} = $&count"
      let total = total + count
      let settling = settling + early
      let counted = counted + 1
    end
  end
end

* figures only when all ten outputs were counted
if counted = 10
  echo "settling_edges = $&settling"
  echo "edges = $&total"
else
  echo "refloss: $&counted of 10 outputs counted; no figure"
end
.endc
.end
